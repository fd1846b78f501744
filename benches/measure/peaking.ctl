* ----------------------------------------------------------------------------
* peaking.ctl  Peaking of a response from 10 kHz to 20 MHz
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* A response whose first point has no positive real part has the wrong
* sign or no signal, and its peaking means nothing, so it is an error.
set peaking_fail = 1
set peaking_plot = $curplot
repeat 1

  set peaking_have = "$?&frequency"
  if $peaking_have = 0
    echo "Error: peaking: the current plot is not an AC sweep"
    break
  end
  set peaking_have = "$?&peak_resp"
  if $peaking_have = 0
    echo "Error: peaking: no vector peak_resp"
    break
  end
  set peaking_have = "$?&peak_worst"
  if $peaking_have = 0
    echo "Error: peaking: no vector peak_worst"
    break
  end
  if length(peak_resp) lt 2
    echo "Error: peaking: peak_resp has fewer than two points"
    break
  end

  let peaking_freq = real(frequency)
  if length(peak_resp) ne length(peaking_freq)
    echo "Error: peaking: peak_resp does not match the sweep length"
    break
  end
  if peaking_freq[0] gt 10.001e3
    echo "Error: peaking: sweep starts above 10 kHz"
    break
  end
  if vecmax(peaking_freq) lt 19.999e6
    echo "Error: peaking: sweep ends below 20 MHz"
    break
  end

  * A transconductor's |gm| rises again above 20 MHz through the pair's
  * capacitance, which is feedthrough and not peaking, so later points are
  * left out.
  let peaking_window = peaking_freq le 20.001e6
  let peaking_mag    = abs(peak_resp)
  let peaking_first  = peaking_mag[0]
  let peaking_top    = vecmax(peaking_mag*peaking_window)
  if peaking_top ne peaking_top
    echo "Error: peaking: peak_resp is not a number"
    break
  end
  if real(peak_resp[0]) le 0
    echo "Error: peaking: the first point of peak_resp is not positive"
    break
  end

  set peaking_fail = 0
end

* ----------------------------------------------------------------------------
* Peaking and worst so far
* ----------------------------------------------------------------------------

if $peaking_fail = 0
  let peaking_db = 20*log10(peaking_top/peaking_first)
  setplot const
  let peak_db = {$peaking_plot}.peaking_db
  if peak_db gt peak_worst
    let peak_worst = peak_db
  end
  setplot $peaking_plot
  echo "peak_db: $&const.peak_db"
else
  setplot const
  set peaking_have = "$?&peak_worst"
  if $peaking_have = 1
    unlet peak_worst
  end
  setplot $peaking_plot
end

.endc

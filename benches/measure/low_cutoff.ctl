* ----------------------------------------------------------------------------
* low_cutoff.ctl  Cutoff against the gain at the first swept point
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* A failed call must leave no cutoff behind for a later print
set low_cutoff_plot = $curplot
setplot const
set low_cutoff_have = "$?&low_cutoff_hz"
if $low_cutoff_have = 1
  unlet low_cutoff_hz
end
setplot $low_cutoff_plot

set low_cutoff_fail = 1
repeat 1

  set low_cutoff_have = "$?&frequency"
  if $low_cutoff_have = 0
    echo "Error: low_cutoff: the current plot is not an AC sweep"
    break
  end
  set low_cutoff_have = "$?&cutoff_sig"
  if $low_cutoff_have = 0
    echo "Error: low_cutoff: no vector cutoff_sig"
    break
  end

  let low_cutoff_freq  = real(frequency)
  let low_cutoff_count = length(low_cutoff_freq)
  if low_cutoff_count lt 10
    echo "Error: low_cutoff: sweep has fewer than 10 points"
    break
  end
  if length(cutoff_sig) ne low_cutoff_count
    echo "Error: low_cutoff: cutoff_sig does not match the sweep length"
    break
  end
  if vecmin(abs(cutoff_sig) le 1e300) eq 0
    echo "Error: low_cutoff: cutoff_sig holds NaN or infinite points"
    break
  end
  if vecmin(mag(cutoff_sig)) le 0
    echo "Error: low_cutoff: cutoff_sig has points of zero magnitude"
    break
  end
  let low_cutoff_last = low_cutoff_count - 1
  let low_cutoff_rise = low_cutoff_freq[1,low_cutoff_last] - low_cutoff_freq[0,low_cutoff_last-1]
  if vecmin(low_cutoff_rise) le 0
    echo "Error: low_cutoff: sweep frequencies are not ascending"
    break
  end

  * A sweep that starts on the roll-off would read a cutoff above the true
  * one, so its first step must be flat within 0.01 dB.
  let low_cutoff_db = db(cutoff_sig)
  if abs(low_cutoff_db[1] - low_cutoff_db[0]) gt 0.01
    echo "Error: low_cutoff: the sweep starts outside the passband"
    break
  end

  * ----------------------------------------------------------------------------
  * First fall of 3 dB
  * ----------------------------------------------------------------------------

  * Interpolated linearly in dB against log frequency, as in response.ctl
  let low_cutoff_index = vector(low_cutoff_count)
  let low_cutoff_lnf   = ln(low_cutoff_freq)
  let low_cutoff_level = low_cutoff_db[0] - 3.0103
  let low_cutoff_below = low_cutoff_db lt low_cutoff_level
  let low_cutoff_i     = vecmin(low_cutoff_below*low_cutoff_index + (1 - low_cutoff_below)*low_cutoff_count)
  if low_cutoff_i ge low_cutoff_count
    echo "Error: low_cutoff: cutoff_sig never falls 3 dB below its first point"
    break
  end
  let low_cutoff_w     = (low_cutoff_level - low_cutoff_db[low_cutoff_i-1])/(low_cutoff_db[low_cutoff_i] - low_cutoff_db[low_cutoff_i-1])
  let low_cutoff_found = exp(low_cutoff_lnf[low_cutoff_i-1] + low_cutoff_w*(low_cutoff_lnf[low_cutoff_i] - low_cutoff_lnf[low_cutoff_i-1]))

  set low_cutoff_fail = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $low_cutoff_fail = 0
  setplot const
  let low_cutoff_hz = {$low_cutoff_plot}.low_cutoff_found
  setplot $low_cutoff_plot
  let low_cutoff_khz = low_cutoff_found/1e3
  print low_cutoff_khz
end

.endc

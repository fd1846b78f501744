* ----------------------------------------------------------------------------
* gain_at.ctl  Gain of an AC sweep at one frequency
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* A failed call must leave no gain behind for a later print
set gain_at_plot = $curplot
setplot const
set gain_at_have = "$?&gain_at_found"
if $gain_at_have = 1
  unlet gain_at_found
end
setplot $gain_at_plot

set gain_at_fail = 1
repeat 1

  set gain_at_have = "$?&frequency"
  if $gain_at_have = 0
    echo "Error: gain_at: the current plot is not an AC sweep"
    break
  end
  set gain_at_have = "$?&gain_sig"
  if $gain_at_have = 0
    echo "Error: gain_at: no vector gain_sig"
    break
  end
  set gain_at_have = "$?&gain_f"
  if $gain_at_have = 0
    echo "Error: gain_at: no vector gain_f"
    break
  end

  let gain_at_freq  = real(frequency)
  let gain_at_count = length(gain_at_freq)
  if gain_at_count lt 2
    echo "Error: gain_at: the sweep has fewer than 2 points"
    break
  end
  if length(gain_sig) ne gain_at_count
    echo "Error: gain_at: gain_sig does not match the sweep length"
    break
  end
  if length(gain_f) ne 1
    echo "Error: gain_at: gain_f is not a single value"
    break
  end
  if (abs(gain_f) le 1e300) eq 0
    echo "Error: gain_at: gain_f is not a number"
    break
  end
  if vecmin(abs(gain_sig) le 1e300) eq 0
    echo "Error: gain_at: gain_sig holds NaN or infinite points"
    break
  end

  * A node that never moves has no gain to read in dB
  if vecmin(mag(gain_sig)) le 0
    echo "Error: gain_at: gain_sig has points of zero magnitude"
    break
  end

  let gain_at_last = gain_at_count - 1
  let gain_at_rise = gain_at_freq[1,gain_at_last] - gain_at_freq[0,gain_at_last-1]
  if vecmin(gain_at_rise) le 0
    echo "Error: gain_at: sweep frequencies are not ascending"
    break
  end
  if gain_f lt gain_at_freq[0] or gain_f gt gain_at_freq[gain_at_last]
    echo "Error: gain_at: gain_f lies outside the sweep"
    break
  end

  * ----------------------------------------------------------------------------
  * Interpolation
  * ----------------------------------------------------------------------------

  * Linear in dB against log frequency, as in response.ctl. The magnitude
  * alone is read, so excess phase and a sign inversion leave it alone.
  let gain_at_index = vector(gain_at_count)
  let gain_at_above = (gain_at_freq ge gain_f)*(gain_at_index gt 0)
  let gain_at_i     = vecmin(gain_at_above*gain_at_index + (1 - gain_at_above)*gain_at_count)
  let gain_at_lnf   = ln(gain_at_freq)
  let gain_at_curve = db(gain_sig)
  let gain_at_w     = (ln(gain_f) - gain_at_lnf[gain_at_i-1])/(gain_at_lnf[gain_at_i] - gain_at_lnf[gain_at_i-1])
  let gain_at_value = gain_at_curve[gain_at_i-1] + gain_at_w*(gain_at_curve[gain_at_i] - gain_at_curve[gain_at_i-1])

  set gain_at_fail = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $gain_at_fail = 0
  setplot const
  let gain_at_found = {$gain_at_plot}.gain_at_value
  setplot $gain_at_plot
  let gain_at_db = gain_at_value
  print gain_at_db
end

.endc

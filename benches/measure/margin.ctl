* ----------------------------------------------------------------------------
* margin.ctl  Loop gain and phase margin by double injection
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* loop_tv is -v(y)/v(x) from the voltage injection and loop_ti is
* i(y)/i(x) from the current injection, with y on the driving side of the
* break, x on the driven side, and both currents flowing away from the
* injection point. Both vectors are removed after the call, as is the
* margin of an earlier call, so nothing stale is printed.
set margin_fail = 1
set margin_plot = $curplot
setplot const
set margin_have = "$?&loop_pm"
if $margin_have = 1
  unlet loop_pm
end
setplot $margin_plot

repeat 1

  set margin_have = "$?&frequency"
  if $margin_have = 0
    echo "Error: margin: the current plot is not an AC sweep"
    break
  end
  set margin_have = "$?&loop_tv"
  if $margin_have = 0
    echo "Error: margin: no vector loop_tv"
    break
  end
  set margin_have = "$?&loop_ti"
  if $margin_have = 0
    echo "Error: margin: no vector loop_ti"
    break
  end

  let margin_freq  = real(frequency)
  let margin_count = length(margin_freq)
  if margin_count lt 10
    echo "Error: margin: sweep has fewer than 10 points"
    break
  end
  if length(loop_tv) ne margin_count or length(loop_ti) ne margin_count
    echo "Error: margin: loop_tv or loop_ti does not match the sweep length"
    break
  end
  if vecmin(abs(loop_tv) le 1e300) eq 0 or vecmin(abs(loop_ti) le 1e300) eq 0
    echo "Error: margin: loop_tv or loop_ti holds NaN or infinite points"
    break
  end

  * ----------------------------------------------------------------------------
  * Loop gain
  * ----------------------------------------------------------------------------

  let margin_sum = loop_tv + loop_ti + 2
  if vecmin(mag(margin_sum)) le 0
    echo "Error: margin: loop_tv + loop_ti + 2 vanishes"
    break
  end
  let margin_t   = (loop_tv*loop_ti - 1)/margin_sum
  let margin_mag = mag(margin_t)
  if vecmin(margin_mag) le 0
    echo "Error: margin: the loop gain has points of zero magnitude"
    break
  end
  if real(margin_t[0]) le 0
    echo "Error: margin: the loop gain is not positive at the first point, so the loop is not negative feedback"
    break
  end
  if margin_mag[0] le 1
    echo "Error: margin: the loop gain is below one at the first point"
    break
  end

  * Phase in degrees whatever the units variable says
  let margin_unit  = ph(j(1))/(pi/2)
  let margin_phase = 180/pi*cph(margin_t)/margin_unit
  let margin_phase = margin_phase - 360*floor((margin_phase[0] + 180)/360)

  * ----------------------------------------------------------------------------
  * Unity crossing
  * ----------------------------------------------------------------------------

  * Interpolated linearly in log magnitude against log frequency
  let margin_index = vector(margin_count)
  let margin_below = margin_mag lt 1
  let margin_i     = vecmin(margin_below*margin_index + (1 - margin_below)*margin_count)
  if margin_i ge margin_count
    echo "Error: margin: the loop gain never falls below one"
    break
  end
  let margin_lnm = ln(margin_mag)
  let margin_lnf = ln(margin_freq)
  let margin_w   = -margin_lnm[margin_i-1]/(margin_lnm[margin_i] - margin_lnm[margin_i-1])
  let margin_fu  = exp(margin_lnf[margin_i-1] + margin_w*(margin_lnf[margin_i] - margin_lnf[margin_i-1]))
  let margin_pu  = margin_phase[margin_i-1] + margin_w*(margin_phase[margin_i] - margin_phase[margin_i-1])
  let margin_pm  = 180 + margin_pu
  let margin_dc  = 20*log10(margin_mag[0])

  set margin_fail = 0
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

set margin_have = "$?&loop_tv"
if $margin_have = 1
  unlet loop_tv
end
set margin_have = "$?&loop_ti"
if $margin_have = 1
  unlet loop_ti
end

if $margin_fail = 0
  setplot const
  let loop_pm = {$margin_plot}.margin_pm
  setplot $margin_plot
  let margin_fu_mhz = margin_fu/1e6
  echo "loop_gain_db: $&margin_dc"
  echo "loop_fu_mhz: $&margin_fu_mhz"
  echo "loop_pm_deg: $&margin_pm"
end

.endc

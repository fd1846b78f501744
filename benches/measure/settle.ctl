* ----------------------------------------------------------------------------
* settle.ctl  Settling time of a transient onto a target level
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* The signal and its target are removed after every call, so a call whose
* let found no vector cannot measure the previous node again.
set settle_fail = 1
set settle_plot = $curplot
repeat 1

  set settle_have = "$?&settle_tol"
  if $settle_have = 0
    echo "Error: settle: no vector settle_tol"
    break
  end
  set settle_have = "$?&settle_target"
  if $settle_have = 0
    echo "Error: settle: no vector settle_target"
    break
  end
  set settle_have = "$?&settle_worst"
  if $settle_have = 0
    echo "Error: settle: no vector settle_worst"
    break
  end
  set settle_have = "$?&time"
  if $settle_have = 0
    echo "Error: settle: the current plot is not a transient"
    break
  end
  set settle_have = "$?&settle_sig"
  if $settle_have = 0
    echo "Error: settle: no vector settle_sig"
    break
  end

  if length(settle_tol) ne 1
    echo "Error: settle: settle_tol is not a single value"
    break
  end
  if abs(settle_tol) gt 1e300
    echo "Error: settle: settle_tol is not a number"
    break
  end
  if settle_tol le 0
    echo "Error: settle: settle_tol is not positive"
    break
  end
  if length(settle_target) ne 1
    echo "Error: settle: settle_target is not a single value"
    break
  end
  if (abs(settle_target) le 1e300) eq 0
    echo "Error: settle: settle_target is not a number"
    break
  end

  let settle_count = length(time)
  if length(settle_sig) ne settle_count
    echo "Error: settle: settle_sig does not match the transient length"
    break
  end
  if settle_count lt 10
    echo "Error: settle: the transient has fewer than 10 points"
    break
  end
  if vecmin(abs(settle_sig) le 1e300) eq 0
    echo "Error: settle: settle_sig holds NaN or infinite points"
    break
  end

  * A node that never moves has not started up, whatever its level
  if vecmax(abs(settle_sig - settle_sig[0])) le settle_tol
    echo "Error: settle: settle_sig never leaves its first value"
    break
  end

  let settle_last  = settle_count - 1
  let settle_begin = time[0]
  let settle_end   = time[settle_last]
  let settle_span  = settle_end - settle_begin
  if settle_span le 0
    echo "Error: settle: the transient has no length"
    break
  end

  * ----------------------------------------------------------------------------
  * Final value
  * ----------------------------------------------------------------------------

  * Time-weighted mean of the piecewise-linear signal over the last 5 %,
  * with the segment that straddles the window start cut at it. A zero-length
  * step is given a unit divisor because its weight is zero anyway.
  let settle_left   = time[0,settle_last-1]
  let settle_right  = time[1,settle_last]
  let settle_from   = settle_sig[0,settle_last-1]
  let settle_to     = settle_sig[1,settle_last]
  let settle_width  = settle_right - settle_left
  let settle_safe   = settle_width + (settle_width eq 0)
  let settle_window = settle_end - 0.05*settle_span
  let settle_start  = (settle_left ge settle_window)*settle_left + (settle_left lt settle_window)*settle_window
  let settle_weight = (settle_right - settle_start)*(settle_right gt settle_window)
  let settle_value  = settle_from + (settle_to - settle_from)*(settle_start - settle_left)/settle_safe
  let settle_final  = mean(settle_weight*(settle_value + settle_to)/2)/mean(settle_weight)

  * ----------------------------------------------------------------------------
  * Last exit from the band around the target
  * ----------------------------------------------------------------------------

  let settle_error  = settle_sig - settle_target
  let settle_index  = vector(settle_count)
  let settle_exit   = vecmax((abs(settle_error) gt settle_tol)*(settle_index + 1)) - 1
  if settle_exit eq settle_last
    echo "Error: settle: settle_sig ends outside the band around settle_target"
    break
  end

  if settle_exit lt 0
    echo "settle: settle_sig is inside the band from its first point"
    let settle_time = settle_begin
  else
    let settle_edge = settle_tol*((settle_error[settle_exit] gt 0) - (settle_error[settle_exit] lt 0))
    let settle_time = time[settle_exit] + (settle_edge - settle_error[settle_exit])*(time[settle_exit+1] - time[settle_exit])/(settle_error[settle_exit+1] - settle_error[settle_exit])
  end

  if settle_time ge settle_begin + 0.9*settle_span
    echo "Error: settle: settle_sig is outside the band in the last 10 % of the run, so it has not settled"
    break
  end

  set settle_fail = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A failed call removes the running worst, so a later print of it fails too.
setplot const
if $settle_fail = 0
  let settle_call = {$settle_plot}.settle_time*1e6
  if settle_call gt settle_worst
    let settle_worst = settle_call
  end
else
  set settle_have = "$?&settle_worst"
  if $settle_have = 1
    unlet settle_worst
  end
end
set settle_have = "$?&settle_target"
if $settle_have = 1
  unlet settle_target
end
setplot $settle_plot
set settle_have = "$?&settle_target"
if $settle_have = 1
  unlet settle_target
end
set settle_have = "$?&settle_sig"
if $settle_have = 1
  unlet settle_sig
end

if $settle_fail = 0
  echo "settle_final: $&settle_final"
  let settle_us = settle_time*1e6
  print settle_us
end

.endc

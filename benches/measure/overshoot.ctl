* ----------------------------------------------------------------------------
* overshoot.ctl  Overshoot of a node after a small step
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* The signal is removed after every call, so a call whose let found no
* vector cannot measure the previous node again.
set overshoot_fail = 1
set overshoot_plot = $curplot
repeat 1

  set overshoot_have = "$?&time"
  if $overshoot_have = 0
    echo "Error: overshoot: the current plot is not a transient"
    break
  end
  set overshoot_have = "$?&step_sig"
  if $overshoot_have = 0
    echo "Error: overshoot: no vector step_sig"
    break
  end
  set overshoot_have = "$?&step_at"
  if $overshoot_have = 0
    echo "Error: overshoot: no vector step_at"
    break
  end
  set overshoot_have = "$?&step_floor"
  if $overshoot_have = 0
    echo "Error: overshoot: no vector step_floor"
    break
  end
  set overshoot_have = "$?&step_worst"
  if $overshoot_have = 0
    echo "Error: overshoot: no vector step_worst"
    break
  end

  if length(step_at) ne 1 or length(step_floor) ne 1
    echo "Error: overshoot: step_at and step_floor must be single values"
    break
  end
  if (abs(step_at) le 1e300) eq 0 or (abs(step_floor) le 1e300) eq 0
    echo "Error: overshoot: step_at or step_floor is not a number"
    break
  end
  if step_floor le 0
    echo "Error: overshoot: step_floor is not positive"
    break
  end

  let overshoot_count = length(time)
  if length(step_sig) ne overshoot_count
    echo "Error: overshoot: step_sig does not match the transient length"
    break
  end
  if overshoot_count lt 10
    echo "Error: overshoot: the transient has fewer than 10 points"
    break
  end
  if vecmin(abs(step_sig) le 1e300) eq 0
    echo "Error: overshoot: step_sig holds NaN or infinite points"
    break
  end

  let overshoot_last  = overshoot_count - 1
  let overshoot_begin = time[0]
  let overshoot_end   = time[overshoot_last]
  if step_at le overshoot_begin or step_at ge overshoot_begin + 0.5*(overshoot_end - overshoot_begin)
    echo "Error: overshoot: step_at is not inside the first half of the run"
    break
  end

  * ----------------------------------------------------------------------------
  * Start, end and excursions
  * ----------------------------------------------------------------------------

  let overshoot_index = vector(overshoot_count)
  let overshoot_after = time ge step_at
  let overshoot_first = vecmin(overshoot_after*overshoot_index + (1 - overshoot_after)*overshoot_count) - 1
  let overshoot_final = step_sig[overshoot_last]
  let overshoot_error = (step_sig - overshoot_final)*(overshoot_index ge overshoot_first)
  let overshoot_size  = vecmax(abs(overshoot_error))
  if overshoot_size le step_floor
    echo "Error: overshoot: step_sig never moves by more than step_floor"
    break
  end

  let overshoot_tail = time ge overshoot_end - 0.1*(overshoot_end - overshoot_begin)
  if vecmax(abs(overshoot_error)*overshoot_tail) gt 0.01*overshoot_size
    echo "Error: overshoot: step_sig still moves in the last 10 % of the run, so it has not settled"
    break
  end

  * ----------------------------------------------------------------------------
  * Overshoot
  * ----------------------------------------------------------------------------

  * A loop with a zero lifts the stepped node past its end value once and
  * brings it back without ringing. The overshoot is therefore the largest
  * swing back past the end value after the largest excursion that follows
  * the first crossing, in percent of that excursion. For a plain
  * second-order step this is the usual overshoot, since successive
  * extremes shrink by that same ratio. Crossings under 1 % of the largest
  * excursion are taken as numerical noise.
  let overshoot_side  = (overshoot_error[overshoot_first] gt 0) - (overshoot_error[overshoot_first] lt 0)
  let overshoot_cross = (overshoot_side*overshoot_error lt -0.01*overshoot_size)*(overshoot_index gt overshoot_first)
  let overshoot_pct_found = 0
  if vecmax(overshoot_cross) gt 0
    let overshoot_from = vecmin(overshoot_cross*overshoot_index + (1 - overshoot_cross)*overshoot_count)
    let overshoot_later = overshoot_index ge overshoot_from
    let overshoot_peak  = vecmax(abs(overshoot_error)*overshoot_later)
    let overshoot_at    = vecmin((abs(overshoot_error)*overshoot_later ge overshoot_peak)*overshoot_index + (abs(overshoot_error)*overshoot_later lt overshoot_peak)*overshoot_count)
    let overshoot_sign  = (overshoot_error[overshoot_at] gt 0) - (overshoot_error[overshoot_at] lt 0)
    let overshoot_back  = vecmax(-overshoot_sign*overshoot_error*(overshoot_index gt overshoot_at))
    if overshoot_back gt 0
      let overshoot_pct_found = 100*overshoot_back/overshoot_peak
    end
  end

  set overshoot_fail = 0
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

* A failed call removes the running worst, so a later print of it fails too.
setplot const
if $overshoot_fail = 0
  let overshoot_call = {$overshoot_plot}.overshoot_pct_found
  if overshoot_call gt step_worst
    let step_worst = overshoot_call
  end
else
  set overshoot_have = "$?&step_worst"
  if $overshoot_have = 1
    unlet step_worst
  end
end
setplot $overshoot_plot
set overshoot_have = "$?&step_sig"
if $overshoot_have = 1
  unlet step_sig
end

if $overshoot_fail = 0
  echo "overshoot_pct: $&const.overshoot_call"
  echo "overshoot_move: $&overshoot_size"
end

.endc

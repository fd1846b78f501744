* ----------------------------------------------------------------------------
* supply_current.ctl  Mean supply current over a transient window
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* A failed call must leave no current behind for a later print
set supply_current_plot = $curplot
setplot const
set supply_current_have = "$?&supply_current_ua"
if $supply_current_have = 1
  unlet supply_current_ua
end
setplot $supply_current_plot

set supply_current_fail = 1
repeat 1

  set supply_current_have = "$?&time"
  if $supply_current_have = 0
    echo "Error: supply_current: the current plot is not a transient"
    break
  end
  set supply_current_have = "$?&supply_branch"
  if $supply_current_have = 0
    echo "Error: supply_current: no vector supply_branch"
    break
  end
  set supply_current_have = "$?&supply_from"
  if $supply_current_have = 0
    echo "Error: supply_current: no vector supply_from"
    break
  end

  let supply_current_count = length(time)
  if length(supply_branch) ne supply_current_count
    echo "Error: supply_current: supply_branch does not match the transient length"
    break
  end
  if length(supply_from) ne 1
    echo "Error: supply_current: supply_from is not a single value"
    break
  end
  if vecmin(abs(supply_branch) le 1e300) eq 0
    echo "Error: supply_current: supply_branch holds NaN or infinite points"
    break
  end
  if (abs(supply_from) le 1e300) eq 0
    echo "Error: supply_current: supply_from is not a number"
    break
  end

  * ----------------------------------------------------------------------------
  * Window
  * ----------------------------------------------------------------------------

  * A segment counts when it starts at or after supply_from. At least 100
  * of them are asked for, so a window cut short by the run fails.
  let supply_current_last   = supply_current_count - 1
  let supply_current_time   = real(time)
  let supply_current_start  = supply_current_time[0,supply_current_last-1]
  let supply_current_step   = supply_current_time[1,supply_current_last] - supply_current_start
  let supply_current_inside = supply_current_start ge supply_from
  if mean(supply_current_inside)*supply_current_last lt 100
    echo "Error: supply_current: fewer than 100 steps after supply_from"
    break
  end

  * ----------------------------------------------------------------------------
  * Time-weighted mean
  * ----------------------------------------------------------------------------

  * Trapezoids, so that a simulator step of any length counts by its time.
  * The branch current of a source that delivers power is negative.
  let supply_current_pair = supply_branch[0,supply_current_last-1] + supply_branch[1,supply_current_last]
  let supply_current_area = mean(supply_current_inside*supply_current_step*supply_current_pair/2)
  let supply_current_span = mean(supply_current_inside*supply_current_step)
  let supply_current_found = -supply_current_area/supply_current_span*1e6

  set supply_current_fail = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $supply_current_fail = 0
  setplot const
  let supply_current_ua = {$supply_current_plot}.supply_current_found
  setplot $supply_current_plot
  let idd_ua = supply_current_found
  print idd_ua
end

.endc

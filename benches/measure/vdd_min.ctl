* ----------------------------------------------------------------------------
* vdd_min.ctl  Lowest supply above which every swept point is good
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

set vdd_min_fail = 1
set vdd_min_plot = $curplot
repeat 1

  set vdd_min_have = "$?&v-sweep"
  if $vdd_min_have = 0
    echo "Error: vdd_min: the current plot is not a dc sweep of a voltage source"
    break
  end
  set vdd_min_have = "$?&good"
  if $vdd_min_have = 0
    echo "Error: vdd_min: no vector good"
    break
  end
  set vdd_min_have = "$?&vdd_min_worst"
  if $vdd_min_have = 0
    echo "Error: vdd_min: no vector vdd_min_worst"
    break
  end

  let vdd_min_supply = "v-sweep"
  let vdd_min_count  = length(vdd_min_supply)
  if vdd_min_count lt 2
    echo "Error: vdd_min: the sweep has fewer than two points"
    break
  end
  if length(good) ne vdd_min_count
    echo "Error: vdd_min: good does not match the sweep length"
    break
  end
  if length(vdd_min_worst) ne 1
    echo "Error: vdd_min: vdd_min_worst is not a single value"
    break
  end
  if abs(vdd_min_worst) gt 1e300
    echo "Error: vdd_min: vdd_min_worst is not a number"
    break
  end

  * NaN is neither 0 nor 1, so it fails here too
  if vecmin((good eq 0) + (good eq 1)) eq 0
    echo "Error: vdd_min: good holds values other than 0 and 1"
    break
  end
  if vecmin(abs(vdd_min_supply) le 1e300) eq 0
    echo "Error: vdd_min: the swept supply holds NaN or infinite points"
    break
  end

  let vdd_min_last = vdd_min_count - 1
  let vdd_min_rise = vdd_min_supply[1,vdd_min_last] - vdd_min_supply[0,vdd_min_last-1]
  if vecmin(vdd_min_rise) le 0
    echo "Error: vdd_min: the swept supply is not ascending"
    break
  end

  * ----------------------------------------------------------------------------
  * Lowest good supply
  * ----------------------------------------------------------------------------

  * The highest bad point decides, so a bad gap anywhere in the sweep lifts
  * the result above it.
  let vdd_min_index = vector(vdd_min_count)
  let vdd_min_bad   = vecmax((good eq 0)*(vdd_min_index + 1)) - 1
  if vdd_min_bad eq vdd_min_last
    echo "vdd_min: no good supply in the sweep"
    let vdd_min_found = vdd_min_supply[vdd_min_last] + vdd_min_rise[vdd_min_last-1]
  else
    let vdd_min_found = vdd_min_supply[vdd_min_bad + 1]
  end

  set vdd_min_fail = 0
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

* A failed call removes both results, so a later print of them fails too.
setplot const
if $vdd_min_fail = 0
  let vdd_min = {$vdd_min_plot}.vdd_min_found
  if vdd_min gt vdd_min_worst
    let vdd_min_worst = vdd_min
  end
else
  set vdd_min_have = "$?&vdd_min"
  if $vdd_min_have = 1
    unlet vdd_min
  end
  set vdd_min_have = "$?&vdd_min_worst"
  if $vdd_min_have = 1
    unlet vdd_min_worst
  end
end
setplot $vdd_min_plot

if $vdd_min_fail = 0
  echo "vdd_min: $&vdd_min"
end

.endc

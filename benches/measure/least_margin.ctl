* ----------------------------------------------------------------------------
* least_margin.ctl  Least margin of a supply sweep from a given supply up
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

set least_margin_fail = 1
set least_margin_plot = $curplot
repeat 1

  set least_margin_have = "$?&v-sweep"
  if $least_margin_have = 0
    echo "Error: least_margin: the current plot is not a dc sweep of a voltage source"
    break
  end
  set least_margin_have = "$?&margin"
  if $least_margin_have = 0
    echo "Error: least_margin: no vector margin"
    break
  end
  set least_margin_have = "$?&least_margin"
  if $least_margin_have = 0
    echo "Error: least_margin: no vector least_margin"
    break
  end
  set least_margin_have = "$?&margin_from"
  if $least_margin_have = 0
    echo "Error: least_margin: no vector margin_from"
    break
  end

  let least_margin_supply = "v-sweep"
  let least_margin_count  = length(least_margin_supply)
  if length(margin) ne least_margin_count
    echo "Error: least_margin: margin does not match the sweep length"
    break
  end
  if length(least_margin) ne 1 or length(margin_from) ne 1
    echo "Error: least_margin: least_margin and margin_from must be single values"
    break
  end

  * NaN fails every comparison, so it fails these too
  if vecmin(abs(margin) le 1e300) eq 0
    echo "Error: least_margin: margin holds NaN or infinite points"
    break
  end
  if vecmin(abs(least_margin_supply) le 1e300) eq 0
    echo "Error: least_margin: the swept supply holds NaN or infinite points"
    break
  end
  if (abs(least_margin) le 1e300) eq 0 or (abs(margin_from) le 1e300) eq 0
    echo "Error: least_margin: least_margin or margin_from is not a number"
    break
  end

  * ----------------------------------------------------------------------------
  * Least margin in the window
  * ----------------------------------------------------------------------------

  * Points below the window are lifted far above any margin. A 1 mV guard
  * keeps a sweep point that lands just under margin_from by rounding.
  let least_margin_inside = least_margin_supply ge (margin_from - 1m)
  if vecmax(least_margin_inside) eq 0
    echo "Error: least_margin: no swept point at or above margin_from"
    break
  end
  let least_margin_found = vecmin(margin + (1 - least_margin_inside)*1e6)

  set least_margin_fail = 0
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

* A failed call removes the running least, so a later print of it fails too.
setplot const
if $least_margin_fail = 0
  let least_margin_call = {$least_margin_plot}.least_margin_found
  if least_margin_call lt least_margin
    let least_margin = least_margin_call
  end
else
  set least_margin_have = "$?&least_margin"
  if $least_margin_have = 1
    unlet least_margin
  end
end
setplot $least_margin_plot

if $least_margin_fail = 0
  echo "least_margin: $&const.least_margin_call"
end

.endc

* ----------------------------------------------------------------------------
* rails.ctl  Node levels and their nearness to the rails
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* A failed call must leave no levels behind for a later print
set rails_plot = $curplot
setplot const
set rails_have = "$?&rails_levels"
if $rails_have = 1
  unlet rails_levels
end
setplot $rails_plot

set rails_fail = 1
repeat 1

  set rails_have = "$?&time"
  if $rails_have = 0
    echo "Error: rails: the current plot is not a transient"
    break
  end
  set rails_have = "$?rails_nodes"
  if $rails_have = 0
    echo "Error: rails: no list rails_nodes"
    break
  end
  set rails_have = "$?&rails_supply"
  if $rails_have = 0
    echo "Error: rails: no vector rails_supply"
    break
  end
  set rails_have = "$?&rails_guard"
  if $rails_have = 0
    echo "Error: rails: no vector rails_guard"
    break
  end
  set rails_have = "$?&rails_from"
  if $rails_have = 0
    echo "Error: rails: no vector rails_from"
    break
  end
  if length(rails_supply) ne 1 or length(rails_guard) ne 1 or length(rails_from) ne 1
    echo "Error: rails: rails_supply, rails_guard and rails_from must be single values"
    break
  end
  if (abs(rails_supply) le 1e300) eq 0 or (abs(rails_guard) le 1e300) eq 0 or (abs(rails_from) le 1e300) eq 0
    echo "Error: rails: rails_supply, rails_guard or rails_from is not a number"
    break
  end

  let rails_time   = real(time)
  let rails_length = length(rails_time)
  let rails_inside = rails_time ge rails_from
  if vecmax(rails_inside) eq 0
    echo "Error: rails: no point at or after rails_from"
    break
  end

  * ----------------------------------------------------------------------------
  * Every node
  * ----------------------------------------------------------------------------

  * The level is the last point. The span is the swing over the window, to
  * show whether that level has settled.
  let rails_count = 0
  foreach rails_node $rails_nodes
    let rails_count = rails_count + 1
  end
  let rails_found    = vector(rails_count)*0
  let rails_least    = 1e30
  let rails_near     = 0
  let rails_span_top = 0
  let rails_k        = 0
  set rails_least_node = none
  set rails_span_node  = none
  set rails_broken     = 0

  foreach rails_node $rails_nodes
    * ngspice cannot test a node name held in a variable, so the copy is
    * removed first and its absence after the let tells a missing node.
    set rails_have = "$?&rails_wave"
    if $rails_have = 1
      unlet rails_wave
    end
    let rails_wave = real(v($rails_node))
    set rails_have = "$?&rails_wave"
    if $rails_have = 0
      echo "Error: rails: no node $rails_node in the transient"
      set rails_broken = 1
      break
    end
    if length(rails_wave) ne rails_length
      echo "Error: rails: $rails_node does not match the transient length"
      set rails_broken = 1
      break
    end
    if vecmin(abs(rails_wave) le 1e300) eq 0
      echo "Error: rails: $rails_node holds NaN or infinite points"
      set rails_broken = 1
      break
    end

    let rails_level = rails_wave[rails_length - 1]
    let rails_high  = vecmax(rails_wave - (1 - rails_inside)*1e30)
    let rails_low   = vecmin(rails_wave + (1 - rails_inside)*1e30)
    let rails_span  = rails_high - rails_low
    let rails_above = rails_supply - rails_level
    let rails_gap   = rails_level
    set rails_side  = vss
    if rails_above lt rails_level
      let rails_gap = rails_above
      set rails_side = vdd
    end

    let rails_found[rails_k] = rails_level
    if rails_gap lt rails_least
      let rails_least = rails_gap
      set rails_least_node = $rails_node
    end
    if rails_span gt rails_span_top
      let rails_span_top = rails_span
      set rails_span_node = $rails_node
    end
    if rails_gap lt rails_guard
      let rails_near = rails_near + 1
      let rails_gap_mv = rails_gap*1e3
      echo "rails: $rails_node within $&rails_gap_mv mV of $rails_side"
    end
    let rails_k = rails_k + 1
  end
  if $rails_broken = 1
    break
  end

  set rails_fail = 0
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $rails_fail = 0
  setplot const
  let rails_levels = {$rails_plot}.rails_found
  setplot $rails_plot
  echo "rails: nearest $rails_least_node, widest span $rails_span_node"
  let rail_distance_mv = rails_least*1e3
  let rail_count       = rails_near
  let level_span_mv    = rails_span_top*1e3
  print rail_distance_mv rail_count level_span_mv
end

.endc

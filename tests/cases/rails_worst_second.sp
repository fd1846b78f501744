Nearest rail with the nearer node listed second
* ----------------------------------------------------------------------------
* rails_worst_second.sp  40 mV over vss, then 20 mV under vdd
* ----------------------------------------------------------------------------
* The node 20 mV under vdd is the nearer, whichever order the list has.
* expect rail_distance_mv  20  1e-6
* expect rail_count        2   1e-9
* expect level_span_mv     0   1e-6
* expect text nearest high

vdd   vdd   0    1.5
vhi   high  0    1.48
vlo   low   0    0.04

.control
tran 0.1u 20u
set rails_nodes = ( low high )
let rails_supply = 1.5
let rails_guard  = 50m
let rails_from   = 10u
.endc
.include ../../benches/measure/rails.ctl
.end

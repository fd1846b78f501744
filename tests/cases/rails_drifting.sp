Node that has not settled
* ----------------------------------------------------------------------------
* rails_drifting.sp  A node ramping from 0.5 to 0.7 V over the run
* ----------------------------------------------------------------------------
* The ramp moves 100 mV inside the window from 10 to 20 us, and its level
* is the last point, 0.7 V, 0.7 V from vss. The still node beside it sits
* 0.75 V from both rails.
* expect rail_distance_mv  700  1e-6
* expect rail_count        0    1e-9
* expect level_span_mv     100  0.5
* expect text widest span ramp

vdd   vdd   0    1.5
vramp ramp  0    pwl(0 0.5 20u 0.7)
vstil still 0    0.75

.control
tran 0.1u 20u
set rails_nodes = ( still ramp )
let rails_supply = 1.5
let rails_guard  = 50m
let rails_from   = 10u
.endc
.include ../../benches/measure/rails.ctl
.end

Node driven above the supply
* ----------------------------------------------------------------------------
* rails_above.sp  A node at 1.6 V on a 1.5 V supply
* ----------------------------------------------------------------------------
* A node past a rail reads a negative distance, never a small positive one.
* expect rail_distance_mv  -100  1e-6
* expect rail_count        1     1e-9
* expect level_span_mv     0   1e-6
* expect text over within -100 mV of vdd

vdd   vdd   0    1.5
vov   over  0    1.6
vmid  mid   0    0.75

.control
tran 0.1u 20u
set rails_nodes = ( mid over )
let rails_supply = 1.5
let rails_guard  = 50m
let rails_from   = 10u
.endc
.include ../../benches/measure/rails.ctl
.end

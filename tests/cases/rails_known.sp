Node levels of a divider
* ----------------------------------------------------------------------------
* rails_known.sp  Taps at 30 mV, 0.75 V and 1.2 V on a 1.5 V supply
* ----------------------------------------------------------------------------
* Only tap a lies within the 50 mV guard, 30 mV above vss.
* expect rail_distance_mv  30  1e-6
* expect rail_count        1   1e-9
* expect level_span_mv     0   1e-6
* expect first_v           0.03  1e-9
* expect third_v           1.2   1e-9
* expect text rails: a within 30 mV of vss

vdd   vdd  0    1.5
r1    vdd  c    3k
r2    c    b    4.5k
r3    b    a    7.2k
r4    a    0    0.3k

.control
tran 0.1u 20u
set rails_nodes = ( a b c )
let rails_supply = 1.5
let rails_guard  = 50m
let rails_from   = 10u
.endc
.include ../../benches/measure/rails.ctl
.control
let first_v = const.rails_levels[0]
let third_v = const.rails_levels[2]
print first_v third_v
.endc
.end

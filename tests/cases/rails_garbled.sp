Nearest rail with one NaN point
* ----------------------------------------------------------------------------
* rails_garbled.sp  NaN planted in a node, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text NaN

vdd   vdd   0    1.5
vmid  mid   0    0.75

.control
tran 0.1u 20u
let garble = 1e300*1e300
let v(mid)[150] = garble - garble
set rails_nodes = ( mid )
let rails_supply = 1.5
let rails_guard  = 50m
let rails_from   = 10u
.endc
.include ../../benches/measure/rails.ctl
.end

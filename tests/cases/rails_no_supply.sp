Nearest rail with no supply level
* ----------------------------------------------------------------------------
* rails_no_supply.sp  rails_supply never set, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector rails_supply

vdd   vdd   0    1.5
vmid  mid   0    0.75

.control
tran 0.1u 20u
set rails_nodes = ( mid )
let rails_guard  = 50m
let rails_from   = 10u
.endc
.include ../../benches/measure/rails.ctl
.end

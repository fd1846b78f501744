Nearest rail of a node that is not in the circuit
* ----------------------------------------------------------------------------
* rails_missing.sp  The list names a node that does not exist
* ----------------------------------------------------------------------------
* expect error
* expect text no node nowhere

vdd   vdd   0    1.5
vmid  mid   0    0.75

.control
tran 0.1u 20u
set rails_nodes = ( mid nowhere )
let rails_supply = 1.5
let rails_guard  = 50m
let rails_from   = 10u
.endc
.include ../../benches/measure/rails.ctl
.end

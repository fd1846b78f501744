Supply current with no branch current
* ----------------------------------------------------------------------------
* supply_current_missing.sp  supply_branch never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector supply_branch

vdd   vdd  0    1.5
rload vdd  0    10k

.control
tran 0.1u 20u
let supply_from = 10u
.endc
.include ../../benches/measure/supply_current.ctl
.end

Supply current with a window past the end of the run
* ----------------------------------------------------------------------------
* supply_current_short.sp  Window from 19.9 us of a 20 us run
* ----------------------------------------------------------------------------
* expect error
* expect text fewer than 100 steps

vdd   vdd  0    1.5
rload vdd  0    10k

.control
tran 0.1u 20u
let supply_branch = i(vdd)
let supply_from   = 19.9u
.endc
.include ../../benches/measure/supply_current.ctl
.end

Supply current read only inside its window
* ----------------------------------------------------------------------------
* supply_current_window.sp  Load steps from 10 uA to 30 uA before the window
* ----------------------------------------------------------------------------
* The window starts at 10 us, after the step at 5 us, so it must read
* 30 uA and not the run's mean of 25 uA.
* expect idd_ua  30  0.01

vdd   vdd  0    1.5
iload vdd  0    pwl(0 10u 5u 10u 5.01u 30u)

.control
tran 0.1u 20u
let supply_branch = i(vdd)
let supply_from   = 10u
.endc
.include ../../benches/measure/supply_current.ctl
.end

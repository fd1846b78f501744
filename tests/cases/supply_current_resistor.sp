Supply current of a plain resistor load
* ----------------------------------------------------------------------------
* supply_current_resistor.sp  10 kOhm on 1.5 V draws 150 uA
* ----------------------------------------------------------------------------
* expect idd_ua  150  0.01

vdd   vdd  0    1.5
rload vdd  0    10k

.control
tran 0.1u 20u
let supply_branch = i(vdd)
let supply_from   = 10u
.endc
.include ../../benches/measure/supply_current.ctl
.end

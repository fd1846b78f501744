Supply current with one NaN point
* ----------------------------------------------------------------------------
* supply_current_garbled.sp  NaN planted in supply_branch, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text NaN

vdd   vdd  0    1.5
rload vdd  0    10k

.control
tran 0.1u 20u
let supply_branch = i(vdd)
let supply_from   = 10u

* Infinity minus infinity is the one way to make a NaN here
let garble = 1e300*1e300
let supply_branch[150] = garble - garble
.endc
.include ../../benches/measure/supply_current.ctl
.end

Lowest good supply with a good vector that is not 0 or 1
* ----------------------------------------------------------------------------
* vdd_min_garbled.sp  good scaled by 0.5, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text other than 0 and 1

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.2 1.6 0.01
let good = 0.5*(v(sup) ge 1.355)
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

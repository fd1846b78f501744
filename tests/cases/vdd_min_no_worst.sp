Lowest good supply without a worst-case vector
* ----------------------------------------------------------------------------
* vdd_min_no_worst.sp  vdd_min_worst never set, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector vdd_min_worst

vsup  sup  0  1.5
rload sup  0  1k

.control
dc vsup 1.2 1.6 0.01
let good = v(sup) ge 1.355
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min
.endc
.end

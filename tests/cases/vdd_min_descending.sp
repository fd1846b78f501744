Lowest good supply from a falling sweep
* ----------------------------------------------------------------------------
* vdd_min_descending.sp  Sweep from 1.6 V down, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text not ascending

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.6 1.2 -0.01
let good = v(sup) ge 1.355
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

Lowest good supply of a plain threshold
* ----------------------------------------------------------------------------
* vdd_min_threshold.sp  Good from 1.36 V up
* ----------------------------------------------------------------------------
* Points are good at and above 1.355 V, so the lowest good supply is the
* first swept point above it, 1.36 V.
* expect vdd_min        1.36  1e-6
* expect vdd_min_worst  1.36  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.2 1.6 0.01
let good = v(sup) ge 1.355
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

Lowest good supply when the top point is bad
* ----------------------------------------------------------------------------
* vdd_min_top_bad.sp  Bad at 1.56 V and above
* ----------------------------------------------------------------------------
* Points are good up to 1.55 V only, so no supply is good up to the top of the
* sweep and the result is one step above it, 1.61 V, with a message.
* expect vdd_min        1.61  1e-6
* expect vdd_min_worst  1.61  1e-6
* expect text           no good supply in the sweep

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.2 1.6 0.01
let good = v(sup) le 1.555
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

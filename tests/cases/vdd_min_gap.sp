Lowest good supply with a bad gap in the sweep
* ----------------------------------------------------------------------------
* vdd_min_gap.sp  Good from 1.30 V, bad from 1.46 to 1.50 V
* ----------------------------------------------------------------------------
* Points are good from 1.30 V except 1.46 to 1.50 V. The gap lifts the result
* to the first point above it, 1.51 V, where a search for the first good
* point would stop at 1.30 V.
* expect vdd_min        1.51  1e-6
* expect vdd_min_worst  1.51  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.2 1.6 0.01
let good = (v(sup) ge 1.295)*((v(sup) lt 1.455) + (v(sup) gt 1.505))
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

Worst lowest supply of two sweeps, the higher second
* ----------------------------------------------------------------------------
* vdd_min_worst_rising.sp  Good from 1.30 V, then from 1.45 V
* ----------------------------------------------------------------------------
* Two sweeps of one deck, good from 1.30 V and from 1.45 V. The worst of the
* two must be 1.45 V whichever comes first, and vdd_min holds the last one.
* expect vdd_min        1.45  1e-6
* expect vdd_min_worst  1.45  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.2 1.6 0.01
let good = v(sup) ge 1.295
.endc
.include ../../benches/measure/vdd_min.ctl
.control
dc vsup 1.2 1.6 0.01
let good = v(sup) ge 1.445
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

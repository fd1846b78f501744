Lowest good supply without a good vector
* ----------------------------------------------------------------------------
* vdd_min_no_good.sp  good never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector good

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.2 1.6 0.01
let fine = v(sup) ge 1.355
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

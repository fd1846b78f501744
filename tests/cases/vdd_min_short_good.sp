Lowest good supply with a short good vector
* ----------------------------------------------------------------------------
* vdd_min_short_good.sp  good of three points against 41, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text does not match

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let vdd_min_worst = 0
dc vsup 1.2 1.6 0.01
let good = vector(3)*0 + 1
.endc
.include ../../benches/measure/vdd_min.ctl
.control
print vdd_min vdd_min_worst
.endc
.end

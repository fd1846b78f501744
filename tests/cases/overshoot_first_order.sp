Overshoot of a first-order step
* ----------------------------------------------------------------------------
* overshoot_first_order.sp  RC step through 1 us, no overshoot
* ----------------------------------------------------------------------------
* expect overshoot_pct:  0  1e-3
* expect step_worst      0  1e-3

vstep in   0    pwl(0 0 1u 0 1.01u 1m)
r1    in   out  1k
c1    out  0    1n

.control
setplot const
let step_at    = 1u
let step_floor = 1u
let step_worst = 0
tran 1n 30u 0 2n
let step_sig = v(out)
.endc
.include ../../benches/measure/overshoot.ctl
.control
print const.step_worst
.endc
.end

Overshoot of a second-order step with Q of 1
* ----------------------------------------------------------------------------
* overshoot_second_order.sp  Series R and L into C, f0 = 1 MHz, Q = 1
* ----------------------------------------------------------------------------
* A step into a second-order low-pass with damping z = 1/(2 Q) overshoots
* by exp(-pi z/sqrt(1 - z^2)), 16.3034 % for Q = 1.
* expect overshoot_pct:  16.303  0.01
* expect step_worst      16.303  0.01

.param twopi = 6.283185307179586
.param f0 = 1meg  q0 = 1  c0 = 1n
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vstep in   0    pwl(0 0 1u 0 1.001u 1m)
r1    in   mid  {r0}
l1    mid  out  {l0}
c1    out  0    {c0}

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

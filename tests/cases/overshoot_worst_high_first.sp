Larger overshoot of two second-order steps, Q of 1 first, then 0.8
* ----------------------------------------------------------------------------
* overshoot_worst_high_first.sp  Two RLC steps at 1 MHz, worst kept
* ----------------------------------------------------------------------------
* The overshoot exp(-pi z/sqrt(1 - z^2)) with z = 1/(2 Q) is 16.3034 % for
* Q = 1 and 8.0840 % for Q = 0.8. The worst is 16.3034 % in either order.
* expect step_worst  16.303  0.01

.param twopi = 6.283185307179586
.param f0 = 1meg  c0 = 1n
.param l0 = {1/((twopi*f0)^2*c0)}
.param ra = {sqrt(l0/c0)/1}  rb = {sqrt(l0/c0)/0.8}

vstep in   0    pwl(0 0 1u 0 1.001u 1m)
r1    in   mida {ra}
l1    mida qa   {l0}
c1    qa   0    {c0}
r2    in   midb {rb}
l2    midb qb   {l0}
c2    qb   0    {c0}

.control
setplot const
let step_at    = 1u
let step_floor = 1u
let step_worst = 0
tran 1n 30u 0 2n
let step_sig = v(qa)
.endc
.include ../../benches/measure/overshoot.ctl
.control
let step_sig = v(qb)
.endc
.include ../../benches/measure/overshoot.ctl
.control
print const.step_worst
.endc
.end

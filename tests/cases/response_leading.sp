Pole Q of a Butterworth core behind an all-pass lead
* ----------------------------------------------------------------------------
* response_leading.sp  Butterworth core at 2 MHz, all-pass lead at 20 MHz
* ----------------------------------------------------------------------------
* The core is a Butterworth biquad at 2 MHz, read through the all-pass
* (1 + s/wa)/(1 - s/wa) with fa = 20 MHz, built from a capacitor fed by a
* negative transconductance. Its pole is in the right half-plane, which an
* AC analysis accepts because it solves each frequency on its own. The
* magnitude is exactly one, so the fit must return Q = 1/sqrt(2) and
* f0 = 2 MHz, while 11.4 degrees of lead at 2 MHz lift the 90 degree point
* to about 2.4 MHz, where a phase reading takes Q near 0.58.
* expect q            0.7071  0.001
* expect q_f0_mhz:    2.0000  0.002

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}
.param fa = 20meg  ca = 1p  ra = {1/(twopi*fa*ca)}

* ----------------------------------------------------------------------------
* Biquad and all-pass
* ----------------------------------------------------------------------------

vin   in    0     dc 0 ac 1
r1    in    mid   {r0}
l1    mid   lp    {l0}
c1    lp    0     {c0}
bcopy copy  0     v = v(lp)
gneg  0     pole  pole  copy  {1/ra}
ca    pole  0     {ca}
bpass core  0     v = 2*v(pole) - v(copy)

.control
ac dec 100 10k 40meg
let resp_out  = v(core)
let resp_core = v(core)
.endc
.include ../../benches/measure/response.ctl
.end

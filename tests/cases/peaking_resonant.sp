Peaking of a second-order response with Q of 1
* ----------------------------------------------------------------------------
* peaking_resonant.sp  Biquad with Q = 1 at 10 MHz
* ----------------------------------------------------------------------------
* Series R and L into a shunt C, Q = sqrt(L/C)/R = 1. The peak of |H| is
* Q/sqrt(1 - 1/(4 Q^2)) = 1.154701, so peaking = 20 log10(1.154701) = 1.2494 dB
* against the first point at 10 kHz, where |H| is 1 within 1e-6.
* expect peak_db     1.2494  0.002
* expect peak_worst  1.2494  0.002

.param twopi = 6.283185307179586
.param f0 = 10meg  q0 = 1  c0 = 10p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in    0    dc 0 ac 1
r1    in    mid  {r0}
l1    mid   lp   {l0}
c1    lp    0    {c0}

.control
setplot const
let peak_worst = 0
ac dec 200 10k 1g
let peak_resp = v(lp)
.endc
.include ../../benches/measure/peaking.ctl
.control
print peak_db peak_worst
.endc
.end

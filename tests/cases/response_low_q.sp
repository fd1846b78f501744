Response of a biquad with Q of 0.6
* ----------------------------------------------------------------------------
* response_low_q.sp  Biquad with Q = 0.6 at 2 MHz
* ----------------------------------------------------------------------------
* Series R and L into a shunt C give w0 = 1/sqrt(L C) and Q = sqrt(L/C)/R.
* The magnitude fit over 0.1 to 1.5 fc must return Q and f0 themselves.
* expect q            0.6000  0.001
* expect q_f0_mhz:    2.0000  0.002

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.6  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}

.control
ac dec 100 10k 40meg
let resp_out  = v(lp)
let resp_core = v(lp)
.endc
.include ../../benches/measure/response.ctl
.end

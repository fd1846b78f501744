Pole Q read at the core node behind a buffer pole
* ----------------------------------------------------------------------------
* response_buffer_pole.sp  Butterworth core, out behind a 10 MHz pole
* ----------------------------------------------------------------------------
* The core lp is a Butterworth biquad at 2 MHz (Q = 1/sqrt(2)), and out is
* lp/2 through a first-order pole at 10 MHz, which adds 11.3 degrees of lag
* at 2 MHz. q must come from lp alone:
*   q       = Q, from the fit of the magnitude                    = 0.70711
*   gain_db = 20 log10(0.5) - 10 log10(1 + 0.05^4)
*             - 10 log10(1 + 0.01^2)                              = -6.02106
* Read at out instead, the 90 degree point falls to 1.77 MHz and q reads 0.777.
* expect q         0.7071   0.001
* expect gain_db  -6.0211   0.002

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}
.param fp = 10meg  cp = 1p  rp = {1/(twopi*fp*cp)}

* ----------------------------------------------------------------------------
* Biquad and buffer pole
* ----------------------------------------------------------------------------

vin   in    0     dc 0 ac 1
r1    in    mid   {r0}
l1    mid   lp    {l0}
c1    lp    0     {c0}
bhalf half  0     v = 0.5*v(lp)
rp    half  out   {rp}
cp    out   0     {cp}

.control
ac dec 100 10k 40meg
let resp_out  = v(out)
let resp_core = v(lp)
.endc
.include ../../benches/measure/response.ctl
.end

Pole Q of a peaked biquad with angles set to degrees
* ----------------------------------------------------------------------------
* response_degrees.sp  response_peaked.sp with the units variable at degrees
* ----------------------------------------------------------------------------
* Series R and L into a shunt C give w0 = 1/sqrt(L C) and Q = sqrt(L/C)/R,
* and |H(x)|^2 = 1/D(x) with D(x) = (1 - x^2)^2 + (x/Q)^2 and x = f/f0.
* Here f0 = 2 MHz, Q = 0.8, and out is a 3k/7k divider of a copy of lp.
* The deck sets units to degrees, which must not move q.
*   gain_db     = 20 log10(0.7) - 10 log10(D(0.05))                = -3.09331
*   fc_mhz      = 2 sqrt(y), y the larger root of
*                 y^2 - (2 - 1/Q^2) y + 1 - D(0.05) 10^0.30103 = 0   =  2.22830
*   peaking_db  = 10 log10(D(0.05)/Dmin), Dmin = 1/Q^2 - 1/(4 Q^4)  =  0.20823
*   atten_8m_db = 10 log10(D(4)/D(0.05))                          = 23.98413
*   q           = Q, from the fit of the magnitude                =  0.80000
* expect gain_db      -3.0933   0.002
* expect fc_mhz        2.2283   0.002
* expect peaking_db    0.2082   0.002
* expect atten_8m_db  23.9841   0.01
* expect q             0.8000   0.001

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.8  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

* ----------------------------------------------------------------------------
* Biquad and divider
* ----------------------------------------------------------------------------

vin   in    0    dc 0 ac 1
r1    in    mid  {r0}
l1    mid   lp   {l0}
c1    lp    0    {c0}
bcopy copy  0    v = v(lp)
rtop  copy  out  3k
rbot  out   0    7k

.control
ac dec 100 10k 40meg
let resp_out  = v(out)
let resp_core = v(lp)
set units = degrees
.endc
.include ../../benches/measure/response.ctl
.end

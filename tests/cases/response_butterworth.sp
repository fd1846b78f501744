Response of a Butterworth biquad behind a half-gain stage
* ----------------------------------------------------------------------------
* response_butterworth.sp  Butterworth biquad at 2 MHz, output at half gain
* ----------------------------------------------------------------------------
* Series R and L into a shunt C give w0 = 1/sqrt(L C) and Q = sqrt(L/C)/R,
* and |H(x)|^2 = 1/D(x) with D(x) = (1 - x^2)^2 + (x/Q)^2 and x = f/f0.
* With f0 = 2 MHz, Q = 1/sqrt(2) and out = lp/2, D = 1 + x^4:
*   gain_db     = 20 log10(0.5) - 10 log10(1 + 0.05^4)        = -6.02063
*   fc_mhz      = 2 (2 (1 + 0.05^4) - 1)^(1/4)                 =  2.00001
*   peaking_db  = 0, the response falls from DC on
*   atten_8m_db = 10 log10((1 + 4^4)/(1 + 0.05^4))             = 24.09930
*   q           = Q, from the fit of the magnitude              =  0.70711
* expect gain_db      -6.0206   0.002
* expect fc_mhz        2.0000   0.002
* expect peaking_db    0.0000   0.002
* expect atten_8m_db  24.0993   0.01
* expect q             0.7071   0.001

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

* ----------------------------------------------------------------------------
* Biquad
* ----------------------------------------------------------------------------

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}
bout  out  0    v = 0.5*v(lp)

.control
ac dec 100 10k 40meg
let resp_out  = v(out)
let resp_core = v(lp)
.endc
.include ../../benches/measure/response.ctl
.end

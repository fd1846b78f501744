Trim search where the upper neighbour is nearer
* ----------------------------------------------------------------------------
* trim_upper_nearer.sp  Cutoff 0.96 MHz (1 + 0.05 code), code 22 nearest
* ----------------------------------------------------------------------------
* Scaling L and C together by 1/(1 + a code) holds Q at 1/sqrt(2) and gives
* the cutoff f(code) = fb (1 + a code), here with fb = 0.96 MHz and a = 0.05.
* f(21) = 1.968 MHz and f(22) = 2.016 MHz, so the upper code is nearer, and
* the circuit must be left at 2.016 MHz.
* expect code     22      0.1
* expect fc_mhz    2.016  0.002

.param twopi = 6.283185307179586  code = 0
.param fb = 0.96meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*fb)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

* ----------------------------------------------------------------------------
* Biquad tuned by code
* ----------------------------------------------------------------------------

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  out  {l0/(1 + a*code)}
c1    out  0    {c0/(1 + a*code)}

.include ../../benches/measure/trim.ctl
.control
ac dec 100 10k 40meg
let resp_out  = v(out)
let resp_core = v(out)
.endc
.include ../../benches/measure/response.ctl
.end

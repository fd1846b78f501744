Trim search with 2 MHz below code 0
* ----------------------------------------------------------------------------
* trim_clamp_low.sp  Cutoff 2.2 MHz (1 + 0.05 code), at least 2.2 MHz
* ----------------------------------------------------------------------------
* Scaling L and C together by 1/(1 + a code) holds Q at 1/sqrt(2) and gives
* the cutoff f(code) = fb (1 + a code), here with fb = 2.2 MHz and a = 0.05.
* f(0) = 2.2 MHz is above 2 MHz, so the search must take code 0, say so,
* and leave the circuit at 2.2 MHz.
* expect code      0      0.1
* expect fc_mhz    2.200  0.002
* expect text     so code 0 is taken

.param twopi = 6.283185307179586  code = 0
.param fb = 2.2meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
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

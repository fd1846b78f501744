Trim search with 2 MHz beyond code 31
* ----------------------------------------------------------------------------
* trim_clamp_high.sp  Cutoff 1 MHz (1 + 0.02 code), at most 1.62 MHz
* ----------------------------------------------------------------------------
* Scaling L and C together by 1/(1 + a code) holds Q at 1/sqrt(2) and gives
* the cutoff f(code) = fb (1 + a code), here with fb = 1 MHz and a = 0.02.
* f(31) = 1.62 MHz is below 2 MHz, so the search must take code 31, say so,
* and leave the circuit at 1.62 MHz.
* expect code     31      0.1
* expect fc_mhz    1.620  0.002
* expect text     so code 31 is taken

.param twopi = 6.283185307179586  code = 0
.param fb = 1meg  a = 0.02  q0 = 0.7071067811865476  c0 = 100p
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

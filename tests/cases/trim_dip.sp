Trim search where the code above the choice is out of line
* ----------------------------------------------------------------------------
* trim_dip.sp  Cutoff 1.2 MHz (1 + 0.05 code), code 11 below code 10
* ----------------------------------------------------------------------------
* The cutoff is fb (1 + a code) with fb = 1.2 MHz and a = 0.05, except
* code 11, which reads 1.5 MHz. The bit trials end on codes 12 and 13
* (1.92 and 1.98 MHz), and the chosen code 13 and its neighbours 12 and 14
* rise and bracket 2 MHz, so the search takes code 13 even though code 11
* is out of line.
* expect code     13      0.1
* expect fc_mhz    1.980  0.002

.param twopi = 6.283185307179586  code = 0
.param fb = 1.2meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*fb)^2*c0)}  r0 = {sqrt(l0/c0)/q0}
.param fcode = {code == 11 ? 1.5meg : fb*(1 + a*code)}

* ----------------------------------------------------------------------------
* Biquad tuned by code
* ----------------------------------------------------------------------------

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  out  {l0*fb/fcode}
c1    out  0    {c0*fb/fcode}

.include ../../benches/measure/trim.ctl
.control
ac dec 100 10k 40meg
let resp_out  = v(out)
let resp_core = v(out)
.endc
.include ../../benches/measure/response.ctl
.end

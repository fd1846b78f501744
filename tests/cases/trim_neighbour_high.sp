Trim search where the code below the choice reads high
* ----------------------------------------------------------------------------
* trim_neighbour_high.sp  Cutoff 1.2 MHz (1 + 0.05 code), code 12 at 2.5 MHz
* ----------------------------------------------------------------------------
* The cutoff is fb (1 + a code) with fb = 1.2 MHz and a = 0.05, except
* code 12, which reads 2.5 MHz. The bit trials end on codes 11 and 12 (1.86
* and 2.5 MHz) and take code 11, whose neighbours 10 and 12 rise and
* straddle 2 MHz, but the step of 0.64 MHz from code 11 to code 12 is
* 11 times the mean step of 0.06 MHz, so the search must fail.
* expect error
* expect text the response has collapsed

.param twopi = 6.283185307179586  code = 0
.param fb = 1.2meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*fb)^2*c0)}  r0 = {sqrt(l0/c0)/q0}
.param fcode = {code == 12 ? 2.5meg : fb*(1 + a*code)}

* ----------------------------------------------------------------------------
* Biquad tuned by code
* ----------------------------------------------------------------------------

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  out  {l0*fb/fcode}
c1    out  0    {c0*fb/fcode}

.include ../../benches/measure/trim.ctl
.end

Trim search where the code below the choice reads above it
* ----------------------------------------------------------------------------
* trim_not_rising.sp  Cutoff 1.2 MHz (1 + 0.05 code), code 12 at 1.99 MHz
* ----------------------------------------------------------------------------
* The cutoff is fb (1 + a code) with fb = 1.2 MHz and a = 0.05, except
* code 12, which reads 1.99 MHz. The bit trials end on codes 13 and 14
* (1.98 and 2.04 MHz) and take code 13, but its lower neighbour reads above
* it, so the cutoff does not rise through the choice and the search must
* fail.
* expect error
* expect text does not rise through code 13

.param twopi = 6.283185307179586  code = 0
.param fb = 1.2meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*fb)^2*c0)}  r0 = {sqrt(l0/c0)/q0}
.param fcode = {code == 12 ? 1.99meg : fb*(1 + a*code)}

* ----------------------------------------------------------------------------
* Biquad tuned by code
* ----------------------------------------------------------------------------

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  out  {l0*fb/fcode}
c1    out  0    {c0*fb/fcode}

.include ../../benches/measure/trim.ctl
.end

Trim search on a cutoff that falls with code
* ----------------------------------------------------------------------------
* trim_falling.sp  Cutoff 3 MHz/(1 + 0.05 code), the wrong direction
* ----------------------------------------------------------------------------
* Scaling L and C together by (1 + a code) gives f(code) = fb/(1 + a code),
* 3 MHz at code 0 and 1.17 MHz at code 31. The search must refuse it.
* expect error
* expect text does not rise

.param twopi = 6.283185307179586  code = 0
.param fb = 3meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*fb)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

* ----------------------------------------------------------------------------
* Biquad tuned by code
* ----------------------------------------------------------------------------

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  out  {l0*(1 + a*code)}
c1    out  0    {c0*(1 + a*code)}

.include ../../benches/measure/trim.ctl
.end

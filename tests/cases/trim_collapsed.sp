Trim search over a response that collapses above code 12
* ----------------------------------------------------------------------------
* trim_collapsed.sp  Cutoff 1.2 MHz (1 + 0.05 code), 0.3 MHz at codes 13 to 29
* ----------------------------------------------------------------------------
* Scaling L and C together by fb/f(code) holds Q at 1/sqrt(2). The cutoff is
* fb (1 + a code) with fb = 1.2 MHz and a = 0.05, except codes 13 to 29,
* where it has collapsed to 0.3 MHz. Code 0 is at 1.2 MHz and code 31 at
* 3.06 MHz, so 2 MHz lies inside the range, and the bit trials walk up the
* collapsed stretch to codes 29 and 30 (0.3 and 3.0 MHz). The jump of 2.7 MHz
* across 2 MHz is 45 times the mean step of 0.06 MHz, so the search must fail
* and not take code 30.
* expect error
* expect text the response has collapsed

.param twopi = 6.283185307179586  code = 0
.param fb = 1.2meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*fb)^2*c0)}  r0 = {sqrt(l0/c0)/q0}
.param fcode = {(code > 12 && code < 30) ? 0.3meg : fb*(1 + a*code)}

* ----------------------------------------------------------------------------
* Biquad tuned by code
* ----------------------------------------------------------------------------

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  out  {l0*fb/fcode}
c1    out  0    {c0*fb/fcode}

.include ../../benches/measure/trim.ctl
.end

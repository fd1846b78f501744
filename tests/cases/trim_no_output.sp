Trim search on a circuit without node out
* ----------------------------------------------------------------------------
* trim_no_output.sp  Filter output named lp, so no cutoff can be read
* ----------------------------------------------------------------------------
* expect error
* expect text no node out

.param twopi = 6.283185307179586  code = 0
.param fb = 1.2meg  a = 0.05  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*fb)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0/(1 + a*code)}
c1    lp   0    {c0/(1 + a*code)}

.include ../../benches/measure/trim.ctl
.end

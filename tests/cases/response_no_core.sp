Response with no core vector
* ----------------------------------------------------------------------------
* response_no_core.sp  resp_core never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector resp_core

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}

.control
ac dec 100 10k 40meg
let resp_out = v(lp)
.endc
.include ../../benches/measure/response.ctl
.end

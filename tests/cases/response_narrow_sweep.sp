Response from a sweep that stops at 10 MHz
* ----------------------------------------------------------------------------
* response_narrow_sweep.sp  Sweep short of 20 MHz, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text sweep ends below 20 MHz

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}

.control
ac dec 100 10k 10meg
let resp_out  = v(lp)
let resp_core = v(lp)
.endc
.include ../../benches/measure/response.ctl
.end

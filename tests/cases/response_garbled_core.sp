Response with one NaN point in the core
* ----------------------------------------------------------------------------
* response_garbled_core.sp  NaN planted in resp_core inside the fit window
* ----------------------------------------------------------------------------
* expect error
* expect text NaN

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}

.control
ac dec 100 10k 40meg
let resp_out  = v(lp)
let resp_core = v(lp)

* Infinity minus infinity is the one way to make a NaN here
let garble = 1e300*1e300
let resp_core[230] = garble - garble
.endc
.include ../../benches/measure/response.ctl
.end

Response too coarse for the magnitude fit
* ----------------------------------------------------------------------------
* response_sparse_fit.sp  Five points a decade, too few between 0.1 and 1.5 fc
* ----------------------------------------------------------------------------
* 0.1 to 1.5 fc spans 1.18 decades, so five points a decade leave five or
* six points for three unknowns, and the include must refuse the fit and
* leave q unprinted.
* expect text too few points
* expect no q

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}

.control
ac dec 5 10k 40meg
let resp_out  = v(lp)
let resp_core = v(lp)
.endc
.include ../../benches/measure/response.ctl
.end

Response of a first-order core that never lags 90 degrees
* ----------------------------------------------------------------------------
* response_first_order.sp  RC core at 2 MHz, no quadrature point for q
* ----------------------------------------------------------------------------
* An RC low-pass lags at most 90 degrees, reached only at infinite
* frequency, and its magnitude has no f^4 term, so the Q fit must fail and
* leave q unprinted, while the cutoff is still measured:
*   fc_mhz = 2 sqrt(2 (1 + 0.05^2) - 1) = 2.00499
* expect text no second-order roll-off
* expect no q
* expect fc_mhz  2.0050  0.002

.param twopi = 6.283185307179586
.param c0 = 100p  r0 = {1/(twopi*2meg*c0)}

vin   in   0    dc 0 ac 1
r1    in   lp   {r0}
c1    lp   0    {c0}

.control
ac dec 100 10k 40meg
let resp_out  = v(lp)
let resp_core = v(lp)
.endc
.include ../../benches/measure/response.ctl
.end

Settling of a lightly damped resonator
* ----------------------------------------------------------------------------
* settle_ringing.sp  Q of 20 at 1 MHz, still ringing at the end of the run
* ----------------------------------------------------------------------------
* The ringing decays as exp(-pi f0 t/Q), to 0.21 of the step after 10 us,
* far outside the 1 mV band, so the include must fail.
* expect error
* expect text ends outside the band

.param twopi = 6.283185307179586
.param f0 = 1meg  q0 = 20  c0 = 1n
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vstep in   0    pwl(0 0 1n 1)
r1    in   mid  {r0}
l1    mid  out  {l0}
c1    out  0    {c0}

.control
setplot const
let settle_tol = 1m
let settle_target = 1
let settle_worst = 0
tran 10n 10u
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

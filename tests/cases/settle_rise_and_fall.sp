Settling of a node that rises past its target and falls back
* ----------------------------------------------------------------------------
* settle_rise_and_fall.sp  Coupled step to 1 V, decay to 0.5 V through 1 us
* ----------------------------------------------------------------------------
* A 1 V step couples through C = 1 nF onto a node held by R = 1 kOhm to a
* reference that ramps with it to 0.5 V over tr = 1 ns. The error
* e = out - ref reaches e(tr) = 0.5 (tau/tr)(1 - exp(-tr/tau)) = 0.49975 V at
* the end of the ramp and then decays with tau = 1 us, so it enters the 2 mV
* band at t = tr + tau ln(e(tr)/tol) = 5.52196 us.
* expect settle_us      5.5220  0.002
* expect settle_final:  0.5000  1e-6

vstep in   0    pwl(0 0 1n 1)
vref  ref  0    pwl(0 0 1n 0.5)
c1    in   out  1n
r1    out  ref  1k

.control
setplot const
let settle_tol    = 2m
let settle_target = 0.5
let settle_worst  = 0
tran 10n 20u uic
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

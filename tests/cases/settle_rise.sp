Settling of an RC step upward
* ----------------------------------------------------------------------------
* settle_rise.sp  1 V step through 1 us into a 1 mV band
* ----------------------------------------------------------------------------
* A step ramped over tr = 1 ns into R C = 1 us leaves an error of
* A (tau/tr)(exp(tr/tau) - 1) exp(-t/tau) after the ramp, so it enters
* the band tol at t = tau ln(A (tau/tr)(exp(tr/tau) - 1)/tol).
* With A = 1 V and tol = 1 mV, t = 1 us (ln 1000 + 0.0005) = 6.90826 us.
* expect settle_us      6.9083  0.002
* expect settle_final:  1.0000  1e-6

vstep in   0    pwl(0 0 1n 1)
r1    in   out  1k
c1    out  0    1n

.control
setplot const
let settle_tol = 1m
let settle_target = 1
let settle_worst = 0
tran 10n 20u
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

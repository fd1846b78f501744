Settling of an RC step downward
* ----------------------------------------------------------------------------
* settle_fall.sp  1 V to 0.2 V at 1 us through 0.5 us into a 2 mV band
* ----------------------------------------------------------------------------
* A step of A = -0.8 V at t0 = 1 us, ramped over tr = 1 ns into
* R C = 0.5 us, enters the band tol = 2 mV at
* t = t0 + tau ln(|A| (tau/tr)(exp(tr/tau) - 1)/tol)
*   = 1 us + 0.5 us (ln 400 + 0.0010) = 3.99623 us.
* expect settle_us      3.9962  0.002
* expect settle_final:  0.2000  1e-6

vstep in   0    pwl(0 1 1u 1 1.001u 0.2)
r1    in   out  500
c1    out  0    1n

.control
setplot const
let settle_tol = 2m
let settle_target = 0.2
let settle_worst = 0
tran 10n 20u
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

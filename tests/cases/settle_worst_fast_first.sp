Slowest of two settling nodes, the faster one first
* ----------------------------------------------------------------------------
* settle_worst_fast_first.sp  RC steps through 1 us and 0.5 us, fast one first
* ----------------------------------------------------------------------------
* A 1 V step ramped over tr = 1 ns into R C = tau enters a 1 mV band at
* t = tau ln((tau/tr)(exp(tr/tau) - 1)/tol), 6.90826 us for tau = 1 us and
* 3.45438 us for tau = 0.5 us. The include prints each time and keeps the
* slower one in settle_worst, in either order.
* expect settle_worst   6.9083  0.002

vstep in    0     pwl(0 0 1n 1)
rslow in    slow  1k
cslow slow  0     1n
rfast in    fast  1k
cfast fast  0     0.5n

.control
setplot const
let settle_tol    = 1m
let settle_worst  = 0
tran 10n 20u
let settle_target = 1
let settle_sig    = v(fast)
.endc
.include ../../benches/measure/settle.ctl
.control
let settle_target = 1
let settle_sig    = v(slow)
.endc
.include ../../benches/measure/settle.ctl
.control
print const.settle_worst
.endc
.end

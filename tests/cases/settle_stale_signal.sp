Second settling call with no new signal
* ----------------------------------------------------------------------------
* settle_stale_signal.sp  First call measures an RC step, second has nothing
* ----------------------------------------------------------------------------
* The second call gets a target but its signal is never set, as when a let
* names a node that the run did not save. It must fail rather than measure
* the first signal again. The first call's time is 6.90826 us, as in
* settle_rise.sp.
* expect error
* expect text no vector settle_sig
* expect settle_us  6.9083  0.002

vstep in   0    pwl(0 0 1n 1)
r1    in   out  1k
c1    out  0    1n

.control
setplot const
let settle_tol    = 1m
let settle_worst  = 0
tran 10n 20u
let settle_target = 1
let settle_sig    = v(out)
.endc
.include ../../benches/measure/settle.ctl
.control
let settle_target = 1
.endc
.include ../../benches/measure/settle.ctl
.end

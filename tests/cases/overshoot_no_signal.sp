Second overshoot call with no new signal
* ----------------------------------------------------------------------------
* overshoot_no_signal.sp  The second call's signal is never set
* ----------------------------------------------------------------------------
* expect error
* expect text no vector step_sig

vstep in   0    pwl(0 0 1u 0 1.01u 1m)
r1    in   out  1k
c1    out  0    1n

.control
setplot const
let step_at    = 1u
let step_floor = 1u
let step_worst = 0
tran 1n 30u 0 2n
let step_sig = v(out)
.endc
.include ../../benches/measure/overshoot.ctl
.include ../../benches/measure/overshoot.ctl
.end

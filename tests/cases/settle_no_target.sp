Settling with no target given
* ----------------------------------------------------------------------------
* settle_no_target.sp  settle_target never set, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector settle_target

vstep in   0    pwl(0 0 1n 1)
r1    in   out  1k
c1    out  0    1n

.control
setplot const
let settle_tol   = 1m
let settle_worst = 0
tran 10n 20u
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

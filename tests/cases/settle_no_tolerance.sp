Settling with no tolerance given
* ----------------------------------------------------------------------------
* settle_no_tolerance.sp  settle_tol never set, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector settle_tol

vstep in   0    pwl(0 0 1n 1)
r1    in   out  1k
c1    out  0    1n

.control
tran 10n 20u
let settle_target = 1
let settle_worst = 0
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

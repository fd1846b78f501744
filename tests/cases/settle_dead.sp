Settling of a node that stays at zero
* ----------------------------------------------------------------------------
* settle_dead.sp  Node held at zero against a 0.5 V target
* ----------------------------------------------------------------------------
* expect error
* expect text never leaves its first value

vdead in   0    pwl(0 0 20u 10u)
r1    in   out  1k
c1    out  0    1n

.control
setplot const
let settle_tol    = 2m
let settle_target = 0.5
let settle_worst  = 0
tran 10n 20u
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

Settling of a node that sits at its target from the start
* ----------------------------------------------------------------------------
* settle_flat.sp  Flat line at the target level, so the include must fail
* ----------------------------------------------------------------------------
* The node is held at 0.5 V, its target, from the first point on. A node
* that never moves has not started up, and the include must not read it as
* settled at time zero.
* expect error
* expect text never leaves its first value

vflat in   0    dc 0.5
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

Overshoot of a node that never moves
* ----------------------------------------------------------------------------
* overshoot_still.sp  Step into a node held by a source, so the include fails
* ----------------------------------------------------------------------------
* expect error
* expect text never moves

istep 0    node pwl(0 0 1u 0 1.01u 1u)
vhold node 0    0.5

.control
setplot const
let step_at    = 1u
let step_floor = 1u
let step_worst = 0
tran 1n 30u 0 2n
let step_sig = v(node)
.endc
.include ../../benches/measure/overshoot.ctl
.end

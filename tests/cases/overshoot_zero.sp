Overshoot of a step lifted past its end value by a slow loop
* ----------------------------------------------------------------------------
* overshoot_zero.sp  Current step into 2 kOhm || 10 pF, pulled back through 1 us
* ----------------------------------------------------------------------------
* A 1 uA step into 2 kOhm and 10 pF lifts the node towards 2 mV within
* about 20 ns. A transconductance of 1/(2 kOhm), driven by the node through
* a 1 us RC, then pulls it back to 1 mV. The poles are at z = 2.55, so the
* node falls back without crossing 1 mV again, as the stepped node of a
* loop with a zero does. Its usual overshoot would be 88 % (peak 1.88 mV), but
* nothing rings, so the include must read no overshoot.
* expect overshoot_pct:   0      1e-3
* expect overshoot_move:  0.001  2e-5
* expect step_worst       0      1e-3

istep 0    node pwl(0 0 1u 0 1.01u 1u)
cnode node 0    10p
rnode node 0    2k
bcopy copy 0    v = v(node)
rslow copy slow 1k
cslow slow 0    1n
gback node 0    slow 0    0.5m

.control
setplot const
let step_at    = 1u
let step_floor = 1u
let step_worst = 0
tran 1n 30u 0 2n
let step_sig = v(node)
.endc
.include ../../benches/measure/overshoot.ctl
.control
print const.step_worst
.endc
.end

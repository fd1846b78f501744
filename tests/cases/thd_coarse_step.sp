Distortion of a transient with too coarse a step
* ----------------------------------------------------------------------------
* thd_coarse_step.sp  Steps of 1/25 period, so the include must refuse them
* ----------------------------------------------------------------------------
* expect error
* expect text steps exceed

.param twopi = 6.283185307179586

bsig  sig  0  v = 0.05*sin(twopi*200k*time)
rload sig  0  1k

.control
tran 200n 30u 0 200n
setplot const
let thd_f0     = 200k
let thd_cycles = 4
setplot tran1
let thd_sig = v(sig)
.endc
.include ../../benches/measure/thd.ctl
.end

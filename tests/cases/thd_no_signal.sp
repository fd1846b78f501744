Distortion with no signal vector
* ----------------------------------------------------------------------------
* thd_no_signal.sp  thd_sig never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector thd_sig

.param twopi = 6.283185307179586

bsig  sig  0  v = 0.05*sin(twopi*200k*time)
rload sig  0  1k

.control
tran 10n 30u
setplot const
let thd_f0     = 200k
let thd_cycles = 4
setplot tran1
.endc
.include ../../benches/measure/thd.ctl
.end

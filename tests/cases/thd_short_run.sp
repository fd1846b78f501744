Distortion over more periods than the run holds
* ----------------------------------------------------------------------------
* thd_short_run.sp  Ten periods asked of a 30 us run, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text shorter than thd_cycles

.param twopi = 6.283185307179586

bsig  sig  0  v = 0.05*sin(twopi*200k*time)
rload sig  0  1k

.control
tran 10n 30u
setplot const
let thd_f0     = 200k
let thd_cycles = 10
setplot tran1
let thd_sig = v(sig)
.endc
.include ../../benches/measure/thd.ctl
.end

Distortion of a pure tone
* ----------------------------------------------------------------------------
* thd_pure.sp  50 mV at 200 kHz with no harmonic
* ----------------------------------------------------------------------------
* Only resampling error is left. At 10 ns steps it is (w h)^2/8 = 2e-5 of the
* amplitude at most, so THD must read far below -80 dB.
* expect thd_db  below  -80

.param twopi = 6.283185307179586

bsig  sig  0  v = 0.05*sin(twopi*200k*time)
rload sig  0  1k

.control
tran 10n 30u
setplot const
let thd_f0     = 200k
let thd_cycles = 4
setplot tran1
let thd_sig = v(sig)
.endc
.include ../../benches/measure/thd.ctl
.end

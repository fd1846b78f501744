Distortion of a tone with one percent of third harmonic
* ----------------------------------------------------------------------------
* thd_third.sp  50 mV at 200 kHz with 0.5 mV at 600 kHz
* ----------------------------------------------------------------------------
* THD = 20 log10(A3/A1) = 20 log10(0.01) = -40 dB, with H3 alone present.
* expect thd_db   -40.000  0.02
* expect hd3_db:  -40.000  0.02

.param twopi = 6.283185307179586

bsig  sig  0  v = 0.05*sin(twopi*200k*time) + 0.0005*sin(twopi*600k*time)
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

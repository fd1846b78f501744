Distortion with angles set to degrees
* ----------------------------------------------------------------------------
* thd_degrees.sp  thd_phase.sp with the units variable at degrees
* ----------------------------------------------------------------------------
* The amplitudes of thd_second_third.sp with phases of 1.0, 2.1 and -0.7 rad,
* on a 0.85 V offset, give the same figures. A 10 mV burst at 800 kHz that
* stops at 8 us lies before the last four periods (10 to 30 us) and must not
* count. The deck sets units to degrees, which must not move the figures.
* expect thd_db   -44.685  0.02
* expect hd2_db:  -46.021  0.02
* expect hd3_db:  -50.458  0.02

.param twopi = 6.283185307179586

bsig  sig  0  v = 0.85 + 0.05*cos(twopi*200k*time + 1.0)
+               + 0.00025*cos(twopi*400k*time + 2.1) + 0.00015*cos(twopi*600k*time - 0.7)
+               + (time < 8u ? 0.01*sin(twopi*800k*time) : 0)
rload sig  0  1k

.control
tran 10n 30u
setplot const
let thd_f0     = 200k
let thd_cycles = 4
setplot tran1
let thd_sig = v(sig)
set units = degrees
.endc
.include ../../benches/measure/thd.ctl
.end

Distortion of a tone with second and third harmonics
* ----------------------------------------------------------------------------
* thd_second_third.sp  H2 at 0.5 % and H3 at 0.3 % of a 200 kHz tone
* ----------------------------------------------------------------------------
* A1 = 50 mV, A2 = 0.25 mV and A3 = 0.15 mV, so
*   thd_db = 20 log10(sqrt(0.005^2 + 0.003^2)) = -44.6852
*   hd2_db = 20 log10(0.005)                   = -46.0206
*   hd3_db = 20 log10(0.003)                   = -50.4576
* expect thd_db   -44.685  0.02
* expect hd2_db:  -46.021  0.02
* expect hd3_db:  -50.458  0.02

.param twopi = 6.283185307179586

bsig  sig  0  v = 0.05*sin(twopi*200k*time) + 0.00025*sin(twopi*400k*time) + 0.00015*sin(twopi*600k*time)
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

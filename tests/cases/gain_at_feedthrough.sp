Gain of a blocked path read through its feedthrough
* ----------------------------------------------------------------------------
* gain_at_feedthrough.sp  Only a 1.59 pF coupling into 1 kOhm reaches out
* ----------------------------------------------------------------------------
* The signal reaches out only through the capacitor, whose gain at 100 kHz
* is w R C / sqrt(1 + (w R C)^2) with w R C = 1e-3, so -60 dB.
* expect gain_at_db  -60  0.001

.param twopi = 6.283185307179586
vin   in   0    dc 0 ac 1
cft   in   out  {1e-3/(twopi*100k*1k)}
rout  out  0    1k

.control
ac dec 50 10k 1meg
let gain_sig = v(out)
let gain_f   = 100k
.endc
.include ../../benches/measure/gain_at.ctl
.end

Gain of an RC low-pass at its corner
* ----------------------------------------------------------------------------
* gain_at_rc.sp  First-order low-pass with its corner at 100 kHz
* ----------------------------------------------------------------------------
* expect gain_at_db  -3.0103  0.002

.param twopi = 6.283185307179586
vin   in   0    dc 0 ac 1
r1    in   out  1k
c1    out  0    {1/(twopi*100k*1k)}

.control
ac dec 50 10k 1meg
let gain_sig = v(out)
let gain_f   = 100k
.endc
.include ../../benches/measure/gain_at.ctl
.end

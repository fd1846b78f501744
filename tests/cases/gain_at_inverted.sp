Gain of an inverting stage of one half
* ----------------------------------------------------------------------------
* gain_at_inverted.sp  A gain of -0.5 reads -6.02 dB, whatever the sign
* ----------------------------------------------------------------------------
* expect gain_at_db  -6.0206  1e-4

vin   in   0    dc 0 ac 1
eout  out  0    in  0  -0.5
rout  out  0    1k

.control
ac dec 50 10k 1meg
let gain_sig = v(out)
let gain_f   = 100k
.endc
.include ../../benches/measure/gain_at.ctl
.end

Gain with one NaN point
* ----------------------------------------------------------------------------
* gain_at_garbled.sp  NaN planted in gain_sig, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text NaN

vin   in   0    dc 0 ac 1
r1    in   out  1k
r2    out  0    1k

.control
ac dec 50 10k 1meg
let gain_sig = v(out)
let gain_f   = 100k
let garble = 1e300*1e300
let gain_sig[40] = garble - garble
.endc
.include ../../benches/measure/gain_at.ctl
.end

Gain with no signal vector
* ----------------------------------------------------------------------------
* gain_at_missing.sp  gain_sig never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector gain_sig

vin   in   0    dc 0 ac 1
r1    in   out  1k
r2    out  0    1k

.control
ac dec 50 10k 1meg
let gain_f = 100k
.endc
.include ../../benches/measure/gain_at.ctl
.end

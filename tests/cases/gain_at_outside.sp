Gain asked for above the sweep
* ----------------------------------------------------------------------------
* gain_at_outside.sp  100 kHz asked of a sweep from 200 kHz
* ----------------------------------------------------------------------------
* expect error
* expect text outside the sweep

vin   in   0    dc 0 ac 1
r1    in   out  1k
r2    out  0    1k

.control
ac dec 50 200k 1meg
let gain_sig = v(out)
let gain_f   = 100k
.endc
.include ../../benches/measure/gain_at.ctl
.end

Gain of a node that never moves
* ----------------------------------------------------------------------------
* gain_at_still.sp  out is held by a source, so it has no gain in dB
* ----------------------------------------------------------------------------
* expect error
* expect text zero magnitude

vin   in   0    dc 0 ac 1
rin   in   0    1k
vout  out  0    0.75

.control
ac dec 50 10k 1meg
let gain_sig = v(out)
let gain_f   = 100k
.endc
.include ../../benches/measure/gain_at.ctl
.end

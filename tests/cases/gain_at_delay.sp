Gain of a delayed divider
* ----------------------------------------------------------------------------
* gain_at_delay.sp  A matched 1 us line behind a 2:1 divider
* ----------------------------------------------------------------------------
* The line turns the phase many times over the sweep and leaves the
* magnitude at one half, so excess phase must not move the reading.
* expect gain_at_db  -6.0206  1e-3

vin   in   0    dc 0 ac 1
rs    in   a    50
t1    a    0    out  0  z0=50  td=1u
rl    out  0    50

.control
ac dec 50 10k 1meg
let gain_sig = v(out)
let gain_f   = 100k
.endc
.include ../../benches/measure/gain_at.ctl
.end

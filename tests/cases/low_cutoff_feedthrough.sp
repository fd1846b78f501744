Cutoff of a low-pass with a feedthrough floor
* ----------------------------------------------------------------------------
* low_cutoff_feedthrough.sp  3 kHz low-pass whose stopband stops at -40 dB
* ----------------------------------------------------------------------------
* A buffered RC at 3 kHz is summed with 1 % of the input, so the stopband
* flattens at -40 dB. The cutoff moves by under 0.1 %.
* expect low_cutoff_khz  3  0.005

.param twopi = 6.283185307179586
vin   in   0    dc 0 ac 1
r1    in   a    1k
c1    a    0    {1/(twopi*3k*1k)}
eout  out  0    value = {v(a) + 0.01*v(in)}
rout  out  0    1k

.control
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

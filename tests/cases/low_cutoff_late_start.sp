Cutoff asked of a sweep that starts on the roll-off
* ----------------------------------------------------------------------------
* low_cutoff_late_start.sp  3 kHz low-pass swept from 100 kHz
* ----------------------------------------------------------------------------
* The first point already lies 30 dB down, so a fall of 3 dB from it would
* read about 141 kHz. The include must refuse the sweep.
* expect error
* expect text outside the passband

.param twopi = 6.283185307179586
vin   in   0    dc 0 ac 1
r1    in   out  1k
c1    out  0    {1/(twopi*3k*1k)}

.control
ac dec 50 100k 100meg
let cutoff_sig = v(out)
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

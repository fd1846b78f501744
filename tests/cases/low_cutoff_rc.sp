Cutoff of an RC low-pass far below 100 kHz
* ----------------------------------------------------------------------------
* low_cutoff_rc.sp  First-order low-pass with its corner at 3 kHz
* ----------------------------------------------------------------------------
* expect low_cutoff_khz  3  0.003

.param twopi = 6.283185307179586
vin   in   0    dc 0 ac 1
r1    in   out  1k
c1    out  0    {1/(twopi*3k*1k)}

.control
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

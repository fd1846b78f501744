Cutoff of a flat response
* ----------------------------------------------------------------------------
* low_cutoff_flat.sp  A divider never falls 3 dB, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text never falls

vin   in   0    dc 0 ac 1
r1    in   out  1k
r2    out  0    1k

.control
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

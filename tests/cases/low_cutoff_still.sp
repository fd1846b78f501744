Cutoff of a node that never moves
* ----------------------------------------------------------------------------
* low_cutoff_still.sp  out is held by a source, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text zero magnitude

vin   in   0    dc 0 ac 1
rin   in   0    1k
vout  out  0    0.75

.control
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

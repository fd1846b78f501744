Cutoff with no signal vector
* ----------------------------------------------------------------------------
* low_cutoff_missing.sp  cutoff_sig never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector cutoff_sig

.param twopi = 6.283185307179586
vin   in   0    dc 0 ac 1
r1    in   out  1k
c1    out  0    {1/(twopi*3k*1k)}

.control
ac dec 50 100 100meg
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

Cutoff with one NaN point
* ----------------------------------------------------------------------------
* low_cutoff_garbled.sp  NaN planted in cutoff_sig, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text NaN

.param twopi = 6.283185307179586
vin   in   0    dc 0 ac 1
r1    in   out  1k
c1    out  0    {1/(twopi*3k*1k)}

.control
ac dec 50 100 100meg
let cutoff_sig = v(out)
let garble = 1e300*1e300
let cutoff_sig[100] = garble - garble
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

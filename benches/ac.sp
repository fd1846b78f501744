* Duntra trimmed AC response
* ----------------------------------------------------------------------------
* ac.sp  Trimmed AC response, cutoff, Q and stopband
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

.include measure/trim.ctl
.control
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.end

* Duntra distortion at the trimmed code
* ----------------------------------------------------------------------------
* thd.sp  THD of a 100 mVpp 200 kHz tone
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1 sin({vcm_level} 50m 200k)

.include filter_fixture.sp

.include measure/trim.ctl
.control
save v(out)
tran 5n 40u 0 5n

set thd_plot = $curplot
setplot const
let thd_f0     = 200e3
let thd_cycles = 4
setplot $thd_plot
let thd_sig = v(out)
.endc
.include measure/thd.ctl
.end

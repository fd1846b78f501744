* ----------------------------------------------------------------------------
* thd_tone.sp  THD of one tone at the trimmed code
* ----------------------------------------------------------------------------

* The including deck sets tone (Hz) and may set amplitude (V peak) and
* in_offset, the DC level of in against vcm.

.param amplitude = 50m
.param in_offset = 0

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level + in_offset} ac 1 sin({vcm_level + in_offset} {amplitude} {tone})

.include filter_fixture.sp
.csparam thd_tone = {tone}

.include measure/trim.ctl
.control
save v(out)

* 20 us of settling, then four whole periods
let thd_stop = 20e-6 + 4/thd_tone
tran 5n $&thd_stop 0 5n

set thd_plot = $curplot
setplot const
let thd_f0     = thd_tone
let thd_cycles = 4
setplot $thd_plot
let thd_sig = v(out)
.endc
.include measure/thd.ctl

* Duntra integrated output noise at the trimmed code
* ----------------------------------------------------------------------------
* noise.sp  Output noise from 10 kHz to 2 MHz
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

.include measure/trim.ctl
.control
noise v(out) vsig dec 50 10k 2meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end

* Duntra output offset against the nominal level
* ----------------------------------------------------------------------------
* offset.sp  Output offset of one mismatch sample
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level}

.include filter_fixture.sp

* The nominal level comes from the same deck with the kit's mismatch switch
* off, run after the sample so the sample keeps its own draw.

.control
save v(out)
tran 0.1u 30u
linearize v(out)
let window = time ge 25u
let vout = mean(v(out)*window)/mean(window)
set offset_plot = $curplot
setplot const
let vout_sample = {$offset_plot}.vout
setplot $offset_plot

alterparam MC_MM_SWITCH = 0
reset
tran 0.1u 30u
linearize v(out)
let window = time ge 25u
let vout_nominal = mean(v(out)*window)/mean(window)

let vos_mv = (vout_sample - vout_nominal)*1e3
echo "vos_mv = $&vos_mv"
.endc
.end

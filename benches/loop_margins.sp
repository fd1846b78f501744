Phase margins of the level-shifter loops by double injection
* ----------------------------------------------------------------------------
* loop_margins.sp  Follower loops of the ota opened at g1 and g4
* ----------------------------------------------------------------------------

* corner.sp and ota_probed.sp are written into the run folder by
* benches/loop_margins.tcl, which runs this deck there.
.include corner.sp
.include ota_probed.sp
.include ../spice/bias_gen.sp
.include ../spice/trim_dac.sp
.include ../spice/ota_wells.sp

.param code = 0
.param vcm  = 0.85
.param vz1  = 0
.param iz1  = 0
.param vz4  = 0
.param iz4  = 0

* Trim bits, LSB first
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* ----------------------------------------------------------------------------
* Bias, as in the stability bench
* ----------------------------------------------------------------------------

vsup   vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg

xbias  vdd 0 iref nref nbs                                    bias_gen
xdac   vdd 0 nref trim0 trim1 trim2 trim3 trim4
+      tail spare2 spare3 spare4                              trim_dac

vt0    trims0 0      {bit0*vdd}
vt1    trims1 0      {bit1*vdd}
vt2    trims2 0      {bit2*vdd}
vt3    trims3 0      {bit3*vdd}
vt4    trims4 0      {bit4*vdd}
rt0    trims0 trim0  1k
rt1    trims1 trim1  1k
rt2    trims2 trim2  1k
rt3    trims3 trim3  1k
rt4    trims4 trim4  1k

* The spare tails sink from the common-mode source, so the DAC carries all
* four currents as it does in the filter
rsp2   cm     spare2 1k
rsp3   cm     spare3 1k
rsp4   cm     spare4 1k

vcm    cm     0      {vcm}
rinp   cm     inp    1k
rinn   cm     inn    1k
vout   out    0      {vcm}

* ----------------------------------------------------------------------------
* Probed ota and the two breaks
* ----------------------------------------------------------------------------

* Each break has a series source from the follower side (g1, g4) to the
* pfet gates (g1_load, g4_load) and a current source into the gates.
xdut   vdd 0 inp inn out tail nbs d1 d4 g1 g1_load g4 g4_load ota_probed
xwells vdd 0 tail d1 d4                                      ota_wells

vbrk1  g1_load g1    dc 0 ac {vz1}
ibrk1  0       g1_load dc 0 ac {iz1}
vbrk4  g4_load g4    dc 0 ac {vz4}
ibrk4  0       g4_load dc 0 ac {iz4}

* ----------------------------------------------------------------------------
* Code 0, loop through g1
* ----------------------------------------------------------------------------

.control
alterparam code = 0
alterparam vz1 = 1
alterparam iz1 = 0
reset
save v(g1) v(g1_load)
ac dec 50 1k 1g
let tv = -v(g1)/v(g1_load)
set loop_vplot = $curplot

alterparam vz1 = 0
alterparam iz1 = 1
reset
save i(vbrk1)
ac dec 50 1k 1g
let loop_tv = {$loop_vplot}.tv
let loop_ti = i(vbrk1)/(1 - i(vbrk1))
alterparam iz1 = 0
echo "loop_margins: code 0, loop through g1"
.endc
.include measure/margin.ctl
.control
echo "pm_g1_code0_deg = $&const.loop_pm"
.endc

* ----------------------------------------------------------------------------
* Code 0, loop through g4
* ----------------------------------------------------------------------------

.control
alterparam code = 0
alterparam vz4 = 1
alterparam iz4 = 0
reset
save v(g4) v(g4_load)
ac dec 50 1k 1g
let tv = -v(g4)/v(g4_load)
set loop_vplot = $curplot

alterparam vz4 = 0
alterparam iz4 = 1
reset
save i(vbrk4)
ac dec 50 1k 1g
let loop_tv = {$loop_vplot}.tv
let loop_ti = i(vbrk4)/(1 - i(vbrk4))
alterparam iz4 = 0
echo "loop_margins: code 0, loop through g4"
.endc
.include measure/margin.ctl
.control
echo "pm_g4_code0_deg = $&const.loop_pm"
.endc

* ----------------------------------------------------------------------------
* Code 31, loop through g1
* ----------------------------------------------------------------------------

.control
alterparam code = 31
alterparam vz1 = 1
alterparam iz1 = 0
reset
save v(g1) v(g1_load)
ac dec 50 1k 1g
let tv = -v(g1)/v(g1_load)
set loop_vplot = $curplot

alterparam vz1 = 0
alterparam iz1 = 1
reset
save i(vbrk1)
ac dec 50 1k 1g
let loop_tv = {$loop_vplot}.tv
let loop_ti = i(vbrk1)/(1 - i(vbrk1))
alterparam iz1 = 0
echo "loop_margins: code 31, loop through g1"
.endc
.include measure/margin.ctl
.control
echo "pm_g1_code31_deg = $&const.loop_pm"
.endc

* ----------------------------------------------------------------------------
* Code 31, loop through g4
* ----------------------------------------------------------------------------

.control
alterparam code = 31
alterparam vz4 = 1
alterparam iz4 = 0
reset
save v(g4) v(g4_load)
ac dec 50 1k 1g
let tv = -v(g4)/v(g4_load)
set loop_vplot = $curplot

alterparam vz4 = 0
alterparam iz4 = 1
reset
save i(vbrk4)
ac dec 50 1k 1g
let loop_tv = {$loop_vplot}.tv
let loop_ti = i(vbrk4)/(1 - i(vbrk4))
alterparam iz4 = 0
echo "loop_margins: code 31, loop through g4"
.endc
.include measure/margin.ctl
.control
echo "pm_g4_code31_deg = $&const.loop_pm"
.endc

.end

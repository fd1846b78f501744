Mirror copy of the drawn ota fingers with their stress distances
* ----------------------------------------------------------------------------
* mirror_stress.sp  Copy and pair balance with drawn sa and sb, codes 0 and 31
* ----------------------------------------------------------------------------

.include ../spice/bias_gen.sp
.include ../spice/trim_dac.sp
.include ../spice/ota_wells.sp
.include ota_fingers.sp

.param code = 0
.param vcm  = 0.85
.param vid  = 0

* Trim bits, LSB first
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* ----------------------------------------------------------------------------
* Bias from the filter's own blocks, as in the headroom bench
* ----------------------------------------------------------------------------

vsup   vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg

xbias  vdd 0 iref nref nbs                                    bias_gen
xdac   vdd 0 nref trim0 trim1 trim2 trim3 trim4
+      tail spare2 vdd vdd                                    trim_dac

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
rsp2   vdd    spare2 1k

* ----------------------------------------------------------------------------
* Inputs at vcm and the output held there
* ----------------------------------------------------------------------------

vinp   inp    0      {vcm + vid/2}
vinn   inn    0      {vcm - vid/2}
vout   out    0      {vcm}

xdut   vdd 0 inp inn out tail nbs d1 d4                       ota_fingers
xwells vdd 0 tail d1 d4                                      ota_wells

* ----------------------------------------------------------------------------
* Copy at codes 0 and 31
* ----------------------------------------------------------------------------
* The load copies XM4's current into XM5, as the headroom bench reads it.
* The mirror XM1 to XM2 and the pair are printed beside it. The pair's
* offset is the input that balances it, from the slope of a 1 mV step of vid.

.control
setplot const
let copy_error_worst = 0
.endc

.control
alterparam code = 0
alterparam vid = 0
reset
op
let copy_input  = i(v.xdut.vxm4)
let copy_output = i(v.xdut.vxm5)
let mirror_pct  = (abs(i(v.xdut.vxm2))/abs(i(v.xdut.vxm1)) - 1)*100
let pair_diff   = abs(i(v.xdut.vxm10)) - abs(i(v.xdut.vxm9))
let pair_pct    = pair_diff/abs(i(v.xdut.vxm9))*100
echo "code 0"
echo "mirror_copy_error_pct_code0: $&mirror_pct"
echo "pair_imbalance_pct_code0: $&pair_pct"
set balanced = $curplot
.endc
.include measure/copy_error.ctl

.control
alterparam vid = 1m
reset
op
let slope = (abs(i(v.xdut.vxm10)) - abs(i(v.xdut.vxm9)) - {$balanced}.pair_diff)/1m
let pair_offset_mv = -{$balanced}.pair_diff/slope*1e3
echo "pair_offset_mv_code0: $&pair_offset_mv"
.endc

.control
alterparam code = 31
alterparam vid = 0
reset
op
let copy_input  = i(v.xdut.vxm4)
let copy_output = i(v.xdut.vxm5)
let mirror_pct  = (abs(i(v.xdut.vxm2))/abs(i(v.xdut.vxm1)) - 1)*100
let pair_diff   = abs(i(v.xdut.vxm10)) - abs(i(v.xdut.vxm9))
let pair_pct    = pair_diff/abs(i(v.xdut.vxm9))*100
echo "code 31"
echo "mirror_copy_error_pct_code31: $&mirror_pct"
echo "pair_imbalance_pct_code31: $&pair_pct"
set balanced = $curplot
.endc
.include measure/copy_error.ctl

.control
alterparam vid = 1m
reset
op
let slope = (abs(i(v.xdut.vxm10)) - abs(i(v.xdut.vxm9)) - {$balanced}.pair_diff)/1m
let pair_offset_mv = -{$balanced}.pair_diff/slope*1e3
echo "pair_offset_mv_code31: $&pair_offset_mv"
.endc

.control
echo "copy_error_pct = $&const.copy_error_worst"
.endc

.end

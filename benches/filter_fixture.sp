* ----------------------------------------------------------------------------
* filter_fixture.sp  Common fixture of the filter benches
* ----------------------------------------------------------------------------

* The including deck supplies vdd (source Vdd), iref (source Iref) and the
* signal source Vsig at node sig.

.param code      = 10
.param vcm_level = 0.85

* Trim bits, LSB first
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

.include ../spice/duntra.sp

xdut  vdd 0 in vcm out iref trim0 trim1 trim2 trim3 trim4  duntra

* ----------------------------------------------------------------------------
* Sources through their own impedance
* ----------------------------------------------------------------------------

rsig   sig    in     1k
vvcm   vcms   0      {vcm_level}
rvcm   vcms   vcm    1k

* Trim levels follow the supply, so they ramp with it at power-up
bt0    trims0 0      v = {bit0}*v(vdd)
bt1    trims1 0      v = {bit1}*v(vdd)
bt2    trims2 0      v = {bit2}*v(vdd)
bt3    trims3 0      v = {bit3}*v(vdd)
bt4    trims4 0      v = {bit4}*v(vdd)
rt0    trims0 trim0  1k
rt1    trims1 trim1  1k
rt2    trims2 trim2  1k
rt3    trims3 trim3  1k
rt4    trims4 trim4  1k

* ----------------------------------------------------------------------------
* Next stage's sampling capacitor, 2 pF
* ----------------------------------------------------------------------------

xcl1   out    0      sky130_fd_pr__cap_mim_m3_1  w=25  l=20
xcl2   out    0      sky130_fd_pr__cap_mim_m3_1  w=25  l=20

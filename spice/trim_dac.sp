* ----------------------------------------------------------------------------
* trim_dac.sp  Tail DAC, written by trim_dac.tcl
* ----------------------------------------------------------------------------
* This netlist is generated. Change spice/trim_dac.tcl and rerun it instead.

.subckt trim_dac vdd vss nref trim0 trim1 trim2 trim3 trim4 tail1 tail2 tail3 tail4

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* A pin at mid-supply must not leave the switches of its bit half on, or
* the pass gate and the clamp shunt nref to vss. Each pin therefore feeds
* a Schmitt trigger, whose feedback leaves no stable level between the
* rails (two plain inverters would rest at their trip point), and two
* inverters then drive the set and clear lines at full rail.
* PULL reads an open pin as 0. At 0.42/16 it sinks 1.6 to 2.7 uA from the
* pin's driver with the pin high, and nothing from vdd. L = 20 um is not
* used because its model bin at W = 0.42 um gives NaN at ss and 0 C.
* HOLDP and HOLDN at the size of the stacks put the thresholds near 0.38
* and 0.68 of vdd, so vdd/2 lies inside the hysteresis at every corner.
* SET and CLEAR are minimum inverters, since each drives three switch
* gates only.

XTRIM0_PULL        trim0       vdd         vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=16    nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM0_SCHMITTP1   trim0_up    trim0       vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM0_SCHMITTP2   trim0_b     trim0       trim0_up   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM0_SCHMITTN2   trim0_b     trim0       trim0_down vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM0_SCHMITTN1   trim0_down  trim0       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM0_HOLDP       trim0_up    trim0_b     vss        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM0_HOLDN       trim0_down  trim0_b     vdd        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM0_SETP        trim0_set   trim0_b     vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM0_SETN        trim0_set   trim0_b     vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM0_CLEARP      trim0_clear trim0_set   vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM0_CLEARN      trim0_clear trim0_set   vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XTRIM1_PULL        trim1       vdd         vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=16    nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM1_SCHMITTP1   trim1_up    trim1       vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM1_SCHMITTP2   trim1_b     trim1       trim1_up   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM1_SCHMITTN2   trim1_b     trim1       trim1_down vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM1_SCHMITTN1   trim1_down  trim1       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM1_HOLDP       trim1_up    trim1_b     vss        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM1_HOLDN       trim1_down  trim1_b     vdd        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM1_SETP        trim1_set   trim1_b     vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM1_SETN        trim1_set   trim1_b     vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM1_CLEARP      trim1_clear trim1_set   vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM1_CLEARN      trim1_clear trim1_set   vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XTRIM2_PULL        trim2       vdd         vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=16    nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM2_SCHMITTP1   trim2_up    trim2       vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM2_SCHMITTP2   trim2_b     trim2       trim2_up   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM2_SCHMITTN2   trim2_b     trim2       trim2_down vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM2_SCHMITTN1   trim2_down  trim2       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM2_HOLDP       trim2_up    trim2_b     vss        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM2_HOLDN       trim2_down  trim2_b     vdd        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM2_SETP        trim2_set   trim2_b     vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM2_SETN        trim2_set   trim2_b     vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM2_CLEARP      trim2_clear trim2_set   vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM2_CLEARN      trim2_clear trim2_set   vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XTRIM3_PULL        trim3       vdd         vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=16    nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM3_SCHMITTP1   trim3_up    trim3       vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM3_SCHMITTP2   trim3_b     trim3       trim3_up   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM3_SCHMITTN2   trim3_b     trim3       trim3_down vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM3_SCHMITTN1   trim3_down  trim3       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM3_HOLDP       trim3_up    trim3_b     vss        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM3_HOLDN       trim3_down  trim3_b     vdd        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM3_SETP        trim3_set   trim3_b     vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM3_SETN        trim3_set   trim3_b     vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM3_CLEARP      trim3_clear trim3_set   vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM3_CLEARN      trim3_clear trim3_set   vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XTRIM4_PULL        trim4       vdd         vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=16    nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM4_SCHMITTP1   trim4_up    trim4       vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM4_SCHMITTP2   trim4_b     trim4       trim4_up   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM4_SCHMITTN2   trim4_b     trim4       trim4_down vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM4_SCHMITTN1   trim4_down  trim4       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM4_HOLDP       trim4_up    trim4_b     vss        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM4_HOLDN       trim4_down  trim4_b     vdd        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM4_SETP        trim4_set   trim4_b     vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM4_SETN        trim4_set   trim4_b     vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTRIM4_CLEARP      trim4_clear trim4_set   vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XTRIM4_CLEARN      trim4_clear trim4_set   vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------
* Each bit drives one segment gate line shared by the four arrays, tied
* to nref when the bit is set and to vss when it is clear.

XPASS0N            gate0       trim0_set   nref       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS0P            gate0       trim0_clear nref       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP0            gate0       trim0_clear vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XPASS1N            gate1       trim1_set   nref       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS1P            gate1       trim1_clear nref       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP1            gate1       trim1_clear vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XPASS2N            gate2       trim2_set   nref       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS2P            gate2       trim2_clear nref       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP2            gate2       trim2_clear vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XPASS3N            gate3       trim3_set   nref       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS3P            gate3       trim3_clear nref       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP3            gate3       trim3_clear vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XPASS4N            gate4       trim4_set   nref       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS4P            gate4       trim4_clear nref       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP4            gate4       trim4_clear vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Tail array 1
* ----------------------------------------------------------------------------

XTAIL1_FIXED1      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED2      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED3      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED4      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED5      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED6      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED7      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED8      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED9      tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_FIXED10     tail1   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL1_BIT0_1      tail1   gate0   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL1_BIT1_1      tail1   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT1_2      tail1   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL1_BIT2_1      tail1   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT2_2      tail1   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT2_3      tail1   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT2_4      tail1   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL1_BIT3_1      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT3_2      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT3_3      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT3_4      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT3_5      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT3_6      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT3_7      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT3_8      tail1   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL1_BIT4_1      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_2      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_3      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_4      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_5      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_6      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_7      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_8      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_9      tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_10     tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_11     tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_12     tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_13     tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_14     tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_15     tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL1_BIT4_16     tail1   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Tail array 2
* ----------------------------------------------------------------------------

XTAIL2_FIXED1      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED2      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED3      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED4      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED5      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED6      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED7      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED8      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED9      tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_FIXED10     tail2   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL2_BIT0_1      tail2   gate0   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL2_BIT1_1      tail2   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT1_2      tail2   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL2_BIT2_1      tail2   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT2_2      tail2   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT2_3      tail2   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT2_4      tail2   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL2_BIT3_1      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT3_2      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT3_3      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT3_4      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT3_5      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT3_6      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT3_7      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT3_8      tail2   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL2_BIT4_1      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_2      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_3      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_4      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_5      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_6      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_7      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_8      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_9      tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_10     tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_11     tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_12     tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_13     tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_14     tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_15     tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2_BIT4_16     tail2   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Tail array 3
* ----------------------------------------------------------------------------

XTAIL3_FIXED1      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED2      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED3      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED4      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED5      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED6      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED7      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED8      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED9      tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_FIXED10     tail3   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL3_BIT0_1      tail3   gate0   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL3_BIT1_1      tail3   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT1_2      tail3   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL3_BIT2_1      tail3   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT2_2      tail3   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT2_3      tail3   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT2_4      tail3   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL3_BIT3_1      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT3_2      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT3_3      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT3_4      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT3_5      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT3_6      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT3_7      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT3_8      tail3   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL3_BIT4_1      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_2      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_3      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_4      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_5      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_6      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_7      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_8      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_9      tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_10     tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_11     tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_12     tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_13     tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_14     tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_15     tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3_BIT4_16     tail3   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Tail array 4
* ----------------------------------------------------------------------------

XTAIL4_FIXED1      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED2      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED3      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED4      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED5      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED6      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED7      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED8      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED9      tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_FIXED10     tail4   nref    vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL4_BIT0_1      tail4   gate0   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL4_BIT1_1      tail4   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT1_2      tail4   gate1   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL4_BIT2_1      tail4   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT2_2      tail4   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT2_3      tail4   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT2_4      tail4   gate2   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL4_BIT3_1      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT3_2      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT3_3      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT3_4      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT3_5      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT3_6      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT3_7      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT3_8      tail4   gate3   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

XTAIL4_BIT4_1      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_2      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_3      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_4      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_5      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_6      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_7      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_8      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_9      tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_10     tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_11     tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_12     tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_13     tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_14     tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_15     tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL4_BIT4_16     tail4   gate4   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends trim_dac

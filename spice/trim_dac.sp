* ----------------------------------------------------------------------------
* trim_dac.sp  Tail DAC, written by trim_dac.tcl
* ----------------------------------------------------------------------------
* This netlist is generated. Change spice/trim_dac.tcl and rerun it instead.

.subckt trim_dac vdd vss nref trim0 trim1 trim2 trim3 trim4 tail1 tail2 tail3 tail4

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------
* Each bit drives one segment gate line shared by the four arrays, tied
* to nref when the bit is set and to vss when it is clear.

XINVERT0P          trim0_b trim0   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XINVERT0N          trim0_b trim0   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XPASS0N            gate0   trim0   nref  vss   sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS0P            gate0   trim0_b nref  vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP0            gate0   trim0_b vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XINVERT1P          trim1_b trim1   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XINVERT1N          trim1_b trim1   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XPASS1N            gate1   trim1   nref  vss   sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS1P            gate1   trim1_b nref  vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP1            gate1   trim1_b vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XINVERT2P          trim2_b trim2   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XINVERT2N          trim2_b trim2   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XPASS2N            gate2   trim2   nref  vss   sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS2P            gate2   trim2_b nref  vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP2            gate2   trim2_b vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XINVERT3P          trim3_b trim3   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XINVERT3N          trim3_b trim3   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XPASS3N            gate3   trim3   nref  vss   sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS3P            gate3   trim3_b nref  vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP3            gate3   trim3_b vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

XINVERT4P          trim4_b trim4   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XINVERT4N          trim4_b trim4   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XPASS4N            gate4   trim4   nref  vss   sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XPASS4P            gate4   trim4_b nref  vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XCLAMP4            gate4   trim4_b vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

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

* ----------------------------------------------------------------------------
* duntra.sp  Duntra 2 MHz gm-C low-pass filter, top level
* ----------------------------------------------------------------------------

.include ota_wells.sp

.subckt duntra vdd vss in vcm out iref trim0 trim1 trim2 trim3 trim4

* ----------------------------------------------------------------------------
* Bias and trim
* ----------------------------------------------------------------------------

xbias  vdd vss iref nref nbs                                   bias_gen
xdac   vdd vss nref trim0 trim1 trim2 trim3 trim4
+      tail1 tail2 tail3 tail4                                 trim_dac

* ----------------------------------------------------------------------------
* Two-integrator loop
* ----------------------------------------------------------------------------

* gm1 and gm2 integrate onto int, gm3 and gm4 onto lp
xgm1   vdd vss in   vcm  int  tail1 nbs gm1_d1 gm1_d4          ota
xgm2   vdd vss vcm  lp   int  tail2 nbs gm2_d1 gm2_d4          ota
xgm3   vdd vss int  vcm  lp   tail3 nbs gm3_d1 gm3_d4          ota
xgm4   vdd vss vcm  lp   lp   tail4 nbs gm4_d1 gm4_d4          ota

* Well junctions of each transconductor, which its extraction leaves out
xwell1 vdd vss tail1 gm1_d1 gm1_d4                             ota_wells
xwell2 vdd vss tail2 gm2_d1 gm2_d4                             ota_wells
xwell3 vdd vss tail3 gm3_d1 gm3_d4                             ota_wells
xwell4 vdd vss tail4 gm4_d1 gm4_d4                             ota_wells

* C1/C2 = 28/9 from one 63 um^2 unit (0.13 pF), set from the magnitude Q
* at tt with the transconductors extracted. The ratio is above the ideal 2
* because their excess phase and gate capacitance raise Q.
xc1_1   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_2   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_3   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_4   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_5   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_6   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_7   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_8   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_9   int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_10  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_11  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_12  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_13  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_14  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_15  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_16  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_17  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_18  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_19  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_20  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_21  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_22  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_23  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_24  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_25  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_26  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_27  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc1_28  int  vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_1   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_2   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_3   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_4   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_5   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_6   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_7   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_8   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95
xc2_9   lp   vss  sky130_fd_pr__cap_mim_m3_1  w=7.95  l=7.95

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

xbuf   vdd vss lp out nref                                     out_buffer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* Estimates, not extraction: about 0.2 fF/um of metal 1 to 3 over the
* routes expected in the floorplan.
cw_int    int    vss  30f
cw_lp     lp     vss  40f
cw_in     in     vss  15f
cw_vcm    vcm    vss  40f
cw_out    out    vss  20f
cw_nref   nref   vss  40f
cw_nbs    nbs    vss  40f
cw_tail1  tail1  vss  10f
cw_tail2  tail2  vss  10f
cw_tail3  tail3  vss  10f
cw_tail4  tail4  vss  10f

.ends duntra

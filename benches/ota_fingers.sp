* ----------------------------------------------------------------------------
* ota_fingers.sp  Drawn ota fingers, written by ota_fingers.tcl
* ----------------------------------------------------------------------------
* This netlist is generated from spice/ota.sp and layout/finger_plan.tcl.
* Rerun the generator instead of editing it. Every drawn finger is one
* instance with its distances to the diffusion edges (sa, sb) and its
* share of each stripe. Dummies have their stripes on the net of the
* stripe they share with the row and their gates on the well.

.subckt ota_fingers vdd vss inp inn out tail nbs d1 d4

* XM9 and XM10, 6 fingers
XDPAIR_0     tail       tail  tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=8    nf=1 ad=1.015   as=0.5075  pd=7.58    ps=3.79    sa=0.29    sb=41.74
XM9_1        xm9_drain  inp   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=8    nf=1 ad=0.5075  as=0.5075  pd=3.79    ps=3.79    sa=8.58    sb=33.45
XM9_2        xm9_drain  inp   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=8    nf=1 ad=0.5075  as=0.5075  pd=3.79    ps=3.79    sa=16.87   sb=25.16
XM10_3       xm10_drain inn   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=8    nf=1 ad=0.5075  as=0.5075  pd=3.79    ps=3.79    sa=25.16   sb=16.87
XM10_4       xm10_drain inn   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=8    nf=1 ad=0.5075  as=0.5075  pd=3.79    ps=3.79    sa=33.45   sb=8.58
XDPAIR_5     tail       tail  tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=8    nf=1 ad=0.5075  as=1.015   pd=3.79    ps=7.58    sa=41.74   sb=0.29

* XM1 and XM2, 12 fingers
XDMIRROR_0   vdd        d1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=2.32    as=1.16    pd=16.58   ps=8.29    sa=0.29    sb=14.48
XDMIRROR_1   vdd        d1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=1.58    sb=13.19
XM1_2        xm1_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=2.87    sb=11.9
XM1_3        xm1_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=4.16    sb=10.61
XM2_4        xm2_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=5.45    sb=9.32
XM2_5        xm2_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=6.74    sb=8.03
XM1_6        xm1_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=8.03    sb=6.74
XM1_7        xm1_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=9.32    sb=5.45
XM2_8        xm2_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=10.61   sb=4.16
XM2_9        xm2_drain  g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=11.9    sb=2.87
XDMIRROR_10  vdd        d1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=1.16    pd=8.29    ps=8.29    sa=13.19   sb=1.58
XDMIRROR_11  vdd        d1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8     l=1    nf=1 ad=1.16    as=2.32    pd=8.29    ps=16.58   sa=14.48   sb=0.29

* XM4, 2 fingers
XM4_0        xm4_drain  g4    d1    d4    sky130_fd_pr__pfet_01v8      w=4     l=0.18 nf=1 ad=1.18    as=0.6     pd=8.59    ps=4.3     sa=0.295   sb=0.775
XM4_1        xm4_drain  g4    d1    d4    sky130_fd_pr__pfet_01v8      w=4     l=0.18 nf=1 ad=1.18    as=0.6     pd=8.59    ps=4.3     sa=0.775   sb=0.295

* XM5, 2 fingers
XM5_0        xm5_drain  g4    d2    d4    sky130_fd_pr__pfet_01v8      w=4     l=0.18 nf=1 ad=1.18    as=0.6     pd=8.59    ps=4.3     sa=0.295   sb=0.775
XM5_1        xm5_drain  g4    d2    d4    sky130_fd_pr__pfet_01v8      w=4     l=0.18 nf=1 ad=1.18    as=0.6     pd=8.59    ps=4.3     sa=0.775   sb=0.295

* XM3, 1 fingers
XM3_0        vdd        d1    g1    vss   sky130_fd_pr__nfet_01v8      w=3     l=8    nf=1 ad=0.87    as=0.87    pd=6.58    ps=6.58    sa=0.29    sb=0.29

* XM6, 10 fingers
XM6_0        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=3.1     as=1.65    pd=20.62   ps=10.33   sa=0.31    sb=4.63
XM6_1        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=0.79    sb=4.15
XM6_2        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=1.27    sb=3.67
XM6_3        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=1.75    sb=3.19
XM6_4        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=2.23    sb=2.71
XM6_5        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=2.71    sb=2.23
XM6_6        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=3.19    sb=1.75
XM6_7        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=3.67    sb=1.27
XM6_8        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=1.65    as=1.65    pd=10.33   ps=10.33   sa=4.15    sb=0.79
XM6_9        vdd        d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1 ad=3.1     as=1.65    pd=20.62   ps=10.33   sa=4.63    sb=0.31

* XM7, 1 fingers
XM7_0        g1         nbs   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=8    nf=1 ad=0.145   as=0.145   pd=1.58    ps=1.58    sa=0.29    sb=0.29

* XM8, 1 fingers
XM8_0        g4         nbs   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=20   nf=1 ad=0.145   as=0.145   pd=1.58    ps=1.58    sa=0.29    sb=0.29

* Drain current sense
Vxm1         d1         xm1_drain 0
Vxm2         d2         xm2_drain 0
Vxm4         d4         xm4_drain 0
Vxm5         out        xm5_drain 0
Vxm9         d4         xm9_drain 0
Vxm10        out        xm10_drain 0

* Bypass capacitors
XC1  d1   g1   sky130_fd_pr__cap_mim_m3_1 w=19   l=19
XC2  d4   g4   sky130_fd_pr__cap_mim_m3_1 w=7.9  l=7.9

.ends ota_fingers

* ----------------------------------------------------------------------------
* ota.sp  Transconductor with level-shifted cascode load
* ----------------------------------------------------------------------------

.subckt ota vdd vss inp inn out tail nbs

* Input pair
* Body on the common source, since the pair sits in deep n-well.
XM9  d4   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5  l=2    nf=1 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ gm 37 uS at 5.1 uA, 0.1 V overdrive
XM10 out  inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5  l=2    nf=1 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ matches XM9

* Mirror
XM1  d1   g1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.25 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ |Vth| near 0.9 V, moderate inversion
XM2  d2   g1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=4    l=0.25 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matches XM1
XM4  d4   g4   d1   d1   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ weak inversion for low Vsg, 0.18 for copy at 1.6 V
XM5  out  g4   d2   d2   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matches XM4

* Level shifters
* Follower bulks stay on vss, because their body effect sets the shift.
XM3  vdd  d1   g1   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long and narrow, Vgs3 sets Vsd1
XM6  vdd  d4   g4   vss  sky130_fd_pr__nfet_01v8    w=20   l=0.15 nf=1 ad=5.8    as=5.8    pd=40.58 ps=40.58  $ wide and short, Vgs6 about 0.2 V under Vgs3
XM7  g1   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ copy of the nbs diode, 30 nA
XM8  g4   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ copy of the nbs diode, 30 nA

* Bypass capacitors
* Kept near five times the mirror gate capacitance, since each one charges
* through its 30 nA sink at power-up.
XC1  d1   g1   sky130_fd_pr__cap_mim_m3_1 w=5   l=5     $ 50 fF against 9.7 fF of XM1 and XM2
XC2  d4   g4   sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8   $ 67 fF against 13.5 fF of XM4 and XM5

.ends ota

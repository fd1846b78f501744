* ----------------------------------------------------------------------------
* ota.sp  Transconductor with level-shifted cascode load
* ----------------------------------------------------------------------------

.subckt ota vdd vss inp inn out tail nbs

* Input pair
* Body on the common source, since the pair sits in deep n-well.
XM9  d4   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5  l=2    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   $ gm 38 uS at 5.1 uA, a larger pair feeds through below 1 GHz
XM10 out  inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5  l=2    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   $ matches XM9

* Mirror
XM1  d1   g1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=32   l=1    nf=1 ad=9.28   as=9.28   pd=64.58  ps=64.58  $ 32 um^2 holds the copy to 2.2 % sigma, weak inversion
XM2  d2   g1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=32   l=1    nf=1 ad=9.28   as=9.28   pd=64.58  ps=64.58  $ matches XM1
XM4  d4   g4   d1   d1   sky130_fd_pr__pfet_01v8    w=16   l=0.18 nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ weak inversion for a low Vsg4, 0.18 for the copy at 1.6 V
XM5  out  g4   d2   d2   sky130_fd_pr__pfet_01v8    w=16   l=0.18 nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matches XM4

* Level shifters
* Follower bulks stay on vss, because their body effect sets the shift.
XM3  vdd  d1   g1   vss  sky130_fd_pr__nfet_01v8    w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ Vgs3 near 0.72 V sets Vsd1 near 0.24 V
XM6  vdd  d4   g4   vss  sky130_fd_pr__nfet_01v8    w=40   l=0.15 nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ Vgs6 0.2 V under Vgs3, wider costs mirror bandwidth
XM7  g1   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same device as the nbs diode, 30 nA
XM8  g4   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same device as the nbs diode, 30 nA

* Bypass capacitors
* Kept near five times the mirror gate capacitance and no larger, since each
* one charges through its 30 nA sink at power-up.
XC1  d1   g1   sky130_fd_pr__cap_mim_m3_1 w=19   l=19     $ 0.72 pF against 145 fF of XM1 and XM2
XC2  d4   g4   sky130_fd_pr__cap_mim_m3_1 w=7.9  l=7.9    $ 125 fF against 25 fF of XM4 and XM5

.ends ota

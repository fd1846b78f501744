* ----------------------------------------------------------------------------
* ota.sp  Transconductor with level-shifted cascode load
* ----------------------------------------------------------------------------

* d1 and d4 are ports so that the level above can hang the well junctions of
* ota_wells on them. Junction areas are those of the drawn fingers. The
* pair's dummies, which LVS drops, count to the device beside them.

.subckt ota vdd vss inp inn out tail nbs d1 d4

* Input pair
* Body on the common source, since the pair sits in deep n-well. The
* A A B B order leaves each drain one inner stripe.
XM9  d4   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=7    l=8    nf=2  ad=1.015  as=2.5375 pd=7.58    ps=18.95
XM10 out  inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=7    l=8    nf=2  ad=1.015  as=2.5375 pd=7.58    ps=18.95

* Mirror
* Each diode pair sits in one n-well on its own diode node (d1, d4), which
* forward-biases the sources by Vsd and lowers |Vth| where Vsd is largest.
* With four fingers each, the mirror row that treats XM1 and XM2 alike ends
* on vdd, so its dummies XD1 (two at each end) have their stripes on vdd.
* Their gates sit on the well, which keeps them off and keeps their gate
* oxide off d1. The cascode rows end on their drains.
XM1  d1   g1   vdd  d1   sky130_fd_pr__pfet_01v8    w=32   l=1    nf=4  ad=4.64   as=4.64   pd=33.16   ps=33.16
XM2  d2   g1   vdd  d1   sky130_fd_pr__pfet_01v8    w=32   l=1    nf=4  ad=4.64   as=4.64   pd=33.16   ps=33.16
XD1  vdd  d1   vdd  d1   sky130_fd_pr__pfet_01v8    w=32   l=1    nf=4  ad=5.8    as=5.8    pd=41.45   ps=41.45
XM4  d4   g4   d1   d4   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=2  ad=2.36   as=1.2    pd=17.18   ps=8.6
XM5  out  g4   d2   d4   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=2  ad=2.36   as=1.2    pd=17.18   ps=8.6

* Level shifters
* Follower bulks stay on vss, because their body effect sets the shift.
* XM3 at 3/8 lowers Vsd1 by about 9 mV against 4.2/8, which moves margin from
* M1 at fs_hot to M5 at sf_cold and the top of the vcm window. XM8 at 0.5/20
* runs M6 at about 12 nA, so Vgs6 falls and M4 keeps 20 mV at fs_hot, 70 C.
XM3  vdd  d1   g1   vss  sky130_fd_pr__nfet_01v8    w=3    l=8    nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XM6  vdd  d4   g4   vss  sky130_fd_pr__nfet_01v8    w=100  l=0.15 nf=10 ad=19.4   as=16.5   pd=123.88  ps=103.3
XM7  g1   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58
XM8  g4   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=20   nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58

* Bypass capacitors
* Kept near five times the mirror gate capacitance and no larger, since each
* one charges through its sink at power-up.
XC1  d1   g1   sky130_fd_pr__cap_mim_m3_1 w=19   l=19
XC2  d4   g4   sky130_fd_pr__cap_mim_m3_1 w=7.9  l=7.9

.ends ota

* ----------------------------------------------------------------------------
* ota_replica.sp  Replica ota transistors, written by ota_replica.tcl
* ----------------------------------------------------------------------------
* This netlist is generated from spice/ota.sp. Rerun the generator instead
* of editing it.

.subckt ota_replica vdd vss inp inn out tail nbs d1 d4 d2 g1 g4

XM9   d4    inp   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=7    l=8    nf=2  ad=1.015  as=2.5375 pd=7.58    ps=18.95
XM10  out   inn   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=7    l=8    nf=2  ad=1.015  as=2.5375 pd=7.58    ps=18.95
XM1   d1    g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=32   l=1    nf=4  ad=4.64   as=4.64   pd=33.16   ps=33.16
XM2   d2    g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=32   l=1    nf=4  ad=4.64   as=4.64   pd=33.16   ps=33.16
XM4   d4    g4    d1    d4    sky130_fd_pr__pfet_01v8      w=8    l=0.18 nf=2  ad=2.36   as=1.2    pd=17.18   ps=8.6
XM5   out   g4    d2    d4    sky130_fd_pr__pfet_01v8      w=8    l=0.18 nf=2  ad=2.36   as=1.2    pd=17.18   ps=8.6
XM3   vdd   d1    g1    vss   sky130_fd_pr__nfet_01v8      w=3    l=8    nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XM6   vdd   d4    g4    vss   sky130_fd_pr__nfet_01v8      w=100  l=0.15 nf=10 ad=19.4   as=16.5   pd=123.88  ps=103.3
XM7   g1    nbs   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=8    nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58
XM8   g4    nbs   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=20   nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58

.ends ota_replica

* The kit scales its corner threshold shift with the instance's whole W, so
* a device written with nf > 1 and one of its extracted fingers differ away
* from tt. This set holds one finger of each device, with W and the
* junctions divided by nf.

.subckt ota_replica_finger vdd vss inp inn out tail nbs d1 d4 d2 g1 g4

XM9   d4    inp   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5    l=8     nf=1  ad=0.5075  as=1.2688  pd=3.79     ps=9.475
XM10  out   inn   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=3.5    l=8     nf=1  ad=0.5075  as=1.2688  pd=3.79     ps=9.475
XM1   d1    g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8      l=1     nf=1  ad=1.16    as=1.16    pd=8.29     ps=8.29
XM2   d2    g1    vdd   d1    sky130_fd_pr__pfet_01v8      w=8      l=1     nf=1  ad=1.16    as=1.16    pd=8.29     ps=8.29
XM4   d4    g4    d1    d4    sky130_fd_pr__pfet_01v8      w=4      l=0.18  nf=1  ad=1.18    as=0.6     pd=8.59     ps=4.3
XM5   out   g4    d2    d4    sky130_fd_pr__pfet_01v8      w=4      l=0.18  nf=1  ad=1.18    as=0.6     pd=8.59     ps=4.3
XM3   vdd   d1    g1    vss   sky130_fd_pr__nfet_01v8      w=3      l=8     nf=1  ad=0.87    as=0.87    pd=6.58     ps=6.58
XM6   vdd   d4    g4    vss   sky130_fd_pr__nfet_01v8      w=10     l=0.15  nf=1  ad=1.94    as=1.65    pd=12.388   ps=10.33
XM7   g1    nbs   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5    l=8     nf=1  ad=0.145   as=0.145   pd=1.58     ps=1.58
XM8   g4    nbs   vss   vss   sky130_fd_pr__nfet_01v8      w=0.5    l=20    nf=1  ad=0.145   as=0.145   pd=1.58     ps=1.58

.ends ota_replica_finger

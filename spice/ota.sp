* ----------------------------------------------------------------------------
* ota.sp  Transconductor with level-shifted cascode load
* ----------------------------------------------------------------------------

.subckt ota vdd vss inp inn out tail nbs

* Input pair
* Body on the common source, since the pair sits in deep n-well. Drains take
* the inner diffusion.
XM9  d4   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=7    l=8    nf=2  ad=1.015  as=2.03   pd=7.58    ps=15.16
XM10 out  inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=7    l=8    nf=2  ad=1.015  as=2.03   pd=7.58    ps=15.16

* Mirror
* Each diode pair sits in one n-well on its own diode node (d1, d4), which
* forward-biases the sources by Vsd and lowers |Vth| where Vsd is largest.
* Sources take the inner diffusions to keep the forward junction small.
XM1  d1   g1   vdd  d1   sky130_fd_pr__pfet_01v8    w=32   l=1    nf=4  ad=6.96   as=4.64   pd=49.74   ps=33.16
XM2  d2   g1   vdd  d1   sky130_fd_pr__pfet_01v8    w=32   l=1    nf=4  ad=6.96   as=4.64   pd=49.74   ps=33.16
XM4  d4   g4   d1   d4   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=2  ad=2.32   as=1.16   pd=17.16   ps=8.58
XM5  out  g4   d2   d4   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=2  ad=2.32   as=1.16   pd=17.16   ps=8.58

* Level shifters
* Follower bulks stay on vss, because their body effect sets the shift.
XM3  vdd  d1   g1   vss  sky130_fd_pr__nfet_01v8    w=4.2  l=8    nf=1  ad=1.218  as=1.218  pd=8.98    ps=8.98
XM6  vdd  d4   g4   vss  sky130_fd_pr__nfet_01v8    w=100  l=0.15 nf=10 ad=17.4   as=14.5   pd=123.48  ps=102.9
XM7  g1   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58
XM8  g4   nbs  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58

* Bypass capacitors
* Kept near five times the mirror gate capacitance and no larger, since each
* one charges through its 31 nA sink at power-up.
XC1  d1   g1   sky130_fd_pr__cap_mim_m3_1 w=19   l=19
XC2  d4   g4   sky130_fd_pr__cap_mim_m3_1 w=7.9  l=7.9

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* Area in um^2 and perimeter in um from the planned wells, 49 fF on d1 and
* 16 fF on d4 at zero bias. Magic extracts none of these junctions.
* The kit's n-well to substrate diode is its parasitic pd2nw cell. Both
* anodes must stay on vss at ground, for the reason given below.

XDW1  vss  d1   sky130_fd_pr__model__parasitic__diode_pd2nw  area=180  perim=56
XDW4  vss  d4   sky130_fd_pr__model__parasitic__diode_pd2nw  area=32   perim=23

* The kit's diode cells give a series resistance of 900e-12 ohm divided by
* the area in um^2, which ties a non-ground anode to about 1e11 S and voids
* the operating point. The p-well to deep n-well junction (anode tail,
* cathode vdd, 228 um^2 and 62 um) is therefore held as its capacitance at
* 1.3 V reverse bias.

CPW   tail vdd  76f

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------

CWD1  d1   vss  3f
CWG1  g1   vss  2f
CWD4  d4   vss  3f
CWG4  g4   vss  2f
CWD2  d2   vss  3f
CWOUT out  vss  4f
CWT   tail vss  3f

.ends ota

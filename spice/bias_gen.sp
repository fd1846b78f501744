* ----------------------------------------------------------------------------
* bias_gen.sp  Reference diode and follower-sink bias
* ----------------------------------------------------------------------------

.subckt bias_gen vdd vss iref nref nbs

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* 40 trim_dac units in parallel, so every unit on nref carries iref/40.
* The metal strap joins the pin to the gate line.

Rstrap  iref    nref  sky130_fd_pr__res_generic_m1  w=0.5  l=10

* Written by tclsh spice/units.tcl XREF 1 40 "iref nref vss vss" nfet_01v8 4 4
XREF1    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF2    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF3    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF4    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF5    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF6    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF7    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF8    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF9    iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF10   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF11   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF12   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF13   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF14   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF15   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF16   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF17   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF18   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF19   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF20   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF21   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF22   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF23   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF24   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF25   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF26   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF27   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF28   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF29   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF30   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF31   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF32   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF33   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF34   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF35   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF36   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF37   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF38   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF39   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XREF40   iref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Divider feed
* ----------------------------------------------------------------------------
* Four units copy 4/40 of iref (1.0 uA). The pfets are wide and short to keep
* their Vsg near 1 V at sf_cold, which leaves the copy 0.3 V of drain.

* Written by tclsh spice/units.tcl XCOPY 1 4 "mirror nref vss vss" nfet_01v8 4 4
XCOPY1   mirror  nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XCOPY2   mirror  nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XCOPY3   mirror  nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XCOPY4   mirror  nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

XPD     mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=1  nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
XPM     split   mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=1  nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Series-parallel current divider
* ----------------------------------------------------------------------------
* Identical pfet units share one gate line (vss) and one n-well (split). Two
* units in series act as one unit of twice the length, set against 15 units
* in parallel, so nbs receives 1/31 of the feed (32 nA).
* The units are long and narrow (W/L = 1/8). In deep weak inversion the kit's
* models give the series pair up to 13% more than its share, because every
* unit keeps its own short-channel threshold shift.

XDIV1   middle  vss   split   split  sky130_fd_pr__pfet_01v8  w=1  l=8  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XDIV2   nbs     vss   middle  split  sky130_fd_pr__pfet_01v8  w=1  l=8  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Written by tclsh spice/units.tcl XDIV 3 17 "dump vss split split" pfet_01v8 1 8
XDIV3    dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV4    dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV5    dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV6    dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV7    dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV8    dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV9    dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV10   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV11   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV12   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV13   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV14   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV15   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV16   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDIV17   dump    vss     split   split   sky130_fd_pr__pfet_01v8      w=1    l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Follower-sink diode
* ----------------------------------------------------------------------------
* XNBS is the transconductor's follower sink, 1:1. XDUMP runs at the same
* current density, so both divider branches end at nearly the same potential.

XNBS    nbs     nbs   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=8  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XDUMP   dump    dump  vss  vss  sky130_fd_pr__nfet_01v8  w=15   l=8  nf=1  ad=4.35   as=4.35   pd=30.58  ps=30.58

.ends bias_gen

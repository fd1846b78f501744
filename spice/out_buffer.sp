* ----------------------------------------------------------------------------
* out_buffer.sp  Deep n-well source follower into the sampling capacitor
* ----------------------------------------------------------------------------

.subckt out_buffer vdd vss in out nref

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* The body sits on out in its own p-well, so the gain has no body-effect loss.
* W/L = 60/0.25 holds the follower near weak inversion (gm/Id about 21), and
* L = 0.25 has a quarter of the gds of L = 0.15 at the same current.

XFOLLOW  vdd  in    out  out  sky130_fd_pr__nfet_01v8_lvt  w=60  l=0.25  nf=12  ad=8.7   as=10.15  pd=63.48  ps=74.06

* ----------------------------------------------------------------------------
* Sink
* ----------------------------------------------------------------------------
* 56 trim_dac units copy 56/40 of iref (14 uA). A 10 uA sink puts the pole
* into 2 pF at 15 MHz at fs_hot.

* Written by tclsh spice/units.tcl XSINK 1 56 "out nref vss vss" nfet_01v8 4 4
XSINK1   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK2   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK3   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK4   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK5   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK6   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK7   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK8   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK9   out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK10  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK11  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK12  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK13  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK14  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK15  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK16  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK17  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK18  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK19  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK20  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK21  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK22  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK23  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK24  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK25  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK26  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK27  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK28  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK29  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK30  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK31  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK32  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK33  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK34  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK35  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK36  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK37  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK38  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK39  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK40  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK41  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK42  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK43  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK44  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK45  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK46  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK47  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK48  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK49  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK50  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK51  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK52  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK53  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK54  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK55  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSINK56  out     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Well junction
* ----------------------------------------------------------------------------
* The p-well sits on out and the deep n-well on vdd (64 um^2 and 32 um), so
* the junction is reverse biased by vdd - out. The kit's pw2dn cell cannot be
* used with its anode off ground, because its series resistance of 900e-12
* ohm over the area in um^2 swamps the node, and the operating point then
* misses current balance by microamps. The junction is held as its
* capacitance at 1.05 V reverse bias.

CPW      out     vdd     27f

.ends out_buffer

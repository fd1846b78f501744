* ----------------------------------------------------------------------------
* headroom_circuit.sp  Biased ota, replica transistors and stacked rival
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stacked-diode rival
* ----------------------------------------------------------------------------
* Same pair and pfet sizes as the ota, with M1 and M4 as plain diodes in
* wells on their sources. Its sizes must follow spice/ota.sp, or the
* comparison no longer holds.

.subckt stacked_ota vdd vss inp inn out tail
XM9  d4   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=7    l=8    nf=2  ad=1.015 as=2.03  pd=7.58  ps=15.16
XM10 out  inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=7    l=8    nf=2  ad=1.015 as=2.03  pd=7.58  ps=15.16
XM1  d1   d1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=32   l=1    nf=4  ad=6.96  as=4.64  pd=49.74 ps=33.16
XM2  d2   d1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=32   l=1    nf=4  ad=6.96  as=4.64  pd=49.74 ps=33.16
XM4  d4   d4   d1   d1   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=2  ad=2.32  as=1.16  pd=17.16 ps=8.58
XM5  out  d4   d2   d2   sky130_fd_pr__pfet_01v8    w=8    l=0.18 nf=2  ad=2.32  as=1.16  pd=17.16 ps=8.58
.ends stacked_ota

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.param code = 0
.param vcm  = 0.85

* Trim bits, LSB first
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* Swept supply
vsup   vdd    0      1.5

* Reference and trim pins
iref   vdd    iref   10u
rref   vdd    iref   10meg
bt0    trims0 0      v = {bit0}*v(vdd)
bt1    trims1 0      v = {bit1}*v(vdd)
bt2    trims2 0      v = {bit2}*v(vdd)
bt3    trims3 0      v = {bit3}*v(vdd)
bt4    trims4 0      v = {bit4}*v(vdd)
rt0    trims0 trim0  1k
rt1    trims1 trim1  1k
rt2    trims2 trim2  1k
rt3    trims3 trim3  1k
rt4    trims4 trim4  1k

* Bias generator and tail DAC
* The ota takes tail1 and the rival tail2. The spare arrays sink from vdd.
xbias  vdd 0 iref nref nbs                                     bias_gen
xdac   vdd 0 nref trim0 trim1 trim2 trim3 trim4
+      tail_sink tail2 vdd vdd                                 trim_dac

* Tail and output currents of the ota, which pick the replica set
vtail  tail1  tail_sink 0

* Common mode, inputs and output hold
vcm    cm     0      {vcm}
rinp   cm     inp    1k
rinn   cm     inn    1k
vout   hold   0      {vcm}
vhold  hold   out_hold 0
rout   out_hold out  10

xdut   vdd 0 inp inn out tail1 nbs d1 d4                        ota
xwells vdd 0 tail1 d1 d4                                      ota_wells

* ----------------------------------------------------------------------------
* Replica transistors
* ----------------------------------------------------------------------------
* An extracted ota has renumbered fingers and no device probes. Each replica
* is a kit device with every terminal held by a unity copy of the matching
* ota node, so it reads the ota's bias and draws nothing from it. The
* replicas share vss with the ota, which is the bench ground.
*
* xreplica holds the devices as the schematic writes them and xfinger one
* finger of each as the extraction lists them. Away from tt the two read
* different currents, and the bench keeps the set that matches the sensed
* tail and output currents.

ecvdd  copy_vdd  0  vdd      0  1
ecinp  copy_inp  0  inp      0  1
ecinn  copy_inn  0  inn      0  1
ecout  copy_out  0  out      0  1
ectail copy_tail 0  tail1    0  1
ecnbs  copy_nbs  0  nbs      0  1
ecd1   copy_d1   0  d1       0  1
ecd4   copy_d4   0  d4       0  1
ecd2   copy_d2   0  xdut.d2  0  1
ecg1   copy_g1   0  xdut.g1  0  1
ecg4   copy_g4   0  xdut.g4  0  1

xreplica copy_vdd 0 copy_inp copy_inn copy_out copy_tail copy_nbs
+        copy_d1 copy_d4 copy_d2 copy_g1 copy_g4               ota_replica
xfinger  copy_vdd 0 copy_inp copy_inn copy_out copy_tail copy_nbs
+        copy_d1 copy_d4 copy_d2 copy_g1 copy_g4               ota_replica_finger

* Rival inputs and output hold
rinps  cm     inps   1k
rinns  cm     inns   1k
routs  hold   outs   10

xrival vdd 0 inps inns outs tail2 stacked_ota

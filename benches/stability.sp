Short-circuit transconductance of the ota
* ----------------------------------------------------------------------------
* stability.sp  Peaking of the ota transconductance, codes 0 and 31
* ----------------------------------------------------------------------------

.include ../spice/ota.sp

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.param itail = 2.8u
.param inbs  = 30n
.param vcm   = 0.85

vsup   vdd    0      {vdd}

* Drive and output short
vcm    cm     0      {vcm}
vin    drive  cm     dc 0 ac 1m
rinp   drive  inp    1k
rinn   cm     inn    1k
vout   out    0      {vcm}

* Tail sink
itail  vdd    tref   {itail}
rtail  tref   0      10meg
XMT1 tref tref 0    0    sky130_fd_pr__nfet_01v8    w=10   l=1    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
XMT2 tail tref 0    0    sky130_fd_pr__nfet_01v8    w=10   l=1    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58

* Follower sink line
* The source resistance is 1 GOhm, because 10 MOhm would draw twice the
* 30 nA line current.
inbs   vdd    nbs    {inbs}
rnbs   nbs    0      1g
XMB  nbs  nbs  0    0    sky130_fd_pr__nfet_01v8    w=0.5  l=8    nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

xdut   vdd 0 inp inn out tail nbs ota

.save v(inp) v(inn) i(vout)

* ----------------------------------------------------------------------------
* Response and peaking
* ----------------------------------------------------------------------------

.control
setplot const
let peak_worst = 0

alterparam itail = 2.8u
reset
ac dec 50 10k 1g
.endc
.include stability_diagnostics.sp
.include measure/peaking.ctl

.control
alterparam itail = 9.9u
reset
ac dec 50 10k 1g
.endc
.include stability_diagnostics.sp
.include measure/peaking.ctl

.control
echo "gm_peaking_db = $&const.peak_worst"
.endc

.end

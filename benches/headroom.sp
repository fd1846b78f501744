Headroom of the level-shifted load against a stacked-diode mirror
* ----------------------------------------------------------------------------
* headroom.sp  Supply sweep of the ota load and a stacked rival
* ----------------------------------------------------------------------------

.include ../spice/ota.sp

* ----------------------------------------------------------------------------
* Stacked-diode rival
* ----------------------------------------------------------------------------
* Same pair and pfet sizes as the ota, with M1 and M4 as plain diodes. Its
* sizes must follow spice/ota.sp, or the comparison no longer holds.

.subckt stacked_ota vdd vss inp inn out tail
XM9  d4   inp  tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5  l=2    nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58
XM10 out  inn  tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5  l=2    nf=1 ad=1.015 as=1.015 pd=7.58  ps=7.58
XM1  d1   d1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=32   l=1    nf=1 ad=9.28  as=9.28  pd=64.58 ps=64.58
XM2  d2   d1   vdd  vdd  sky130_fd_pr__pfet_01v8    w=32   l=1    nf=1 ad=9.28  as=9.28  pd=64.58 ps=64.58
XM4  d4   d4   d1   d1   sky130_fd_pr__pfet_01v8    w=16   l=0.18 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
XM5  out  d4   d2   d2   sky130_fd_pr__pfet_01v8    w=16   l=0.18 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
.ends stacked_ota

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.param itail = 2.8u
.param inbs  = 30n
.param vcm   = 0.85

* Swept supply
vsup   vdd    0      1.5

* Common mode, inputs and output hold
vcm    cm     0      {vcm}
rinp   cm     inp    1k
rinn   cm     inn    1k
vout   hold   0      {vcm}
rout   hold   out    10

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

* Rival inputs, output hold and tail
rinps  cm     inps   1k
rinns  cm     inns   1k
routs  hold   outs   10
itails vdd    trefs  {itail}
rtails trefs  0      10meg
XMT3 trefs trefs 0  0    sky130_fd_pr__nfet_01v8    w=10   l=1    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
XMT4 tails trefs 0  0    sky130_fd_pr__nfet_01v8    w=10   l=1    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58

xrival vdd 0 inps inns outs tails stacked_ota

* ----------------------------------------------------------------------------
* Saved operating points
* ----------------------------------------------------------------------------

.save v(vdd) v(xdut.g4)
.save @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds]  @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat]  @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vgs]
.save @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds]  @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]  @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]  @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vgs]
.save @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]  @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]   @m.xdut.xm5.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs]  @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vgs]
.save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]  @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]  @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xmt2.msky130_fd_pr__nfet_01v8[vdsat] @m.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xrival.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm4.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm4.msky130_fd_pr__pfet_01v8[id]  @m.xrival.xm5.msky130_fd_pr__pfet_01v8[id]
.save @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xmt4.msky130_fd_pr__nfet_01v8[vds] @m.xmt4.msky130_fd_pr__nfet_01v8[vdsat] @m.xmt4.msky130_fd_pr__nfet_01v8[id]

* ----------------------------------------------------------------------------
* Sweeps and saturation margins
* ----------------------------------------------------------------------------
* A point is good when the copy and the input-side share of the tail are
* within 2% and every listed device keeps Vds >= Vdsat + 50 mV.

.control
setplot const
let vdd_min_worst = 0

foreach code 0 31
  if $code = 0
    alterparam itail = 2.8u
  else
    alterparam itail = 9.9u
  end
  reset
  dc vsup 1.2 1.6 0.01
  set sweep_code$code = $curplot

  * level-shifted ota
  let margin_m1   = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m2   = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m4   = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m5   = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m7   = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let margin_m8   = @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let margin_m9   = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let margin_m10  = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let margin_tail = @m.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xmt2.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let copy        = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[id]) / abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id])
  let share       = 2 * abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]) / abs(@m.xmt2.msky130_fd_pr__nfet_01v8[id])
  let margin_g4   = v(xdut.g4) - 0.08
  let vsg1        = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vgs])
  let vsg4        = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vgs])
  let vgs3        = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs]
  let vgs6        = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vgs]
  let vsd1        = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds])
  let vsd4        = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds])

  * least of the four pfet margins at each point, min(a, b) = (a + b - |a - b|)/2
  let margin_pfet = 0.5*(margin_m1 + margin_m2 - abs(margin_m1 - margin_m2))
  let margin_pfet = 0.5*(margin_pfet + margin_m4 - abs(margin_pfet - margin_m4))
  let margin_pfet = 0.5*(margin_pfet + margin_m5 - abs(margin_pfet - margin_m5))

  let good_ota = abs(copy - 1) le 0.02 and abs(share - 1) le 0.02
  let good_ota = good_ota and margin_m1 ge 0 and margin_m2 ge 0 and margin_m4 ge 0 and margin_m5 ge 0
  let good_ota = good_ota and margin_m7 ge 0 and margin_m8 ge 0 and margin_m9 ge 0 and margin_m10 ge 0 and margin_tail ge 0

  * stacked rival
  let rival_margin_m1   = abs(@m.xrival.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrival.xm1.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let rival_margin_m2   = abs(@m.xrival.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrival.xm2.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let rival_margin_m4   = abs(@m.xrival.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrival.xm4.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let rival_margin_m5   = abs(@m.xrival.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrival.xm5.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let rival_margin_m9   = @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let rival_margin_m10  = @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let rival_margin_tail = @m.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xmt4.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let rival_copy        = abs(@m.xrival.xm5.msky130_fd_pr__pfet_01v8[id]) / abs(@m.xrival.xm4.msky130_fd_pr__pfet_01v8[id])
  let rival_share       = 2 * abs(@m.xrival.xm4.msky130_fd_pr__pfet_01v8[id]) / abs(@m.xmt4.msky130_fd_pr__nfet_01v8[id])
  let good_rival = abs(rival_copy - 1) le 0.02 and abs(rival_share - 1) le 0.02
  let good_rival = good_rival and rival_margin_m1 ge 0 and rival_margin_m2 ge 0 and rival_margin_m4 ge 0 and rival_margin_m5 ge 0
  let good_rival = good_rival and rival_margin_m9 ge 0 and rival_margin_m10 ge 0 and rival_margin_tail ge 0

  * diagnostics at 1.4 V and 1.6 V
  foreach supply 1.4 1.6
    let k = 0
    let n = length(v(vdd))
    while k < n
      let here = v(vdd)[k]
      if abs(here - $supply) < 1m
        break
      end
      let k = k + 1
    end
    set at = code{$code}_{$supply}v
    foreach name copy share margin_g4 margin_m7 margin_m8 margin_m9 margin_m10 margin_tail margin_m1 margin_m2 margin_m4 margin_m5 vsg1 vgs3 vsd1 vsg4 vgs6 vsd4 rival_copy rival_share rival_margin_m1 rival_margin_m2 rival_margin_m4 rival_margin_m5 rival_margin_m9 rival_margin_m10 rival_margin_tail
      let value = {$name}[k]
      echo "{$name}_{$at}: $&value"
    end
  end
end
.endc

.control
setplot $sweep_code0
let good = good_ota
.endc

.include measure/vdd_min.ctl

.control
echo "vdd_min_code0: $&const.vdd_min"
setplot $sweep_code31
let good = good_ota
.endc

.include measure/vdd_min.ctl

.control
echo "vdd_min_code31: $&const.vdd_min"
echo "vdd_min_v = $&const.vdd_min_worst"
setplot const
let vdd_min_worst = 0
setplot $sweep_code0
let good = good_rival
.endc

.include measure/vdd_min.ctl

.control
echo "stacked_vdd_min_code0: $&const.vdd_min"
setplot $sweep_code31
let good = good_rival
.endc

.include measure/vdd_min.ctl

.control
echo "stacked_vdd_min_code31: $&const.vdd_min"
echo "stacked_vdd_min_v = $&const.vdd_min_worst"
.endc

* ----------------------------------------------------------------------------
* Least pfet margins over the supply range
* ----------------------------------------------------------------------------
* These hold the pfet walls on their own, whatever the copy and share do.
* The margins already subtract the 50 mV, so the rows ask for zero.

.control
setplot const
let least_margin = 1e3
let margin_from  = 1.4
setplot $sweep_code0
let margin = margin_pfet
.endc
.include measure/least_margin.ctl
.control
setplot $sweep_code31
let margin = margin_pfet
.endc
.include measure/least_margin.ctl

.control
let pfet_margin = const.least_margin*1e3
echo "pfet_margin_mv = $&pfet_margin"
setplot const
let least_margin = 1e3
setplot $sweep_code0
let margin = margin_m4
.endc
.include measure/least_margin.ctl
.control
setplot $sweep_code31
let margin = margin_m4
.endc
.include measure/least_margin.ctl

.control
let m4_margin = const.least_margin*1e3
echo "m4_margin_mv = $&m4_margin"
.endc

.end

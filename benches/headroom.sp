Headroom of the level-shifted load against a stacked-diode mirror
* ----------------------------------------------------------------------------
* headroom.sp  Supply sweep of the ota load and a stacked rival
* ----------------------------------------------------------------------------

.include ../spice/ota.sp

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
+      tail1 tail2 vdd vdd                                     trim_dac

* Common mode, inputs and output hold
vcm    cm     0      {vcm}
rinp   cm     inp    1k
rinn   cm     inn    1k
vout   hold   0      {vcm}
rout   hold   out    10

xdut   vdd 0 inp inn out tail1 nbs ota

* Rival inputs and output hold
rinps  cm     inps   1k
rinns  cm     inns   1k
routs  hold   outs   10

xrival vdd 0 inps inns outs tail2 stacked_ota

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
.save @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vth]  @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vth]
.save @m.xrival.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm4.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm4.msky130_fd_pr__pfet_01v8[id]  @m.xrival.xm5.msky130_fd_pr__pfet_01v8[id]
.save @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdac.xtail2_fixed1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xtail2_fixed1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[id]

* ----------------------------------------------------------------------------
* Sweeps and saturation margins
* ----------------------------------------------------------------------------
* A point is good when the copy and the input-side share of the tail are
* within 2% and every listed device keeps Vds >= Vdsat + 50 mV. One fixed
* unit stands for the tail array, whose units share drain and gate when on.

.control
setplot const
let vdd_min_worst = 0

foreach code 0 31
  alterparam code = $code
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
  let margin_tail = @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let copy        = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[id]) / abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id])
  let tail        = abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[id])
  let share       = 2 * abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]) / tail
  let margin_g4   = v(xdut.g4) - 0.08
  let vsg1        = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vgs])
  let vsg4        = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vgs])
  let vgs3        = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs]
  let vgs6        = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vgs]
  let vsd1        = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds])
  let vsd4        = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds])
  let margin_m3   = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vth] - vgs3
  let margin_m6   = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vth] - vgs6
  let margin_follower = 0.5*(margin_m3 + margin_m6 - abs(margin_m3 - margin_m6))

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
  let rival_margin_tail = @m.xdac.xtail2_fixed1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail2_fixed1.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let rival_copy        = abs(@m.xrival.xm5.msky130_fd_pr__pfet_01v8[id]) / abs(@m.xrival.xm4.msky130_fd_pr__pfet_01v8[id])
  let rival_tail        = abs(@m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[id])
  let rival_share       = 2 * abs(@m.xrival.xm4.msky130_fd_pr__pfet_01v8[id]) / rival_tail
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
    foreach name copy share tail margin_m3 margin_m6 margin_g4 margin_m7 margin_m8 margin_m9 margin_m10 margin_tail margin_m1 margin_m2 margin_m4 margin_m5 vsg1 vgs3 vsd1 vsg4 vgs6 vsd4 rival_copy rival_share rival_margin_m1 rival_margin_m2 rival_margin_m4 rival_margin_m5 rival_margin_m9 rival_margin_m10 rival_margin_tail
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

* ----------------------------------------------------------------------------
* Least follower inversion margin
* ----------------------------------------------------------------------------
* Vth - Vgs of XM3 and XM6, positive in subthreshold.

.control
setplot const
let least_margin = 1e3
setplot $sweep_code0
let margin = margin_follower
.endc
.include measure/least_margin.ctl
.control
setplot $sweep_code31
let margin = margin_follower
.endc
.include measure/least_margin.ctl

.control
let follower_margin = const.least_margin*1e3
echo "follower_margin_mv = $&follower_margin"
.endc

.end

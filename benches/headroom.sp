Headroom of the level-shifted load against a stacked-diode mirror
* ----------------------------------------------------------------------------
* headroom.sp  Supply sweep of the ota load and a stacked rival
* ----------------------------------------------------------------------------

.include ../spice/bias_gen.sp
.include ../spice/trim_dac.sp
.include ../spice/ota.sp
.include ../spice/ota_wells.sp
.include ota_replica.sp
.include headroom_circuit.sp

* ----------------------------------------------------------------------------
* Saved operating points
* ----------------------------------------------------------------------------

.save v(vdd) v(xdut.g4) i(vtail) i(vhold)
.save @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vds]  @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xrival.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm4.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xrival.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xrival.xm4.msky130_fd_pr__pfet_01v8[id]  @m.xrival.xm5.msky130_fd_pr__pfet_01v8[id]
.save @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xrival.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrival.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdac.xtail2_fixed1.msky130_fd_pr__nfet_01v8[vds]  @m.xdac.xtail2_fixed1.msky130_fd_pr__nfet_01v8[vdsat]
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

* Replica probes
set stems = ( xm1.msky130_fd_pr__pfet_01v8 xm2.msky130_fd_pr__pfet_01v8 xm4.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm3.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8_lvt xm10.msky130_fd_pr__nfet_01v8_lvt )

foreach code 0 31
  alterparam code = $code
  reset

  * A reset drops the save commands given here, so they follow it.
  foreach stem $stems
    foreach figure vds vdsat vgs vth id
      save @m.xreplica.{$stem}[{$figure}]
      save @m.xfinger.{$stem}[{$figure}]
    end
  end

  dc vsup 1.2 1.6 0.01
  set sweep_code$code = $curplot

  * replica set that matches the ota
  * XM4, XM5, XM9 and XM10 have two fingers each, so the finger set's
  * currents are doubled. The wrong set misses by 0.7% or more at every
  * corner but tt, where both sets read alike.
  set choice_label = code$code
  let choice_fingers      = 2
  let choice_sensed_tail  = i(vtail)
  let choice_sensed_out   = -i(vhold)
  let choice_written_tail = abs(@m.xreplica.xm9.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xreplica.xm10.msky130_fd_pr__nfet_01v8_lvt[id])
  let choice_written_out  = abs(@m.xreplica.xm5.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xreplica.xm10.msky130_fd_pr__nfet_01v8_lvt[id])
  let choice_finger_tail  = choice_fingers*(abs(@m.xfinger.xm9.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xfinger.xm10.msky130_fd_pr__nfet_01v8_lvt[id]))
  let choice_finger_out   = choice_fingers*(abs(@m.xfinger.xm5.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xfinger.xm10.msky130_fd_pr__nfet_01v8_lvt[id]))

  * The code loop runs on through the include below, because ngspice joins
  * every .control block of a deck into one script before it runs any.
.endc
.include measure/replica_choice.ctl
.control

  * level-shifted ota
  let margin_m1   = abs(@m.{$replica}.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$replica}.xm1.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m2   = abs(@m.{$replica}.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$replica}.xm2.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m4   = abs(@m.{$replica}.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$replica}.xm4.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m5   = abs(@m.{$replica}.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$replica}.xm5.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let margin_m7   = @m.{$replica}.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.{$replica}.xm7.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let margin_m8   = @m.{$replica}.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.{$replica}.xm8.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let margin_m9   = @m.{$replica}.xm9.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$replica}.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let margin_m10  = @m.{$replica}.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$replica}.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let margin_tail = @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail1_fixed1.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let copy        = abs(@m.{$replica}.xm5.msky130_fd_pr__pfet_01v8[id]) / abs(@m.{$replica}.xm4.msky130_fd_pr__pfet_01v8[id])
  let tail        = fingers*(abs(@m.{$replica}.xm9.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.{$replica}.xm10.msky130_fd_pr__nfet_01v8_lvt[id]))
  let share       = 2 * fingers * abs(@m.{$replica}.xm4.msky130_fd_pr__pfet_01v8[id]) / tail
  let margin_g4   = v(xdut.g4) - 0.08
  let vsg1        = abs(@m.{$replica}.xm1.msky130_fd_pr__pfet_01v8[vgs])
  let vsg4        = abs(@m.{$replica}.xm4.msky130_fd_pr__pfet_01v8[vgs])
  let vgs3        = @m.{$replica}.xm3.msky130_fd_pr__nfet_01v8[vgs]
  let vgs6        = @m.{$replica}.xm6.msky130_fd_pr__nfet_01v8[vgs]
  let vsd1        = abs(@m.{$replica}.xm1.msky130_fd_pr__pfet_01v8[vds])
  let vsd4        = abs(@m.{$replica}.xm4.msky130_fd_pr__pfet_01v8[vds])
  let margin_m3   = @m.{$replica}.xm3.msky130_fd_pr__nfet_01v8[vth] - vgs3
  let margin_m6   = @m.{$replica}.xm6.msky130_fd_pr__nfet_01v8[vth] - vgs6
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

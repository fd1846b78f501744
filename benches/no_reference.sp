* Duntra with its reference current missing
* ----------------------------------------------------------------------------
* no_reference.sp  Levels, supply current, gain and cutoff with iref open
* ----------------------------------------------------------------------------

.param iref_level = 10u

vdd    vdd    0      {vdd}
iref   vdd    iref   {iref_level}
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

* Code of the trim search at the full reference
.include measure/trim.ctl

* ----------------------------------------------------------------------------
* Watched nodes
* ----------------------------------------------------------------------------

.control
set rails_nodes = ( out xdut.lp xdut.int xdut.nref xdut.nbs )
set rails_nodes = ( $rails_nodes xdut.tail1 xdut.tail2 xdut.tail3 xdut.tail4 )
foreach stage 1 2 3 4
  set rails_nodes = ( $rails_nodes xdut.gm{$stage}_d1 xdut.gm{$stage}_d4 )
  set rails_nodes = ( $rails_nodes xdut.xgm{$stage}.g1 xdut.xgm{$stage}.g4 xdut.xgm{$stage}.d2 )
end

set start = $curplot
setplot const
let rails_guard = 50m
let rails_from  = 10u
let supply_from = 10u
let gain_f      = 100k
setplot $start
.endc

* ----------------------------------------------------------------------------
* Trimmed, full reference
* ----------------------------------------------------------------------------

.control
* A reset drops the save commands, so they follow it.
save i(vdd) vdd
foreach node $rails_nodes
  save $node
end
tran 20n 20u
let supply_branch = i(vdd)
let rails_supply  = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/supply_current.ctl
.include measure/rails.ctl
.control
let out_normal_v = const.rails_levels[0]
let lp_normal_v  = const.rails_levels[1]
print out_normal_v lp_normal_v
echo "idd_normal_ua = $&const.supply_current_ua"
echo "rail_distance_normal_mv = $&rail_distance_mv"
echo "rail_count_normal = $&rail_count"

ac dec 50 100 100meg
let gain_sig   = v(out)
let cutoff_sig = v(out)
.endc
.include measure/gain_at.ctl
.include measure/low_cutoff.ctl
.control
echo "gain_normal_db = $&const.gain_at_found"
echo "fc_normal_hz = $&const.low_cutoff_hz"

* ----------------------------------------------------------------------------
* Reference open
* ----------------------------------------------------------------------------

* Only the 10 MOhm leak from vdd feeds the reference diode.
alterparam iref_level = 0
reset
save i(vdd) vdd
foreach node $rails_nodes
  save $node
end
tran 20n 20u
let supply_branch = i(vdd)
let rails_supply  = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/supply_current.ctl
.include measure/rails.ctl
.control
let out_open_v = const.rails_levels[0]
let lp_open_v  = const.rails_levels[1]
print out_open_v lp_open_v
echo "idd_open_ua = $&const.supply_current_ua"
echo "rail_distance_open_mv = $&rail_distance_mv"
echo "rail_count_open = $&rail_count"
echo "level_span_open_mv = $&level_span_mv"

ac dec 50 100 100meg
let gain_sig   = v(out)
let cutoff_sig = v(out)
.endc
.include measure/gain_at.ctl
.include measure/low_cutoff.ctl
.control
echo "gain_open_db = $&const.gain_at_found"
echo "fc_open_hz = $&const.low_cutoff_hz"
.endc
.end

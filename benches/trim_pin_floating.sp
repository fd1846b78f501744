* Duntra with one trim pin at mid-supply
* ----------------------------------------------------------------------------
* trim_pin_floating.sp  Supply current and cutoff with trim4 or trim0 at vdd/2
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

.include measure/trim.ctl

* A pin at mid-supply can pull the cutoff far under 100 kHz, so the cutoff
* is read against the gain at 100 Hz here.
.control
echo "code_trimmed = $&const.trim_code"

set start = $curplot
* ngspice cannot index a vector of one point, so nbs is watched beside nref
set rails_nodes = ( xdut.nref xdut.nbs )
setplot const
let supply_from = 10u
let rails_from  = 10u
let rails_guard = 50m
let msb_level = floor(trim_code/16) - 2*floor(trim_code/32)
setplot $start
.endc

* ----------------------------------------------------------------------------
* Trimmed code
* ----------------------------------------------------------------------------

.control
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include measure/low_cutoff.ctl
.control
echo "fc_trimmed_hz = $&const.low_cutoff_hz"

* The save holds for the rest of this circuit, so the transient comes last.
save i(vdd) vdd xdut.nref xdut.nbs
tran 20n 20u
let supply_branch = i(vdd)
let rails_supply  = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/supply_current.ctl
.include measure/rails.ctl
.control
echo "idd_trimmed_ua = $&const.supply_current_ua"
let nref_trimmed_v = const.rails_levels[0]
print nref_trimmed_v

* ----------------------------------------------------------------------------
* trim4 at vdd/2
* ----------------------------------------------------------------------------

* The bit parameter set here replaces its expression in the code, and the
* pin keeps its 1 kOhm.
alterparam bit4 = 0.5
reset
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include measure/low_cutoff.ctl
.control
echo "fc_msb_hz = $&const.low_cutoff_hz"

save i(vdd) vdd xdut.nref xdut.nbs
tran 20n 20u
let supply_branch = i(vdd)
let rails_supply  = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/supply_current.ctl
.include measure/rails.ctl
.control
echo "idd_msb_ua = $&const.supply_current_ua"
let nref_msb_v = const.rails_levels[0]
print nref_msb_v

* ----------------------------------------------------------------------------
* trim0 at vdd/2
* ----------------------------------------------------------------------------

alterparam bit4 = $&const.msb_level
alterparam bit0 = 0.5
reset
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include measure/low_cutoff.ctl
.control
echo "fc_lsb_hz = $&const.low_cutoff_hz"

save i(vdd) vdd xdut.nref xdut.nbs
tran 20n 20u
let supply_branch = i(vdd)
let rails_supply  = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/supply_current.ctl
.include measure/rails.ctl
.control
echo "idd_lsb_ua = $&const.supply_current_ua"
let nref_lsb_v = const.rails_levels[0]
print nref_lsb_v
.endc
.end

* Duntra with one trim pin at mid-supply
* ----------------------------------------------------------------------------
* trim_pin_floating.sp  Supply current and cutoff with trim4 or trim0 at vdd/2
* ----------------------------------------------------------------------------

* The op and AC runs take the dc values, the transients the ramps
vdd    vdd    0      dc {vdd} pwl(0 0 10u {vdd})
iref   vdd    iref   dc 10u   pwl(0 0 10u 10u)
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
let supply_from = 50u
let rails_from  = 50u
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
* Every transient starts from zero with the supply ramp, since an operating
* point could leave the Schmitt trigger of a pin at mid-supply in either
* state or between them.
save i(vdd) vdd xdut.nref xdut.nbs
tran 20n 60u uic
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
* pin keeps its 1 kOhm. A Schmitt trigger at mid-supply has two operating
* points, so the level that the pin reads is taken after the supply ramp,
* and the AC run then sets the bit to that level.
alterparam bit4 = 0.5
reset
save i(vdd) vdd xdut.nref xdut.nbs xdut.xdac.trim4_set
tran 20n 60u uic
let read_msb = v(xdut.xdac.trim4_set)[length(time) - 1]/v(vdd)[length(time) - 1]
if read_msb gt 0.1 and read_msb lt 0.9
  echo "Error: trim_pin_floating: trim4 set line between the rails after the ramp"
end
echo "read_msb = $&read_msb"
let supply_branch = i(vdd)
let rails_supply  = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/supply_current.ctl
.include measure/rails.ctl
.control
echo "idd_msb_ua = $&const.supply_current_ua"
let nref_msb_v = const.rails_levels[0]
print nref_msb_v

let read_bit = read_msb gt 0.5
set read_level = "$&read_bit"
alterparam bit4 = $read_level
reset
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include measure/low_cutoff.ctl
.control
echo "fc_msb_hz = $&const.low_cutoff_hz"

* ----------------------------------------------------------------------------
* trim0 at vdd/2
* ----------------------------------------------------------------------------

alterparam bit4 = $&const.msb_level
alterparam bit0 = 0.5
reset
save i(vdd) vdd xdut.nref xdut.nbs xdut.xdac.trim0_set
tran 20n 60u uic
let read_lsb = v(xdut.xdac.trim0_set)[length(time) - 1]/v(vdd)[length(time) - 1]
if read_lsb gt 0.1 and read_lsb lt 0.9
  echo "Error: trim_pin_floating: trim0 set line between the rails after the ramp"
end
echo "read_lsb = $&read_lsb"
let supply_branch = i(vdd)
let rails_supply  = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/supply_current.ctl
.include measure/rails.ctl
.control
echo "idd_lsb_ua = $&const.supply_current_ua"
let nref_lsb_v = const.rails_levels[0]
print nref_lsb_v

let read_bit = read_lsb gt 0.5
set read_level = "$&read_bit"
alterparam bit0 = $read_level
reset
ac dec 50 100 100meg
let cutoff_sig = v(out)
.endc
.include measure/low_cutoff.ctl
.control
echo "fc_lsb_hz = $&const.low_cutoff_hz"
.endc
.end

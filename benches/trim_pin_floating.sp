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
.control
echo "code_trimmed = $&const.trim_code"

set start = $curplot
setplot const
let supply_from = 10u
let msb_level = floor(trim_code/16) - 2*floor(trim_code/32)
setplot $start
.endc

* ----------------------------------------------------------------------------
* Trimmed code
* ----------------------------------------------------------------------------

.control
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_trimmed_mhz = $&fc_mhz"

* The save holds for the rest of this circuit, so the transient comes last.
save i(vdd)
tran 20n 20u
let supply_branch = i(vdd)
.endc
.include measure/supply_current.ctl
.control
echo "idd_trimmed_ua = $&const.supply_current_ua"

* ----------------------------------------------------------------------------
* trim4 at vdd/2
* ----------------------------------------------------------------------------

* The bit parameter set here replaces its expression in the code, and the
* pin keeps its 1 kOhm.
alterparam bit4 = 0.5
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_msb_mhz = $&fc_mhz"

save i(vdd)
tran 20n 20u
let supply_branch = i(vdd)
.endc
.include measure/supply_current.ctl
.control
echo "idd_msb_ua = $&const.supply_current_ua"

* ----------------------------------------------------------------------------
* trim0 at vdd/2
* ----------------------------------------------------------------------------

alterparam bit4 = $&const.msb_level
alterparam bit0 = 0.5
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_lsb_mhz = $&fc_mhz"

save i(vdd)
tran 20n 20u
let supply_branch = i(vdd)
.endc
.include measure/supply_current.ctl
.control
echo "idd_lsb_ua = $&const.supply_current_ua"
.endc
.end

* Duntra with its reference current 10 % off
* ----------------------------------------------------------------------------
* reference_tolerance.sp  Cutoff at 9 and 11 uA, before and after trim
* ----------------------------------------------------------------------------

.param iref_level = 10u

vdd    vdd    0      {vdd}
iref   vdd    iref   {iref_level}
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

* ----------------------------------------------------------------------------
* Trimmed at 10 uA
* ----------------------------------------------------------------------------

.include measure/trim.ctl
.control
echo "code_nominal = $&const.trim_code"
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_nominal_mhz = $&fc_mhz"

* ----------------------------------------------------------------------------
* Code kept, reference moved
* ----------------------------------------------------------------------------

alterparam iref_level = 9u
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_low_kept_mhz = $&fc_mhz"

alterparam iref_level = 11u
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_high_kept_mhz = $&fc_mhz"

* ----------------------------------------------------------------------------
* Trimmed again at the moved reference
* ----------------------------------------------------------------------------

alterparam iref_level = 9u
.endc
.include measure/trim.ctl
.control
echo "code_low = $&const.trim_code"
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_low_trimmed_mhz = $&fc_mhz"

alterparam iref_level = 11u
.endc
.include measure/trim.ctl
.control
echo "code_high = $&const.trim_code"
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_high_trimmed_mhz = $&fc_mhz"
.endc
.end

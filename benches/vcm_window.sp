* Duntra with vcm outside its window
* ----------------------------------------------------------------------------
* vcm_window.sp  Cutoff, gain and THD at vcm of 0.80, 0.85 and 0.90 V
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1 sin({vcm_level} 50m 200k)

.include filter_fixture.sp

* The code is searched at 0.85 V and kept. The input's DC level follows
* vcm, as it does in the fixture.
.include measure/trim.ctl
.control
echo "code_trimmed = $&const.trim_code"

set start = $curplot
setplot const
let thd_f0     = 200e3
let thd_cycles = 4
setplot $start
.endc

* ----------------------------------------------------------------------------
* vcm at 0.80 V
* ----------------------------------------------------------------------------

.control
alterparam vcm_level = 0.80
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_vcm080_mhz = $&fc_mhz"
echo "gain_vcm080_db = $&gain_db"

* The save holds for the rest of this circuit, so the transient comes last.
save v(out)
tran 5n 40u 0 5n
let thd_sig = v(out)
.endc
.include measure/thd.ctl
.control
echo "thd_vcm080_db = $&const.thd_db"
.endc

* ----------------------------------------------------------------------------
* vcm at 0.85 V
* ----------------------------------------------------------------------------

.control
alterparam vcm_level = 0.85
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_vcm085_mhz = $&fc_mhz"
echo "gain_vcm085_db = $&gain_db"

save v(out)
tran 5n 40u 0 5n
let thd_sig = v(out)
.endc
.include measure/thd.ctl
.control
echo "thd_vcm085_db = $&const.thd_db"
.endc

* ----------------------------------------------------------------------------
* vcm at 0.90 V
* ----------------------------------------------------------------------------

.control
alterparam vcm_level = 0.90
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
echo "fc_vcm090_mhz = $&fc_mhz"
echo "gain_vcm090_db = $&gain_db"

save v(out)
tran 5n 40u 0 5n
let thd_sig = v(out)
.endc
.include measure/thd.ctl
.control
echo "thd_vcm090_db = $&const.thd_db"
.endc
.end

* Duntra cutoff at the ends of the trim range
* ----------------------------------------------------------------------------
* range.sp  Cutoff at codes 0 and 31
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

.control
alterparam code = 0
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
set range_plot = $curplot
setplot const
let fc_code0_mhz = fc_hz/1e6
setplot $range_plot

alterparam code = 31
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
let fc_code31_mhz = fc_hz/1e6
echo "fc_code0_mhz = $&fc_code0_mhz"
echo "fc_code31_mhz = $&fc_code31_mhz"
.endc
.end

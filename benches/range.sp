* Duntra cutoff at the ends of the trim range
* ----------------------------------------------------------------------------
* range.sp  Cutoff at codes 0 and 31
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

* ----------------------------------------------------------------------------
* Code 0
* ----------------------------------------------------------------------------

* response.ctl removes fc_hz when it fails, and a missing fc_hz is an error
* here, because a let of a missing vector is silent in ngspice.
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
set range_have = "$?&fc_hz"
if $range_have = 0
  echo "Error: range: no cutoff at code 0"
else
  let fc_code0_mhz = fc_hz/1e6
  echo "fc_code0_mhz = $&fc_code0_mhz"
end
setplot $range_plot
.endc

* ----------------------------------------------------------------------------
* Code 31
* ----------------------------------------------------------------------------

.control
alterparam code = 31
reset
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
set range_plot = $curplot
setplot const
set range_have = "$?&fc_hz"
if $range_have = 0
  echo "Error: range: no cutoff at code 31"
else
  let fc_code31_mhz = fc_hz/1e6
  echo "fc_code31_mhz = $&fc_code31_mhz"
end
setplot $range_plot
.endc
.end

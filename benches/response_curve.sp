* Duntra trimmed response curve
* ----------------------------------------------------------------------------
* response_curve.sp  Trimmed gain from 10 kHz to 100 MHz, written out
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

.include measure/trim.ctl
.control
ac dec 50 10k 100meg
let resp_out  = v(out)
let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl

* ----------------------------------------------------------------------------
* Curve data
* ----------------------------------------------------------------------------

* The file is written only when the trim and the response both closed, so a
* stale or partial curve cannot reach the plot.
.control
set curve_ready = 0
if $trim_fail = 0
  if $response_fail = 0
    set curve_ready = 1
  end
end
if $curve_ready = 1
  let curve_db = db(resp_out)
  set wr_singlescale
  set wr_vecnames
  wrdata response.dat curve_db
  echo "curve: wrote response.dat"
else
  echo "Error: response_curve: no trimmed response to write"
end
.endc
.end

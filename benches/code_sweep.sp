* Duntra cutoff against trim code
* ----------------------------------------------------------------------------
* code_sweep.sp  Cutoff at every trim code
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

* Prints a table for the design notes; its one figure, the count of
* codes swept, is read by no row.

.control
setplot const
let sweep_code = 0
repeat 32
  alterparam code = $&sweep_code
  reset
  ac dec 50 10k 100meg
  let resp_out  = v(out)
  let resp_core = v(xdut.lp)
.endc
.include measure/response.ctl
.control
  let sweep_fc = fc_hz/1e6
  echo "sweep: code $&sweep_code fc_mhz $&sweep_fc"
  destroy $curplot
  let const.sweep_code = sweep_code + 1
end
echo "codes_swept = $&const.sweep_code"
.endc
.end

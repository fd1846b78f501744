* Duntra start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Settling onto the operating point after a supply ramp
* ----------------------------------------------------------------------------

* The op analysis takes the dc values, the transient the ramps
vdd    vdd    0      dc {vdd} pwl(0 0 10u {vdd})
iref   vdd    iref   dc 10u   pwl(0 0 10u 10u)
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level}

.include filter_fixture.sp

.control
setplot const
let settle_tol   = 2m
let settle_worst = 0
.endc

* ----------------------------------------------------------------------------
* Codes 0 and 31
* ----------------------------------------------------------------------------

* Every watched node is judged against the operating point of the same
* code and corner, and lp also against vcm. The settling include sits
* between control blocks inside the loops, which works because ngspice joins
* every control block of the deck into one script.
.control
foreach code 0 31
  alterparam code = $code
  reset
  save v(xdut.xgm1.g1) v(xdut.xgm1.g4) v(xdut.xgm2.g1) v(xdut.xgm2.g4) v(xdut.xgm3.g1) v(xdut.xgm3.g4) v(xdut.xgm4.g1) v(xdut.xgm4.g4) v(xdut.nbs) v(xdut.nref) v(xdut.int) v(xdut.lp) v(out) v(vcm)
  op
  set startup_op = $curplot
  tran 50n 250u uic
  echo "startup: code $code"

  foreach node xdut.xgm1.g1 xdut.xgm1.g4 xdut.xgm2.g1 xdut.xgm2.g4 xdut.xgm3.g1 xdut.xgm3.g4 xdut.xgm4.g1 xdut.xgm4.g4 xdut.nbs xdut.nref xdut.int xdut.lp out
    let settle_target = {$startup_op}.v($node)
    let settle_sig    = v($node)
    echo "startup: node $node"
.endc
.include measure/settle.ctl
.control
  end

  * lp within 50 mV of vcm
  let const.settle_tol = 50m
  let settle_target = {$startup_op}.v(vcm)
  let settle_sig    = v(xdut.lp)
  echo "startup: node xdut.lp against vcm"
.endc
.include measure/settle.ctl
.control
  let const.settle_tol = 2m
end

echo "settle_worst_us: $&const.settle_worst"
.endc
.end

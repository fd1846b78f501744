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
* Code 0
* ----------------------------------------------------------------------------

* Every watched node is judged against the operating point of the same
* code and corner, and lp also against vcm.
.control
alterparam code = 0
reset
save v(xdut.xgm1.g1) v(xdut.xgm1.g4) v(xdut.xgm2.g1) v(xdut.xgm2.g4) v(xdut.xgm3.g1) v(xdut.xgm3.g4) v(xdut.xgm4.g1) v(xdut.xgm4.g4) v(xdut.nbs) v(xdut.nref) v(xdut.int) v(xdut.lp) v(out) v(vcm)
op
set startup_op = $curplot
tran 50n 250u uic
echo "startup: code 0"
.endc
.control
let settle_target = {$startup_op}.v(xdut.xgm1.g1)
let settle_sig    = v(xdut.xgm1.g1)
echo "startup: node xdut.xgm1.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm1.g4)
let settle_sig    = v(xdut.xgm1.g4)
echo "startup: node xdut.xgm1.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm2.g1)
let settle_sig    = v(xdut.xgm2.g1)
echo "startup: node xdut.xgm2.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm2.g4)
let settle_sig    = v(xdut.xgm2.g4)
echo "startup: node xdut.xgm2.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm3.g1)
let settle_sig    = v(xdut.xgm3.g1)
echo "startup: node xdut.xgm3.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm3.g4)
let settle_sig    = v(xdut.xgm3.g4)
echo "startup: node xdut.xgm3.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm4.g1)
let settle_sig    = v(xdut.xgm4.g1)
echo "startup: node xdut.xgm4.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm4.g4)
let settle_sig    = v(xdut.xgm4.g4)
echo "startup: node xdut.xgm4.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.nbs)
let settle_sig    = v(xdut.nbs)
echo "startup: node xdut.nbs"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.nref)
let settle_sig    = v(xdut.nref)
echo "startup: node xdut.nref"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.int)
let settle_sig    = v(xdut.int)
echo "startup: node xdut.int"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.lp)
let settle_sig    = v(xdut.lp)
echo "startup: node xdut.lp"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(out)
let settle_sig    = v(out)
echo "startup: node out"
.endc
.include measure/settle.ctl

* lp within 50 mV of vcm
.control
let const.settle_tol = 50m
let settle_target = {$startup_op}.v(vcm)
let settle_sig    = v(xdut.lp)
echo "startup: node xdut.lp against vcm"
.endc
.include measure/settle.ctl
.control
let const.settle_tol = 2m
.endc

* ----------------------------------------------------------------------------
* Code 31
* ----------------------------------------------------------------------------

* Every watched node is judged against the operating point of the same
* code and corner, and lp also against vcm.
.control
alterparam code = 31
reset
save v(xdut.xgm1.g1) v(xdut.xgm1.g4) v(xdut.xgm2.g1) v(xdut.xgm2.g4) v(xdut.xgm3.g1) v(xdut.xgm3.g4) v(xdut.xgm4.g1) v(xdut.xgm4.g4) v(xdut.nbs) v(xdut.nref) v(xdut.int) v(xdut.lp) v(out) v(vcm)
op
set startup_op = $curplot
tran 50n 250u uic
echo "startup: code 31"
.endc
.control
let settle_target = {$startup_op}.v(xdut.xgm1.g1)
let settle_sig    = v(xdut.xgm1.g1)
echo "startup: node xdut.xgm1.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm1.g4)
let settle_sig    = v(xdut.xgm1.g4)
echo "startup: node xdut.xgm1.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm2.g1)
let settle_sig    = v(xdut.xgm2.g1)
echo "startup: node xdut.xgm2.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm2.g4)
let settle_sig    = v(xdut.xgm2.g4)
echo "startup: node xdut.xgm2.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm3.g1)
let settle_sig    = v(xdut.xgm3.g1)
echo "startup: node xdut.xgm3.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm3.g4)
let settle_sig    = v(xdut.xgm3.g4)
echo "startup: node xdut.xgm3.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm4.g1)
let settle_sig    = v(xdut.xgm4.g1)
echo "startup: node xdut.xgm4.g1"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.xgm4.g4)
let settle_sig    = v(xdut.xgm4.g4)
echo "startup: node xdut.xgm4.g4"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.nbs)
let settle_sig    = v(xdut.nbs)
echo "startup: node xdut.nbs"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.nref)
let settle_sig    = v(xdut.nref)
echo "startup: node xdut.nref"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.int)
let settle_sig    = v(xdut.int)
echo "startup: node xdut.int"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(xdut.lp)
let settle_sig    = v(xdut.lp)
echo "startup: node xdut.lp"
.endc
.include measure/settle.ctl
.control
let settle_target = {$startup_op}.v(out)
let settle_sig    = v(out)
echo "startup: node out"
.endc
.include measure/settle.ctl

* lp within 50 mV of vcm
.control
let const.settle_tol = 50m
let settle_target = {$startup_op}.v(vcm)
let settle_sig    = v(xdut.lp)
echo "startup: node xdut.lp against vcm"
.endc
.include measure/settle.ctl
.control
let const.settle_tol = 2m
.endc

.control
echo "settle_worst_us: $&const.settle_worst"
.endc
.end

* Duntra start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Settling after supply and reference ramp
* ----------------------------------------------------------------------------

vdd    vdd    0      pwl(0 0 10u {vdd})
iref   vdd    iref   pwl(0 0 10u 10u)
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level}

.include filter_fixture.sp

* ----------------------------------------------------------------------------
* Lowest and highest tail currents
* ----------------------------------------------------------------------------

* Settling is judged on lp and on the level-shifter nodes of one
* transconductor, because the loop holds lp at vcm even while the bypass
* capacitors are still charging.

.control
setplot const
let settle_tol = 2m

alterparam code = 0
reset
save v(xdut.lp) v(xdut.xgm1.g1) v(xdut.xgm1.g4)
tran 50n 250u uic
let settle_sig = v(xdut.lp)
.endc
.include measure/settle.ctl
.control
let settle_sig = v(xdut.xgm1.g1)
.endc
.include measure/settle.ctl
.control
let settle_sig = v(xdut.xgm1.g4)
.endc
.include measure/settle.ctl

.control
alterparam code = 31
reset
save v(xdut.lp) v(xdut.xgm1.g1) v(xdut.xgm1.g4)
tran 50n 250u uic
let settle_sig = v(xdut.lp)
.endc
.include measure/settle.ctl
.control
let settle_sig = v(xdut.xgm1.g1)
.endc
.include measure/settle.ctl
.control
let settle_sig = v(xdut.xgm1.g4)
.endc
.include measure/settle.ctl
.end

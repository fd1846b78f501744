Short-circuit transconductance and level-shifter loops of the ota
* ----------------------------------------------------------------------------
* stability.sp  Transconductance peaking and loop overshoot, codes 0 and 31
* ----------------------------------------------------------------------------

.include ../spice/bias_gen.sp
.include ../spice/trim_dac.sp
.include ../spice/ota.sp
.include ../spice/ota_wells.sp

.param code  = 0
.param vcm   = 0.85
.param ig1   = 0
.param ig4   = 0
.param tstep = 2u

* Trim bits, LSB first
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* ----------------------------------------------------------------------------
* Bias from the filter's own blocks
* ----------------------------------------------------------------------------

vsup   vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg

xbias  vdd 0 iref nref nbs                                    bias_gen
xdac   vdd 0 nref trim0 trim1 trim2 trim3 trim4
+      tail spare2 spare3 spare4                              trim_dac

vt0    trims0 0      {bit0*vdd}
vt1    trims1 0      {bit1*vdd}
vt2    trims2 0      {bit2*vdd}
vt3    trims3 0      {bit3*vdd}
vt4    trims4 0      {bit4*vdd}
rt0    trims0 trim0  1k
rt1    trims1 trim1  1k
rt2    trims2 trim2  1k
rt3    trims3 trim3  1k
rt4    trims4 trim4  1k

* The spare tails sink from the common-mode source, so the DAC carries all
* four currents as it does in the filter
rsp2   cm     spare2 1k
rsp3   cm     spare3 1k
rsp4   cm     spare4 1k

* ----------------------------------------------------------------------------
* Drive, output short and loop steps
* ----------------------------------------------------------------------------

vcm    cm     0      {vcm}
vin    drive  cm     dc 0 ac 1m
rinp   drive  inp    1k
rinn   cm     inn    1k
vout   out    0      {vcm}

xdut   vdd 0 inp inn out tail nbs d1 d4                       ota
xwells vdd 0 tail d1 d4                                      ota_wells

* About 1 % of the 31 nA follower current, with a 10 ns edge
ig1    0      xdut.g1  pwl(0 0 {tstep} 0 {tstep + 10n} {ig1})
ig4    0      xdut.g4  pwl(0 0 {tstep} 0 {tstep + 10n} {ig4})

* The steps move g1 and g4 by tens of microvolts, below the default
* voltage tolerance, so the transient tolerances are tightened.
.options reltol=1e-5 vntol=1n abstol=1e-15

* ----------------------------------------------------------------------------
* Code 0
* ----------------------------------------------------------------------------

.control
setplot const
let peak_worst = 0
let step_worst = 0
let step_at    = 2u
let step_floor = 1u

alterparam code = 0
alterparam ig1 = 0
alterparam ig4 = 0
reset
save v(inp) v(inn) i(vout)
ac dec 50 10k 20meg
echo "stability: code 0"
.endc
.include stability_diagnostics.sp
.include measure/peaking.ctl

.control
alterparam ig1 = 0.3n
reset
save v(xdut.g1)
tran 5n 60u 0 20n
let step_sig = v(xdut.g1)
echo "stability: code 0, step into g1"
.endc
.include measure/overshoot.ctl

.control
alterparam ig1 = 0
alterparam ig4 = 0.3n
reset
save v(xdut.g4)
tran 5n 60u 0 20n
let step_sig = v(xdut.g4)
echo "stability: code 0, step into g4"
.endc
.include measure/overshoot.ctl

* ----------------------------------------------------------------------------
* Code 31
* ----------------------------------------------------------------------------

.control
alterparam code = 31
alterparam ig1 = 0
alterparam ig4 = 0
reset
save v(inp) v(inn) i(vout)
ac dec 50 10k 20meg
echo "stability: code 31"
.endc
.include stability_diagnostics.sp
.include measure/peaking.ctl

.control
alterparam ig1 = 0.3n
reset
save v(xdut.g1)
tran 5n 60u 0 20n
let step_sig = v(xdut.g1)
echo "stability: code 31, step into g1"
.endc
.include measure/overshoot.ctl

.control
alterparam ig1 = 0
alterparam ig4 = 0.3n
reset
save v(xdut.g4)
tran 5n 60u 0 20n
let step_sig = v(xdut.g4)
echo "stability: code 31, step into g4"
.endc
.include measure/overshoot.ctl

.control
echo "gm_peaking_db = $&const.peak_worst"
echo "loop_overshoot_pct = $&const.step_worst"
.endc

.end

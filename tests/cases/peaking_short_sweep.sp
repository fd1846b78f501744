Peaking from a sweep that stops at 10 MHz
* ----------------------------------------------------------------------------
* peaking_short_sweep.sp  Sweep short of 20 MHz, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text sweep ends below 20 MHz

vin   in    0    dc 0 ac 1
r1    in    lp   1k
c1    lp    0    15.9155p

.control
setplot const
let peak_worst = 0
ac dec 50 10k 10meg
let peak_resp = v(lp)
.endc
.include ../../benches/measure/peaking.ctl
.end

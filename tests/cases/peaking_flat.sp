Peaking of a first-order response
* ----------------------------------------------------------------------------
* peaking_flat.sp  RC low-pass at 10 MHz, no peak
* ----------------------------------------------------------------------------
* |H| falls from the first point on, so the peak is the first point and the
* peaking is 0 dB.
* expect peak_db     0  1e-6
* expect peak_worst  0  1e-6

vin   in    0    dc 0 ac 1
r1    in    lp   1k
c1    lp    0    15.9155p

.control
setplot const
let peak_worst = 0
ac dec 50 10k 1g
let peak_resp = v(lp)
.endc
.include ../../benches/measure/peaking.ctl
.control
print peak_db peak_worst
.endc
.end

Worst peaking of two responses, Q of 1 then 0.8
* ----------------------------------------------------------------------------
* peaking_worst_rising.sp  Two biquads in one deck, worst kept
* ----------------------------------------------------------------------------
* Peaking of a biquad is 20 log10(Q/sqrt(1 - 1/(4 Q^2))): 1.2494 dB for
* Q = 1 and 0.2128 dB for Q = 0.8. The worst is 1.2494 dB in either order,
* and peak_db holds the second response's.
* expect peak_db     0.2128  0.002
* expect peak_worst  1.2494  0.002

.param twopi = 6.283185307179586
.param f0 = 10meg  c0 = 10p
.param l0 = {1/((twopi*f0)^2*c0)}
.param ra = {sqrt(l0/c0)/1}  rb = {sqrt(l0/c0)/0.8}

vin   in    0    dc 0 ac 1
r1    in    mida {ra}
l1    mida  lpa  {l0}
c1    lpa   0    {c0}
r2    in    midb {rb}
l2    midb  lpb  {l0}
c2    lpb   0    {c0}

.control
setplot const
let peak_worst = 0
ac dec 200 10k 1g
let peak_resp = v(lpa)
.endc
.include ../../benches/measure/peaking.ctl
.control
ac dec 200 10k 1g
let peak_resp = v(lpb)
.endc
.include ../../benches/measure/peaking.ctl
.control
print peak_db peak_worst
.endc
.end

Least margin of two sweeps, the smaller first
* ----------------------------------------------------------------------------
* least_margin_worst_first.sp  Least of two sweeps, smaller one first
* ----------------------------------------------------------------------------
* Two flat margins, 0.03 V and then 0.12 V. The running least must be 0.03 V
* whichever comes first.
* expect least_margin        0.03  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let least_margin = 1e3
let margin_from  = 1.4
dc vsup 1.2 1.6 0.01
let margin = 0*v(sup) + 0.03
.endc
.include ../../benches/measure/least_margin.ctl
.control
dc vsup 1.2 1.6 0.01
let margin = 0*v(sup) + 0.12
.endc
.include ../../benches/measure/least_margin.ctl
.control
print least_margin
.endc
.end

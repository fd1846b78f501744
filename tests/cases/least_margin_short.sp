Least margin with a margin shorter than the sweep
* ----------------------------------------------------------------------------
* least_margin_short.sp  Garbled margin vector
* ----------------------------------------------------------------------------
* expect error

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let least_margin = 1e3
let margin_from  = 1.4
dc vsup 1.2 1.6 0.01
let margin = vector(5)
.endc
.include ../../benches/measure/least_margin.ctl
.control
print least_margin
.endc
.end

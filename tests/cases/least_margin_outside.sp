Least margin with the window above the sweep
* ----------------------------------------------------------------------------
* least_margin_outside.sp  No swept point in the window
* ----------------------------------------------------------------------------
* expect error

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let least_margin = 1e3
let margin_from  = 1.7
dc vsup 1.2 1.6 0.01
let margin = v(sup) - 1.3
.endc
.include ../../benches/measure/least_margin.ctl
.control
print least_margin
.endc
.end

Least margin of one sweep that falls with the supply
* ----------------------------------------------------------------------------
* least_margin_falling.sp  Margin falling with the supply
* ----------------------------------------------------------------------------
* The margin is 2 (1.65 V - vsup), so the least is 0.1 V at the top of the
* sweep, 1.6 V.
* expect least_margin        0.1  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let least_margin = 1e3
let margin_from  = 1.4
dc vsup 1.2 1.6 0.01
let margin = 2*(1.65 - v(sup))
.endc
.include ../../benches/measure/least_margin.ctl
.control
print least_margin
.endc
.end

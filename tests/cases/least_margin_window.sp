Least margin of one sweep inside the window
* ----------------------------------------------------------------------------
* least_margin_window.sp  Margin rising with the supply
* ----------------------------------------------------------------------------
* The margin is vsup - 1.3 V, so the least from 1.4 V up is 0.1 V at 1.4 V.
* Reading the whole sweep would give -0.1 V and a swapped sign -0.3 V.
* expect least_margin        0.1  1e-6
* expect least_margin:       0.1  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
setplot const
let least_margin = 1e3
let margin_from  = 1.4
dc vsup 1.2 1.6 0.01
let margin = v(sup) - 1.3
.endc
.include ../../benches/measure/least_margin.ctl
.control
print least_margin
.endc
.end

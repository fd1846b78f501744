Copy error with no output current
* ----------------------------------------------------------------------------
* copy_error_missing.sp  copy_output never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector copy_output

vin   a  0  1
rin   a  0  1k

.control
setplot const
let copy_error_worst = 0
op
let copy_input = i(vin)
.endc
.include ../../benches/measure/copy_error.ctl
.end

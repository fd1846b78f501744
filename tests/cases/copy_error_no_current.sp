Copy error of a mirror whose input carries nothing
* ----------------------------------------------------------------------------
* copy_error_no_current.sp  Input branch open, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text carries no current

vin   a  0  1
vout  b  0  1
rout  b  0  1k

.control
setplot const
let copy_error_worst = 0
op
let copy_input  = i(vin)
let copy_output = i(vout)
.endc
.include ../../benches/measure/copy_error.ctl
.end

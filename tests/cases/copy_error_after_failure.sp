Worst copy error after a failed call
* ----------------------------------------------------------------------------
* copy_error_after_failure.sp  A good call, then one without an output
* ----------------------------------------------------------------------------
* The failed second call must take the worst away, so its print fails.
* expect error
* expect no copy_error_worst

vin   a  0  1
rin   a  0  1k
vout  b  0  1.02
rout  b  0  1k

.control
setplot const
let copy_error_worst = 0
op
let copy_input  = i(vin)
let copy_output = i(vout)
.endc
.include ../../benches/measure/copy_error.ctl
.control
op
let copy_input = i(vin)
.endc
.include ../../benches/measure/copy_error.ctl
.control
setplot const
print copy_error_worst
.endc
.end

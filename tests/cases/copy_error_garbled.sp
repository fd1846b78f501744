Copy error with a NaN output current
* ----------------------------------------------------------------------------
* copy_error_garbled.sp  NaN planted in copy_output, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text not a number

vin   a  0  1
rin   a  0  1k

.control
setplot const
let copy_error_worst = 0
op
let copy_input = i(vin)

* Infinity minus infinity is the one way to make a NaN here
let garble = 1e300*1e300
let copy_output = garble - garble
.endc
.include ../../benches/measure/copy_error.ctl
.end

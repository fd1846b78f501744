Copy error of a copy that falls short
* ----------------------------------------------------------------------------
* copy_error_low.sp  0.96 mA against 1.2 mA is a copy 20 % low
* ----------------------------------------------------------------------------
* expect copy_error:       -20  1e-6
* expect copy_error_worst   20  1e-6

vin   a  0  1.2
rin   a  0  1k
vout  b  0  0.96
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
setplot const
print copy_error_worst
.endc
.end

Copy error of two resistor currents
* ----------------------------------------------------------------------------
* copy_error_known.sp  1.05 mA against 1 mA is a copy 5 % high
* ----------------------------------------------------------------------------
* The branch currents of both sources are negative, so a reading that keeps
* their sign or swaps them fails.
* expect copy_error:       5  1e-6
* expect copy_error_worst  5  1e-6

vin   a  0  1
rin   a  0  1k
vout  b  0  1.05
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

Worst copy error of two operating points, the larger second
* ----------------------------------------------------------------------------
* copy_error_worst_second.sp  +1 % first, then -3 %
* ----------------------------------------------------------------------------
* The worst is the larger magnitude, 3 %, whichever call comes first.
* expect copy_error_worst  3  1e-6

.param share = 1.01
vin   a  0  1
rin   a  0  1k
vout  b  0  {share}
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
alterparam share = 0.97
reset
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

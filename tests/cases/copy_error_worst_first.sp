Worst copy error of two operating points, the larger first
* ----------------------------------------------------------------------------
* copy_error_worst_first.sp  -3 % first, then +1 %
* ----------------------------------------------------------------------------
* The worst is the larger magnitude, 3 %, whichever call comes first.
* expect copy_error_worst  3  1e-6

.param share = 0.97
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
alterparam share = 1.01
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

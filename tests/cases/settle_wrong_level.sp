Settling of a node onto the wrong level
* ----------------------------------------------------------------------------
* settle_wrong_level.sp  RC step to 1 V against a target of 0.9 V
* ----------------------------------------------------------------------------
* The node settles cleanly, but 100 mV away from its operating point, so
* the include must fail.
* expect error
* expect text ends outside the band around settle_target

vstep in   0    pwl(0 0 1n 1)
r1    in   out  1k
c1    out  0    1n

.control
setplot const
let settle_tol    = 2m
let settle_target = 0.9
let settle_worst  = 0
tran 10n 20u
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

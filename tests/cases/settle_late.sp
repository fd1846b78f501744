Settling of a signal that moves again late in the run
* ----------------------------------------------------------------------------
* settle_late.sp  RC step, then a 10 mV bump at 18.5 us of a 20 us run
* ----------------------------------------------------------------------------
* The RC step is in its 1 mV band by 3.5 us and ends there, but a 10 mV bump
* from 18.5 to 18.7 us takes it out of the band in the last 10 % of the
* run, so the include must fail.
* expect error
* expect text last 10 %

vstep in   0    pwl(0 0 1n 1 18.5u 1 18.501u 1.01 18.7u 1.01 18.701u 1)
r1    in   out  1k
c1    out  0    0.5n

.control
setplot const
let settle_tol = 1m
let settle_target = 1
let settle_worst = 0
tran 10n 20u
let settle_sig = v(out)
.endc
.include ../../benches/measure/settle.ctl
.end

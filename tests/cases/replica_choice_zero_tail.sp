Replica choice with no sensed tail current
* ----------------------------------------------------------------------------
* replica_choice_zero_tail.sp  Sensed tail of zero at every point
* ----------------------------------------------------------------------------
* Every current is zero, which would make both misses 0/0.
* expect error
* expect text choice_sensed_tail is not positive

vsup  sup  0  1.5
rload sup  0  1k

.control
dc vsup 1.2 1.6 0.01
set choice_label = code0
let choice_fingers      = 2
let choice_sensed_tail  = 0*v(sup)
let choice_sensed_out   = 0*v(sup)
let choice_written_tail = choice_sensed_tail
let choice_written_out  = choice_sensed_out
let choice_finger_tail  = choice_sensed_tail
let choice_finger_out   = choice_sensed_out
.endc
.include ../../benches/measure/replica_choice.ctl
.end

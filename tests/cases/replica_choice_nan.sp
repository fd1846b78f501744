Replica choice with one NaN point in the finger tail
* ----------------------------------------------------------------------------
* replica_choice_nan.sp  NaN planted in the finger tail
* ----------------------------------------------------------------------------
* expect error
* expect text NaN

vsup  sup  0  1.5
rload sup  0  1k

.control
dc vsup 1.2 1.6 0.01
set choice_label = code0
let choice_fingers      = 2
let choice_sensed_tail  = 1u*v(sup)
let choice_sensed_out   = 0.2u*(v(sup) - 1.3)
let choice_written_tail = choice_sensed_tail
let choice_written_out  = choice_sensed_out
let choice_finger_tail  = choice_sensed_tail
let choice_finger_out   = choice_sensed_out
let garble = 1e300*1e300
let choice_finger_tail[20] = garble - garble
.endc
.include ../../benches/measure/replica_choice.ctl
.end

Replica choice with both sets more than 1 % off
* ----------------------------------------------------------------------------
* replica_choice_both_off.sp  Both sets over the 1 % bound
* ----------------------------------------------------------------------------
* The written set reads the tail 18 nA high (0.015 of the least tail of
* 1.2 uA) and the finger set the output 14.4 nA low (0.012). The finger set
* is still named, and the call must fail.
* expect error
* expect text neither replica set matches
* expect text replica_code0: xfinger
* expect written_miss_code0:  0.015  1e-6
* expect finger_miss_code0:   0.012  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
dc vsup 1.2 1.6 0.01
set choice_label = code0
let choice_fingers      = 2
let choice_sensed_tail  = 1u*v(sup)
let choice_sensed_out   = 0.2u*(v(sup) - 1.3)
let choice_written_tail = choice_sensed_tail + 18n
let choice_written_out  = choice_sensed_out
let choice_finger_tail  = choice_sensed_tail
let choice_finger_out   = choice_sensed_out - 14.4n
.endc
.include ../../benches/measure/replica_choice.ctl
.end

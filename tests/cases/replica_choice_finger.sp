Replica choice with the finger set exact and the written set 3 % off
* ----------------------------------------------------------------------------
* replica_choice_finger.sp  Finger set exact, written output 3 % low
* ----------------------------------------------------------------------------
* The written set reads the output current low by 3 % of the sensed tail at
* every point. Its worst miss is then 3 % of 1.6 uA against the least tail
* of 1.2 uA (0.04). The finger set must be kept with its two fingers.
* expect text replica_code0: xfinger
* expect written_miss_code0:  0.04  1e-6
* expect finger_miss_code0:   0     1e-9
* expect fingers:             2     1e-9

vsup  sup  0  1.5
rload sup  0  1k

.control
dc vsup 1.2 1.6 0.01
set choice_label = code0
let choice_fingers      = 2
let choice_sensed_tail  = 1u*v(sup)
let choice_sensed_out   = 0.2u*(v(sup) - 1.3)
let choice_written_tail = choice_sensed_tail
let choice_written_out  = choice_sensed_out - 0.03*choice_sensed_tail
let choice_finger_tail  = choice_sensed_tail
let choice_finger_out   = choice_sensed_out
.endc
.include ../../benches/measure/replica_choice.ctl
.control
echo "fingers: $&fingers"
.endc
.end

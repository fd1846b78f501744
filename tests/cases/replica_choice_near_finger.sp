Replica choice with the finger set 0.8 % off and the written set 2 % off
* ----------------------------------------------------------------------------
* replica_choice_near_finger.sp  Finger set 0.8 % off, written set 2 % off
* ----------------------------------------------------------------------------
* The finger set reads the tail 4.8 nA low and the output 4.8 nA high. Its
* miss is 9.6 nA against the least tail of 1.2 uA (0.008). The written
* set reads the output 24 nA high (0.02). The finger set is kept, and its
* miss is inside the 1 % bound.
* expect text replica_code0: xfinger
* expect written_miss_code0:  0.02   1e-6
* expect finger_miss_code0:   0.008  1e-6
* expect fingers:             2      1e-9

vsup  sup  0  1.5
rload sup  0  1k

.control
dc vsup 1.2 1.6 0.01
set choice_label = code0
let choice_fingers      = 2
let choice_sensed_tail  = 1u*v(sup)
let choice_sensed_out   = 0.2u*(v(sup) - 1.3)
let choice_written_tail = choice_sensed_tail
let choice_written_out  = choice_sensed_out + 24n
let choice_finger_tail  = choice_sensed_tail - 4.8n
let choice_finger_out   = choice_sensed_out + 4.8n
.endc
.include ../../benches/measure/replica_choice.ctl
.control
echo "fingers: $&fingers"
.endc
.end

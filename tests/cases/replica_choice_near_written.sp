Replica choice with the written set 0.8 % off and the finger set 2 % off
* ----------------------------------------------------------------------------
* replica_choice_near_written.sp  Written set 0.8 % off, finger set 2 % off
* ----------------------------------------------------------------------------
* The written set reads the tail 4.8 nA high and the output 4.8 nA low. Its
* miss is 9.6 nA against the least tail of 1.2 uA (0.008). The finger
* set reads the tail 24 nA low (0.02). The written set is kept, and its
* miss is inside the 1 % bound.
* expect text replica_code0: xreplica
* expect written_miss_code0:  0.008  1e-6
* expect finger_miss_code0:   0.02   1e-6
* expect fingers:             1      1e-9

vsup  sup  0  1.5
rload sup  0  1k

.control
dc vsup 1.2 1.6 0.01
set choice_label = code0
let choice_fingers      = 2
let choice_sensed_tail  = 1u*v(sup)
let choice_sensed_out   = 0.2u*(v(sup) - 1.3)
let choice_written_tail = choice_sensed_tail + 4.8n
let choice_written_out  = choice_sensed_out - 4.8n
let choice_finger_tail  = choice_sensed_tail - 24n
let choice_finger_out   = choice_sensed_out
.endc
.include ../../benches/measure/replica_choice.ctl
.control
echo "fingers: $&fingers"
.endc
.end

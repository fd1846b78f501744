Replica choice with the written set exact and the finger set 3 % high
* ----------------------------------------------------------------------------
* replica_choice_written.sp  Written set exact, finger set 3 % high
* ----------------------------------------------------------------------------
* The sensed tail rises from 1.2 to 1.6 uA over the sweep and the sensed
* output runs from -20 to 60 nA. The finger set reads the tail 3 % high at
* every point. Its worst miss is then 3 % of 1.6 uA against the least tail
* of 1.2 uA (0.04). The written set must be kept with one finger.
* expect text replica_code0: xreplica
* expect written_miss_code0:  0     1e-9
* expect finger_miss_code0:   0.04  1e-6
* expect fingers:             1     1e-9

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
let choice_finger_tail  = 1.03*choice_sensed_tail
let choice_finger_out   = choice_sensed_out
.endc
.include ../../benches/measure/replica_choice.ctl
.control
echo "fingers: $&fingers"
.endc
.end

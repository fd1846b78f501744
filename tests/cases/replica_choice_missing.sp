Replica choice with no finger output current in the second sweep
* ----------------------------------------------------------------------------
* replica_choice_missing.sp  Second call without the finger output current
* ----------------------------------------------------------------------------
* The first sweep keeps the finger set, as in replica_choice_finger.sp. The
* second sweep has no finger output current, as when a let names a device
* that the run did not save. It must fail and leave no set named, rather
* than hand on the first sweep's choice.
* expect error
* expect text no vector choice_finger_out
* expect text replica_code0: xfinger
* expect replica_named:  0  1e-9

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
dc vsup 1.2 1.6 0.01
set choice_label = code31
let choice_fingers      = 2
let choice_sensed_tail  = 1u*v(sup)
let choice_sensed_out   = 0.2u*(v(sup) - 1.3)
let choice_written_tail = choice_sensed_tail
let choice_written_out  = choice_sensed_out
let choice_finger_tail  = choice_sensed_tail
.endc
.include ../../benches/measure/replica_choice.ctl
.control
set replica_named = "$?replica"
echo "replica_named: $replica_named"
.endc
.end

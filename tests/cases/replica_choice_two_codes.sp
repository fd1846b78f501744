Replica choice called twice inside one loop, as the headroom bench calls it
* ----------------------------------------------------------------------------
* replica_choice_two_codes.sp  Finger set at code 0, written at code 31
* ----------------------------------------------------------------------------
* The loop runs on through the include, as in the headroom bench. At code 0
* the written output is 3 % of the tail low and at code 31 the finger tail
* is 3 % high. Each misses by 0.04 against the least tail of 1.2 uA.
* The finger set must be kept at code 0 and the written set at code 31, and
* fingers must follow.
* expect text replica_code0: xfinger
* expect text replica_code31: xreplica
* expect fingers_code0:        2     1e-9
* expect fingers_code31:       1     1e-9
* expect written_miss_code0:   0.04  1e-6
* expect finger_miss_code0:    0     1e-9
* expect written_miss_code31:  0     1e-9
* expect finger_miss_code31:   0.04  1e-6

vsup  sup  0  1.5
rload sup  0  1k

.control
foreach code 0 31
  dc vsup 1.2 1.6 0.01
  let late = $code gt 0
  set choice_label = code$code
  let choice_fingers      = 2
  let choice_sensed_tail  = 1u*v(sup)
  let choice_sensed_out   = 0.2u*(v(sup) - 1.3)
  let choice_written_tail = choice_sensed_tail
  let choice_written_out  = choice_sensed_out - 0.03*choice_sensed_tail*(1 - late)
  let choice_finger_tail  = choice_sensed_tail*(1 + 0.03*late)
  let choice_finger_out   = choice_sensed_out
.endc
.include ../../benches/measure/replica_choice.ctl
.control
  echo "fingers_code{$code}: $&fingers"
end
.endc
.end

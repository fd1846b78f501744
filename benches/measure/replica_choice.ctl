* ----------------------------------------------------------------------------
* replica_choice.ctl  Replica set whose currents match the sensed ota
* ----------------------------------------------------------------------------
.control

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* A failed call leaves no set named, so the bench cannot go on with the set
* that the previous code chose.
set replica_choice_have = "$?replica"
if $replica_choice_have = 1
  unset replica
end
set replica_choice_have = "$?&fingers"
if $replica_choice_have = 1
  unlet fingers
end
repeat 1

  set replica_choice_have = "$?choice_label"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no variable choice_label"
    break
  end
  set replica_choice_have = "$?&choice_sensed_tail"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no vector choice_sensed_tail"
    break
  end
  set replica_choice_have = "$?&choice_sensed_out"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no vector choice_sensed_out"
    break
  end
  set replica_choice_have = "$?&choice_written_tail"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no vector choice_written_tail"
    break
  end
  set replica_choice_have = "$?&choice_written_out"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no vector choice_written_out"
    break
  end
  set replica_choice_have = "$?&choice_finger_tail"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no vector choice_finger_tail"
    break
  end
  set replica_choice_have = "$?&choice_finger_out"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no vector choice_finger_out"
    break
  end
  set replica_choice_have = "$?&choice_fingers"
  if $replica_choice_have = 0
    echo "Error: replica_choice: no vector choice_fingers"
    break
  end

  let replica_choice_count = length(choice_sensed_tail)
  if length(choice_sensed_out) ne replica_choice_count or length(choice_written_tail) ne replica_choice_count or length(choice_written_out) ne replica_choice_count
    echo "Error: replica_choice: the written set or the sensed output does not match the sensed tail in length"
    break
  end
  if length(choice_finger_tail) ne replica_choice_count or length(choice_finger_out) ne replica_choice_count
    echo "Error: replica_choice: the finger set does not match the sensed tail in length"
    break
  end
  if length(choice_fingers) ne 1
    echo "Error: replica_choice: choice_fingers is not a single value"
    break
  end

  * NaN fails every comparison, so it fails these too
  let replica_choice_finite = vecmin(abs(choice_sensed_tail) le 1e300) * vecmin(abs(choice_sensed_out) le 1e300)
  let replica_choice_finite = replica_choice_finite * vecmin(abs(choice_written_tail) le 1e300) * vecmin(abs(choice_written_out) le 1e300)
  let replica_choice_finite = replica_choice_finite * vecmin(abs(choice_finger_tail) le 1e300) * vecmin(abs(choice_finger_out) le 1e300)
  if replica_choice_finite eq 0
    echo "Error: replica_choice: an input current holds NaN or infinite points"
    break
  end
  if (choice_fingers ge 1) eq 0 or (abs(choice_fingers) le 1e300) eq 0
    echo "Error: replica_choice: choice_fingers is not a finger count"
    break
  end
  if vecmin(choice_sensed_tail) le 0
    echo "Error: replica_choice: choice_sensed_tail is not positive"
    break
  end

  * ----------------------------------------------------------------------------
  * Worst miss of each set
  * ----------------------------------------------------------------------------

  let replica_choice_least   = vecmin(choice_sensed_tail)
  let replica_choice_written = vecmax(abs(choice_written_tail - choice_sensed_tail) + abs(choice_written_out - choice_sensed_out)) / replica_choice_least
  let replica_choice_finger  = vecmax(abs(choice_finger_tail - choice_sensed_tail) + abs(choice_finger_out - choice_sensed_out)) / replica_choice_least

  * ----------------------------------------------------------------------------
  * Closer set
  * ----------------------------------------------------------------------------

  * A tie keeps the written set. The right set misses by up to 0.5 % at
  * sf_cold, 70 C and code 31 even where it equals the ota's own devices, so
  * the bound is 1 % of the least sensed tail.
  if replica_choice_finger lt replica_choice_written
    set replica = xfinger
    let fingers = choice_fingers
    let replica_choice_miss = replica_choice_finger
  else
    set replica = xreplica
    let fingers = 1
    let replica_choice_miss = replica_choice_written
  end

  echo "replica_{$choice_label}: $replica"
  echo "written_miss_{$choice_label}: $&replica_choice_written"
  echo "finger_miss_{$choice_label}: $&replica_choice_finger"

  * The closer set stays named after this error, so the bench still prints
  * its figures and the Error line voids the run.
  if replica_choice_miss gt 10m
    echo "Error: replica_choice: neither replica set matches the sensed ota currents at $choice_label"
  end
end

.endc

* Duntra supply current at the trimmed code
* ----------------------------------------------------------------------------
* supply.sp  Supply current with bias and reference
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

.include measure/trim.ctl
.control
save i(vdd)
tran 20n 20u

* iref and its source resistor hang on vdd, so i(vdd) includes the reference.
* The average is taken on a uniform grid, so it is weighted by time.
linearize i(vdd)
let window = time ge 10u
let points = mean(window)*length(window)
if points < 100
  echo "Error: supply: too few points in the averaging window"
else
  let idd_ua = -mean(i(vdd)*window)/mean(window)*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end

Supply current over uneven steps
* ----------------------------------------------------------------------------
* supply_current_uneven.sp  Dense steps at no load, sparse ones at 100 uA
* ----------------------------------------------------------------------------
* 101 points 50 ns apart draw nothing from 10 to 15 us, then five points
* 1 us apart draw 100 uA from 16 to 20 us. Weighted by time the mean is
* 45 uA, where a mean of the points would read about 5 uA.
* expect idd_ua  45  1e-6

* ngspice reads no deck without an element, and exits 1 after a batch
* run without an analysis
vdummy  a  0  1
rdummy  a  0  1k

.control
op
setplot new
let time          = vector(107)
let supply_branch = vector(107)*0
let time[0]       = 0
let supply_branch[0] = -500u
let k = 1
repeat 101
  let time[k] = 10u + (k - 1)*50n
  let k = k + 1
end
repeat 5
  let time[k] = 16u + (k - 102)*1u
  let supply_branch[k] = -100u
  let k = k + 1
end
let supply_from = 10u
.endc
.include ../../benches/measure/supply_current.ctl
.end

Peaking with no response vector
* ----------------------------------------------------------------------------
* peaking_missing.sp  Missing peak_resp must be refused
* ----------------------------------------------------------------------------
* expect error

vin   in    0    dc 0 ac 1
r1    in    lp   1k
c1    lp    0    15.9155p

.control
setplot const
let peak_worst = 0
ac dec 50 10k 1g
.endc
.include ../../benches/measure/peaking.ctl
.control
print peak_db peak_worst
.endc
.end

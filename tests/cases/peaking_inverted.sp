Peaking of a response with the wrong sign
* ----------------------------------------------------------------------------
* peaking_inverted.sp  Inverted RC response must be refused
* ----------------------------------------------------------------------------
* An inverted transconductance has a negative first point, and its peaking
* would read as a good 0 dB.
* expect error

vin   in    0    dc 0 ac 1
r1    in    lp   1k
c1    lp    0    15.9155p

.control
setplot const
let peak_worst = 0
ac dec 50 10k 1g
let peak_resp = -v(lp)
.endc
.include ../../benches/measure/peaking.ctl
.control
print peak_db peak_worst
.endc
.end

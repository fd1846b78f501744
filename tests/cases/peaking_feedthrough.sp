Peaking of a transconductance with capacitive feedthrough
* ----------------------------------------------------------------------------
* peaking_feedthrough.sp  gm pole at 5 MHz, feedthrough equal to gm at 200 MHz
* ----------------------------------------------------------------------------
* The current into a short is gm/(1 + s/wp) + s Cf, with fp = 5 MHz and
* Cf = gm/(2 pi 200 MHz). |H| falls from the first point up to 20 MHz, so
* the peaking is 0 dB, and rises to 14.0 dB above the first point at 1 GHz,
* which a reading over the whole sweep would take as peaking.
* expect peak_db     0  1e-6
* expect peak_worst  0  1e-6

.param twopi = 6.283185307179586
.param fp = 5meg  cp = {1/(twopi*fp)}  cf = {1/(twopi*200meg)}

vin    in     0      dc 0 ac 1
gpair  0      pole   in    0     1
rpole  pole   0      1
cpole  pole   0      {cp}
gout   short  0      pole  0     1
cfeed  in     short  {cf}
vshort short  0      0

.control
setplot const
let peak_worst = 0
ac dec 50 10k 1g
let peak_resp = -i(vshort)
.endc
.include ../../benches/measure/peaking.ctl
.control
print peak_db peak_worst
.endc
.end

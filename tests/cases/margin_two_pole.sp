Phase margin of a two-pole loop with loaded break
* ----------------------------------------------------------------------------
* margin_two_pole.sp  T = 100/((1 + s/p1)(1 + s/p2)), 100 kHz and 10 MHz
* ----------------------------------------------------------------------------
* An inverting gain of 150 and two buffered poles drive x through 10 kOhm,
* and x is loaded by 20 kOhm, so T = 150 (2/3)/((1 + s/p1)(1 + s/p2)).
* The break sits between the 10 kOhm and the 20 kOhm, where neither side is
* ideal, so the voltage or the current injection alone is wrong and only
* their combination returns T. |T| = 1 at fu = 7.8611 MHz, where
* PM = 180 - atan(fu/p1) - atan(fu/p2) = 52.558 degrees.
* expect loop_pm_deg:    52.558  0.05
* expect loop_fu_mhz:     7.861  0.01
* expect loop_gain_db:   40.000  0.01
* expect pm_deg          52.558  0.05

.param twopi = 6.283185307179586
.param p1 = 100k  p2 = 10meg  rp = 1k
.param vz = 0  iz = 0

ea    a    0    x    0    -150
r1    a    b    {rp}
c1    b    0    {1/(twopi*p1*rp)}
eb    b2   0    b    0    1
r2    b2   c    {rp}
c2    c    0    {1/(twopi*p2*rp)}
ec    d    0    c    0    1
rout  d    y    10k
vbrk  x    y    dc 0 ac {vz}
ibrk  0    x    dc 0 ac {iz}
rin   x    0    20k

.control
alterparam vz = 1
alterparam iz = 0
reset
ac dec 100 1k 1g
let tv = -v(y)/v(x)
set vplot = $curplot

alterparam vz = 0
alterparam iz = 1
reset
ac dec 100 1k 1g
let loop_tv = {$vplot}.tv
let loop_ti = i(vbrk)/(1 - i(vbrk))
.endc
.include ../../benches/measure/margin.ctl
.control
let pm_deg = const.loop_pm
print pm_deg
.endc
.end

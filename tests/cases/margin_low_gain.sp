Phase margin of a loop whose gain stays below one
* ----------------------------------------------------------------------------
* margin_low_gain.sp  T = 0.5/((1 + s/p1)(1 + s/p2)), no unity crossing
* ----------------------------------------------------------------------------
* The loop of margin_two_pole.sp with a gain of 0.75 in place of 150, so
* |T| never reaches one and no margin exists.
* expect error
* expect text below one at the first point

.param twopi = 6.283185307179586
.param p1 = 100k  p2 = 10meg  rp = 1k
.param vz = 0  iz = 0

ea    a    0    x    0    -0.75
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
.end

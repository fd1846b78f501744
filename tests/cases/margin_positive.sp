Phase margin of a loop with the wrong sign
* ----------------------------------------------------------------------------
* margin_positive.sp  The loop of margin_two_pole.sp with a gain of +150
* ----------------------------------------------------------------------------
* The amplifier no longer inverts, so T is negative at low frequency and the
* loop is positive feedback, which has no phase margin.
* expect error
* expect text not negative feedback

.param twopi = 6.283185307179586
.param p1 = 100k  p2 = 10meg  rp = 1k
.param vz = 0  iz = 0

ea    a    0    x    0    150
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

Phase margin with no current injection result
* ----------------------------------------------------------------------------
* margin_missing.sp  loop_ti never made, so the include must fail
* ----------------------------------------------------------------------------
* expect error
* expect text no vector loop_ti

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
.endc
.include ../../benches/measure/margin.ctl
.end

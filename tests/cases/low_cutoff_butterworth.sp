Cutoff of a second-order Butterworth low-pass
* ----------------------------------------------------------------------------
* low_cutoff_butterworth.sp  RLC low-pass, 2 MHz and Q = 0.7071
* ----------------------------------------------------------------------------
* expect low_cutoff_khz  2000  2

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}

.control
ac dec 50 100 100meg
let cutoff_sig = v(lp)
.endc
.include ../../benches/measure/low_cutoff.ctl
.end

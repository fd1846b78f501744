Cutoff read after a failed second response
* ----------------------------------------------------------------------------
* response_stale_cutoff.sp  Good Butterworth response, then a garbled one
* ----------------------------------------------------------------------------
* The first call measures a Butterworth biquad at 2 MHz and leaves fc_hz.
* The second call fails on a NaN, and a read of fc_hz after it, made as the
* range bench makes it, must find nothing rather than the first cutoff.
*   gain_db     = -10 log10(1 + 0.05^4)                        =  0.00000
*   fc_mhz      = 2 (2 (1 + 0.05^4) - 1)^(1/4)                 =  2.00001
*   peaking_db  = 0
*   atten_8m_db = 10 log10((1 + 4^4)/(1 + 0.05^4))             = 24.09930
*   q           = Q                                            =  0.70711
* expect error
* expect text no cutoff at the second response
* expect gain_db       0.0000   0.002
* expect fc_mhz        2.0000   0.002
* expect peaking_db    0.0000   0.002
* expect atten_8m_db  24.0993   0.01
* expect q             0.7071   0.001

.param twopi = 6.283185307179586
.param f0 = 2meg  q0 = 0.7071067811865476  c0 = 100p
.param l0 = {1/((twopi*f0)^2*c0)}  r0 = {sqrt(l0/c0)/q0}

vin   in   0    dc 0 ac 1
r1    in   mid  {r0}
l1    mid  lp   {l0}
c1    lp   0    {c0}

.control
ac dec 100 10k 40meg
let resp_out  = v(lp)
let resp_core = v(lp)
.endc
.include ../../benches/measure/response.ctl

.control
ac dec 100 10k 40meg
let resp_out  = v(lp)
let resp_core = v(lp)
let garble = 1e300*1e300
let resp_out[200] = garble - garble
.endc
.include ../../benches/measure/response.ctl

.control
setplot const
set stale_have = "$?&fc_hz"
if $stale_have = 0
  echo "Error: no cutoff at the second response"
else
  let fc_second_mhz = fc_hz/1e6
  echo "fc_second_mhz = $&fc_second_mhz"
end
.endc
.end

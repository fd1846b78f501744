* Duntra trim pin thresholds, pull-down current and input capacitance
* ----------------------------------------------------------------------------
* input_levels.sp  Input levels of the trim pins
* ----------------------------------------------------------------------------

* trim0 is swept up and down as a slow triangle, and the other pins are low.
* Every pin has the same buffer.
vdd    vdd    0      {vdd}
iref   vdd    iref   10u
vpin   trim0  0      dc 0 ac 1 pwl(0 0 10u 0 110u {vdd} 120u {vdd} 220u 0)
vlow   low    0      0
vtail  tail   0      0.3

xbias  vdd 0 iref nref nbs                                     bias_gen
xdac   vdd 0 nref trim0 low low low low tail tail tail tail    trim_dac

* ----------------------------------------------------------------------------
* Thresholds and pull-down current
* ----------------------------------------------------------------------------

.control
save vdd trim0 xdac.trim0_set i(vpin)
tran 20n 220u
let half = v(vdd)[0]/2
meas tran rising_v  find v(trim0) when v(xdac.trim0_set)=$&half rise=1
meas tran falling_v find v(trim0) when v(xdac.trim0_set)=$&half fall=1
meas tran pull_current find i(vpin) at=115u
let hysteresis_mv = (rising_v - falling_v)*1e3
let pull_ua = -pull_current*1e6
echo "hysteresis_mv = $&hysteresis_mv"
echo "pull_ua = $&pull_ua"
let high = v(vdd)[0]
set pin_high = "$&high"

* ----------------------------------------------------------------------------
* Input capacitance, pin low and high
* ----------------------------------------------------------------------------

alter vpin dc = 0
ac lin 3 1meg 2meg
let pin_current = imag(i(vpin))
let cin_low_ff = abs(pin_current[0])/(2*pi*1meg)*1e15
echo "cin_low_ff = $&cin_low_ff"
alter vpin dc = $pin_high
ac lin 3 1meg 2meg
let pin_current = imag(i(vpin))
let cin_high_ff = abs(pin_current[0])/(2*pi*1meg)*1e15
echo "cin_high_ff = $&cin_high_ff"
.endc
.end

* Duntra nref with one trim pin at mid-supply or open
* ----------------------------------------------------------------------------
* input_pins.sp  nref shift from a trim pin at vdd/2 or open
* ----------------------------------------------------------------------------

* Every case is a bias generator and trim DAC of its own on one supply ramp,
* so one transient covers all sixteen. xdrive has every pin driven low
* through its 1 kOhm. Each xmid case puts one pin at vdd/2 through 1 kOhm,
* which its Schmitt trigger reads as 0 from power-up. Each xheld case drives
* one pin high and drops it to vdd/2 at 20 us, so that its bit stays set.
* Each xopen case leaves one pin on its 50 fF of wire to vdd and a 1 POhm
* leak to vdd, which both work against the pull-down.
vdd    vdd    0      dc {vdd} pwl(0 0 10u {vdd})
vtail  tail   0      0.3

.subckt pins_case vdd tail nref
+ level0=0 level1=0 level2=0 level3=0 level4=0
+ source0=1k source1=1k source2=1k source3=1k source4=1k
+ drop0=0 drop1=0 drop2=0 drop3=0 drop4=0

iref   vdd    iref   dc 10u pwl(0 0 10u 10u)
rref   vdd    iref   10meg
xbias  vdd 0 iref nref nbs                                     bias_gen
xdac   vdd 0 nref trim0 trim1 trim2 trim3 trim4
+      tail tail tail tail                                     trim_dac

* Pin drivers
b0     drive0 0      v = ({level0} - {drop0}*u(time - 20u))*v(vdd)
b1     drive1 0      v = ({level1} - {drop1}*u(time - 20u))*v(vdd)
b2     drive2 0      v = ({level2} - {drop2}*u(time - 20u))*v(vdd)
b3     drive3 0      v = ({level3} - {drop3}*u(time - 20u))*v(vdd)
b4     drive4 0      v = ({level4} - {drop4}*u(time - 20u))*v(vdd)
r0     drive0 trim0  {source0}
r1     drive1 trim1  {source1}
r2     drive2 trim2  {source2}
r3     drive3 trim3  {source3}
r4     drive4 trim4  {source4}
c0     trim0  vdd    50f
c1     trim1  vdd    50f
c2     trim2  vdd    50f
c3     trim3  vdd    50f
c4     trim4  vdd    50f
.ends pins_case

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

xdrive vdd tail nref_drive pins_case

xmid0  vdd tail nref_mid0  pins_case level0=0.5
xmid1  vdd tail nref_mid1  pins_case level1=0.5
xmid2  vdd tail nref_mid2  pins_case level2=0.5
xmid3  vdd tail nref_mid3  pins_case level3=0.5
xmid4  vdd tail nref_mid4  pins_case level4=0.5

xheld0 vdd tail nref_held0 pins_case level0=1 drop0=0.5
xheld1 vdd tail nref_held1 pins_case level1=1 drop1=0.5
xheld2 vdd tail nref_held2 pins_case level2=1 drop2=0.5
xheld3 vdd tail nref_held3 pins_case level3=1 drop3=0.5
xheld4 vdd tail nref_held4 pins_case level4=1 drop4=0.5

xopen0 vdd tail nref_open0 pins_case level0=1 source0=1e15
xopen1 vdd tail nref_open1 pins_case level1=1 source1=1e15
xopen2 vdd tail nref_open2 pins_case level2=1 source2=1e15
xopen3 vdd tail nref_open3 pins_case level3=1 source3=1e15
xopen4 vdd tail nref_open4 pins_case level4=1 source4=1e15

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------

* The transient starts from zero on every node with the supply, since an
* operating point could settle a Schmitt trigger between its states.
.control
set start = $curplot
set rails_nodes = ( nref_drive nref_mid0 nref_mid1 nref_mid2 nref_mid3 nref_mid4 nref_held0 nref_held1 nref_held2 nref_held3 nref_held4 nref_open0 nref_open1 nref_open2 nref_open3 nref_open4 )
setplot const
let rails_from  = 30u
let rails_guard = 50m
setplot $start

save vdd $rails_nodes xmid0.xdac.trim0_set xmid1.xdac.trim1_set xmid2.xdac.trim2_set xmid3.xdac.trim3_set xmid4.xdac.trim4_set xheld0.xdac.trim0_set xheld1.xdac.trim1_set xheld2.xdac.trim2_set xheld3.xdac.trim3_set xheld4.xdac.trim4_set xopen0.xdac.trim0_set xopen1.xdac.trim1_set xopen2.xdac.trim2_set xopen3.xdac.trim3_set xopen4.xdac.trim4_set
tran 200n 40u uic
let rails_supply = v(vdd)[length(v(vdd)) - 1]
.endc
.include measure/rails.ctl

* ----------------------------------------------------------------------------
* Shift against the driven case
* ----------------------------------------------------------------------------

.control
let nref_levels = const.rails_levels
let nref_shifts = abs(nref_levels - nref_levels[0])
let nref_shift_mv = vecmax(nref_shifts)*1e3
echo "nref_shift_mv = $&nref_shift_mv"

* Where the pin at mid-supply or open lands, as diagnostics
let last = length(time) - 1
foreach case mid0 mid1 mid2 mid3 mid4 held0 held1 held2 held3 held4 open0 open1 open2 open3 open4
  let level = v(nref_$case)[last]
  let shift_uv = (level - nref_levels[0])*1e6
  echo "input_pins: $case moves nref by $&shift_uv uV"
end
foreach line xmid0.xdac.trim0_set xmid1.xdac.trim1_set xmid2.xdac.trim2_set xmid3.xdac.trim3_set xmid4.xdac.trim4_set xheld0.xdac.trim0_set xheld1.xdac.trim1_set xheld2.xdac.trim2_set xheld3.xdac.trim3_set xheld4.xdac.trim4_set xopen0.xdac.trim0_set xopen1.xdac.trim1_set xopen2.xdac.trim2_set xopen3.xdac.trim3_set xopen4.xdac.trim4_set
  let level = v($line)[last]
  echo "input_pins: $line at $&level V"
end
.endc
.end

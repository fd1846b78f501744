* Duntra pin levels at the operating point
* ----------------------------------------------------------------------------
* pin_levels.sp  DC levels and currents of the filter's pins
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level}

.include filter_fixture.sp

* Levels are taken at the end of a 30 us transient from a settled start,
* since a failed operating point would fall back to a transient silently.
* The code is the fixture's, 10, as no level here depends on the trim.
.control
save v(out) v(iref) v(xdut.lp) v(xdut.int) i(vdd)
tran 0.1u 30u
let last = length(time) - 1
let out_v     = v(out)[last]
let lp_v      = v(xdut.lp)[last]
let int_v     = v(xdut.int)[last]
let iref_v    = v(iref)[last]
let supply_ua = -i(vdd)[last] * 1e6
echo "out_v = $&out_v"
echo "lp_v = $&lp_v"
echo "int_v = $&int_v"
echo "iref_v = $&iref_v"
echo "supply_ua = $&supply_ua"
.endc
.end

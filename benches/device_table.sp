* Duntra transconductor device table
* ----------------------------------------------------------------------------
* device_table.sp  Operating points of one transconductor in the filter
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level}

.include filter_fixture.sp

* Prints a table for the design notes. Its figures, the count of device
* lines and the largest junction share of the mirror pfets, are read by no
* row. gm3 is taken because its inputs sit on int and vcm, its output on lp.

.control
* Devices and their kit models, in the same order. The @ path is built as
* a string because ngspice does not expand a variable inside a vector name.
set devs   = ( xm1 xm2 xm4 xm5 xm3 xm6 xm7 xm8 xm9 xm10 )
set models = ( pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt nfet_01v8_lvt )
let lines = 0
let junction_pct = 0
foreach run_code 0 8 31
  alterparam code = $run_code
  reset
  op
  let k = 1
  while k le $#devs
    set dev = $devs[$&k]
    set model = $models[$&k]
    set base = "@m.xdut.xgm3.{$dev}.msky130_fd_pr__{$model}"
    set q_vth = "{$base}[vth]"
    set q_vgs = "{$base}[vgs]"
    set q_vds = "{$base}[vds]"
    set q_vdsat = "{$base}[vdsat]"
    set q_id = "{$base}[id]"
    set q_ibs = "{$base}[ibs]"
    set q_ibd = "{$base}[ibd]"
    let vth   = abs($q_vth)
    let vgs   = abs($q_vgs)
    let vds   = abs($q_vds)
    let vdsat = abs($q_vdsat)
    let id    = abs($q_id)*1e6
    let ibs   = $q_ibs*1e9
    let ibd   = $q_ibd*1e9
    let below = (vth - vgs)*1e3
    echo "device: code $run_code $dev vth $&vth vgs $&vgs vds $&vds vdsat $&vdsat id_ua $&id ibs_na $&ibs ibd_na $&ibd vth_minus_vgs_mv $&below"

    * junction share of the mirror pfets, whose wells sit on d1 and d4
    if k le 4
      let share = 100*(abs(ibs) + abs(ibd))/(id*1e3)
      if share gt junction_pct
        let junction_pct = share
      end
    end
    let k = k + 1
    let lines = lines + 1
  end
end
echo "device_lines = $&lines"
echo "junction_pct = $&junction_pct"
.endc
.end

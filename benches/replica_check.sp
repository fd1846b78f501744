Replica transistors of the headroom bench against the ota's own devices
* ----------------------------------------------------------------------------
* replica_check.sp  Replica readings beside direct ota probes
* ----------------------------------------------------------------------------

* The ota's own devices exist only in a schematic run (--schematic). On an
* extracted ota the direct probes are missing and the run fails. Only the
* set written as the schematic is compared, because the one-finger set
* matches the schematic devices at tt alone.

.include ../spice/bias_gen.sp
.include ../spice/trim_dac.sp
.include ../spice/ota.sp
.include ../spice/ota_wells.sp
.include ota_replica.sp
.include headroom_circuit.sp

.save v(vdd)

.control
set stems = ( xm1.msky130_fd_pr__pfet_01v8 xm2.msky130_fd_pr__pfet_01v8 xm4.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm3.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8_lvt xm10.msky130_fd_pr__nfet_01v8_lvt )

setplot const
let voltage_error = 0
let current_error = 0
let compared      = 0

foreach code 0 31
  alterparam code = $code
  reset

  * Saves follow the reset, which drops them
  foreach stem $stems
    foreach figure vds vdsat vgs vth id
      save @m.xreplica.{$stem}[{$figure}]
      save @m.xdut.{$stem}[{$figure}]
    end
  end

  dc vsup 1.4 1.6 0.2

  * Both figures at every point
  let k = 0
  let n = length(v(vdd))
  while k < n
    let supply = v(vdd)[k]
    foreach stem $stems
      foreach figure vds vdsat vgs vth
        let replica = @m.xreplica.{$stem}[{$figure}]
        let direct  = @m.xdut.{$stem}[{$figure}]
        let replica_value = replica[k]
        let direct_value  = direct[k]
        let error = abs(replica_value - direct_value)*1e3
        if error gt const.voltage_error
          let const.voltage_error = error
        end
        let const.compared = const.compared + 1
        echo "code $code, $&supply V, {$stem} {$figure}: replica $&replica_value, ota $&direct_value"
      end
      let replica = @m.xreplica.{$stem}[id]
      let direct  = @m.xdut.{$stem}[id]
      let replica_value = replica[k]
      let direct_value  = direct[k]
      let error = abs(replica_value - direct_value)/abs(direct_value)*100
      if error gt const.current_error
        let const.current_error = error
      end
      let const.compared = const.compared + 1
      echo "code $code, $&supply V, {$stem} id: replica $&replica_value, ota $&direct_value"
    end
    let k = k + 1
  end
end

* Largest differences
* 200 readings are expected, five figures of ten devices at two supplies and
* two codes. Fewer means a sweep or probe went missing.
setplot const
if compared ne 200
  echo "Error: replica_check: $&compared readings compared, 200 expected"
else
  echo "replica_voltage_error_mv = $&voltage_error"
  echo "replica_current_error_pct = $&current_error"
end
.endc

.end

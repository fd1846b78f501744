#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop_margins.tcl  Runs the loop margin deck at one corner
# ----------------------------------------------------------------------------

# signoff starts this in the project's root. SIGNOFF_NETLIST holds its copy
# of spice/ota.sp (or the extracted ota once the layout key is set), from
# which the probed copy is written. Only figure and diagnostic lines reach
# stdout, because signoff reads every "name = value" line there as a figure.

set root   [pwd]
set folder $env(SIGNOFF_DIR)
set deck   [file join $root benches loop_margins.sp]

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

if {[catch {exec tclsh [file join $root benches probe_ota.tcl] \
                $env(SIGNOFF_NETLIST) [file join $folder ota_probed.sp]} message]} {
    puts stderr "loop_margins: $message"
    exit 1
}

set channel [open [file join $folder corner.sp] w]
puts $channel ".include $env(SIGNOFF_HEADER)"
close $channel

set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
puts $channel "setcs sourcepath = ( \$sourcepath '[file join $root benches]' )"
close $channel

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

set env(SPICE_USERINIT_DIR) $folder
cd $folder
set status [catch {exec ngspice -b $deck 2>@1} log]
cd $root

set channel [open [file join $folder ngspice.log] w]
puts $channel $log
close $channel

# ngspice -b exits 0 after most errors, so the log decides
set failed $status
foreach line [split $log \n] {
    if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|Timestep too small|no such command|Undefined parameter|Unable to open input file} $line]} {
        puts stderr "loop_margins: $line"
        set failed 1
    }
}

foreach line [split $log \n] {
    if {[regexp {^(pm_g[14]_code\d+_deg) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
    } elseif {[regexp {^(loop_margins|loop_gain_db|loop_fu_mhz|loop_pm_deg):\s+(.*)$} $line]} {
        puts $line
    }
}
exit $failed

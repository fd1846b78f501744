#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# probe_ota.tcl  Writes the ota with its loops opened at g1 and g4
# ----------------------------------------------------------------------------

# usage: tclsh benches/probe_ota.tcl spice/ota.sp OUTPUT
#
# The pfet gates on g1 and on g4 move to the new ports g1_load and g4_load,
# and everything else stays on g1 and g4, so a source placed between each
# pair opens one level-shifter loop. Devices are found by their model and
# gate net, not by name, so the copy follows any sizing of the ota.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh probe_ota.tcl OTA_NETLIST OUTPUT"
    exit 2
}
lassign $argv source target

set channel [open $source]
set text [read $channel]
close $channel

# ----------------------------------------------------------------------------
# Subcircuit lines, continuations joined
# ----------------------------------------------------------------------------

set lines {}
foreach line [split $text \n] {
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set inside  0
set found   0
set opened  [dict create g1 0 g4 0]
set nets    [dict create g1 0 g4 0]
set written {}

foreach line $lines {
    set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
    set first [string tolower [lindex $words 0]]

    if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "ota"} {
        if {$found} {
            puts stderr "probe_ota: two subcircuits named ota in $source"
            exit 1
        }
        set inside 1
        set found  1
        lappend written "[join [lreplace $words 1 1 ota_probed] { }] g1 g1_load g4 g4_load"
        continue
    }
    if {!$inside} {
        continue
    }
    if {$first eq ".ends"} {
        lappend written ".ends ota_probed"
        set inside 0
        continue
    }

    foreach word [lrange $words 1 end] {
        if {[dict exists $nets $word]} {
            dict incr nets $word
        }
    }

    # An X line of a kit MOS reads: name drain gate source bulk model ...
    if {[string index $first 0] eq "x" && [llength $words] >= 6 \
            && [string match -nocase *pfet* [lindex $words 5]] \
            && [dict exists $opened [lindex $words 2]]} {
        set gate [lindex $words 2]
        dict incr opened $gate
        set words [lreplace $words 2 2 ${gate}_load]
        lappend written [join $words { }]
        continue
    }
    lappend written $line
}

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

if {!$found || $inside} {
    puts stderr "probe_ota: no complete subcircuit ota in $source"
    exit 1
}
foreach net {g1 g4} {
    if {[dict get $opened $net] == 0} {
        puts stderr "probe_ota: no pfet gate on $net in $source"
        exit 1
    }
    if {[dict get $nets $net] <= [dict get $opened $net]} {
        puts stderr "probe_ota: nothing drives $net apart from the pfet gates"
        exit 1
    }
}

set channel [open $target w]
puts $channel "* Written by tclsh benches/probe_ota.tcl $source, not edited by hand"
puts $channel [join $written \n]
close $channel

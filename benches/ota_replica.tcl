#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ota_replica.tcl  Writes the replica transistors ota_replica.sp
# ----------------------------------------------------------------------------
# Rerun with tclsh benches/ota_replica.tcl after any change to spice/ota.sp.

set root   [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root spice ota.sp]
set target [file join $root benches ota_replica.sp]

# ----------------------------------------------------------------------------
# Transistors of the ota schematic
# ----------------------------------------------------------------------------

set file [open $source r]
set text [read $file]
close $file

set ports   {}
set devices {}
set inside  0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+ota\s+(.*)$} $line -> names]} {
        set ports  $names
        set inside 1
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set inside 0
        continue
    }
    if {$inside && [regexp -nocase {^(XM\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} \
            $line -> name drain gate source bulk model sizes]} {
        lappend devices [list $name $drain $gate $source $bulk $model [string trim $sizes]]
    }
}

if {[llength $ports] == 0} {
    puts stderr "ota_replica: no .subckt ota in $source"
    exit 1
}
if {[llength $devices] != 10} {
    puts stderr "ota_replica: expected 10 transistors in $source, found [llength $devices]"
    exit 1
}

# Inner nets become ports too, sorted, so the bench can drive them
set inner {}
foreach device $devices {
    foreach net [lrange $device 1 4] {
        if {[lsearch -exact $ports $net] < 0 && [lsearch -exact $inner $net] < 0} {
            lappend inner $net
        }
    }
}
set inner [lsort $inner]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set rule "* [string repeat - 76]"
set lines [list $rule "* ota_replica.sp  Replica ota transistors, written by ota_replica.tcl" $rule]
lappend lines "* This netlist is generated from spice/ota.sp. Rerun the generator instead"
lappend lines "* of editing it."
lappend lines ""
lappend lines ".subckt ota_replica [join [concat $ports $inner] { }]"
lappend lines ""
foreach device $devices {
    lassign $device name drain gate source bulk model sizes
    lappend lines [format "%-5s %-5s %-5s %-5s %-5s %-28s %s" $name $drain $gate $source $bulk $model $sizes]
}
lappend lines ""
lappend lines ".ends ota_replica"

set file [open $target w]
puts $file [join $lines \n]
close $file

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ota_replica.tcl  Writes the replica transistors ota_replica.sp
# ----------------------------------------------------------------------------
# Rerun with tclsh benches/ota_replica.tcl after any change to spice/ota.sp.
# A path as argument writes the netlist there instead (make views).

set root   [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root spice ota.sp]
set target [file join $root benches ota_replica.sp]
if {$argc > 0} {
    set target [lindex $argv 0]
}

# ----------------------------------------------------------------------------
# Transistors of the ota schematic
# ----------------------------------------------------------------------------

source [file join $root benches ota_netlist.tcl]
set ota     [read_ota $source ota_replica]
set ports   [dict get $ota ports]
set devices [dict get $ota transistors]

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

proc format_number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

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
lappend lines ""

# One finger of each device, as the extraction lists them
lappend lines "* The kit scales its corner threshold shift with the instance's whole W, so"
lappend lines "* a device written with nf > 1 and one of its extracted fingers differ away"
lappend lines "* from tt. This set holds one finger of each device, with W and the"
lappend lines "* junctions divided by nf."
lappend lines ""
lappend lines ".subckt ota_replica_finger [join [concat $ports $inner] { }]"
lappend lines ""
foreach device $devices {
    lassign $device name drain gate source bulk model sizes
    set values [dict create]
    foreach pair $sizes {
        lassign [split $pair =] key value
        dict set values [string tolower $key] $value
    }
    set fingers [dict get $values nf]
    set finger [dict create l [dict get $values l]]
    foreach key {w ad as pd ps} {
        dict set finger $key [format_number [expr {double([dict get $values $key]) / $fingers}]]
    }
    set sizes [format "w=%-6s l=%-5s nf=1  ad=%-7s as=%-7s pd=%-8s ps=%s" \
        {*}[lmap key {w l ad as pd ps} {dict get $finger $key}]]
    lappend lines [format "%-5s %-5s %-5s %-5s %-5s %-28s %s" $name $drain $gate $source $bulk $model $sizes]
}
lappend lines ""
lappend lines ".ends ota_replica_finger"

set file [open $target w]
puts $file [join $lines \n]
close $file

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ota_fingers.tcl  Writes the finger-level ota netlist ota_fingers.sp
# ----------------------------------------------------------------------------
# Rerun with tclsh benches/ota_fingers.tcl after any change to spice/ota.sp
# or layout/finger_plan.tcl. A path as argument writes the netlist there
# instead (make views).

set root   [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root spice ota.sp]
set target [file join $root benches ota_fingers.sp]
if {$argc > 0} {
    set target [lindex $argv 0]
}
source [file join $root layout finger_plan.tcl]

# ----------------------------------------------------------------------------
# Devices of the ota schematic
# ----------------------------------------------------------------------------

source [file join $root benches ota_netlist.tcl]
set ota        [read_ota $source ota_fingers]
set ports      [dict get $ota ports]
set capacitors [dict get $ota capacitors]
set names      {}
foreach transistor [dict get $ota transistors] {
    lassign $transistor name drain gate src bulk model sizes
    set values [dict create drain $drain gate $gate source $src bulk $bulk model $model]
    foreach pair $sizes {
        lassign [split $pair =] key value
        dict set values [string tolower $key] $value
    }
    set device($name) $values
    lappend names $name
}

set planned [concat {*}[lmap row [array names row_devices] {set row_devices($row)}]]
if {[lsort $names] ne [lsort $planned]} {
    puts stderr "ota_fingers: the plan holds [lsort $planned], $source holds [lsort $names]"
    exit 1
}

# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

proc format_number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# Devices whose drain current the bench reads
set sensed {XM1 XM2 XM4 XM5 XM9 XM10}

set lines {}
foreach row {pair mirror cascode4 cascode5 m3 m6 m7 m8} {
    set members {}
    foreach name $row_devices($row) {
        set values $device($name)
        lappend members [list $name {*}[lmap key {gate source drain} {dict get $values $key}]]
        set fingers   [dict get $values nf]
        set length    [dict get $values l]
        set width     [expr {double([dict get $values w]) / $fingers}]
        set row_bulk  [dict get $values bulk]
        set row_model [dict get $values model]
    }
    set plan  [row_plan $members $fingers $row_dummies($row) $row_bulk]
    set count [llength $plan]
    lappend lines "* [join $row_devices($row) { and }], $count fingers"

    set index 0
    foreach finger $plan {
        lassign $finger owner gate left right
        lassign [distances $length $count $index] sa sb
        lassign [stripe_share $width $length $count $index] left_area left_perimeter
        lassign [stripe_share $width $length $count [expr {$index + 1}]] right_area right_perimeter
        if {$owner eq "dummy"} {
            set name  "XD[string toupper $row]_$index"
            set drain $left
            set src   $right
            lassign [list $left_area $left_perimeter $right_area $right_perimeter] ad pd as ps
        } else {
            set name  "${owner}_$index"
            set drain [dict get $device($owner) drain]
            set src   [dict get $device($owner) source]
            if {$left eq $drain} {
                lassign [list $left_area $left_perimeter $right_area $right_perimeter] ad pd as ps
            } else {
                lassign [list $right_area $right_perimeter $left_area $left_perimeter] ad pd as ps
            }
            if {$owner in $sensed} {
                set drain [string tolower ${owner}_drain]
            }
        }
        set sizes [format "w=%-5s l=%-4s nf=1 ad=%-7s as=%-7s pd=%-7s ps=%-7s sa=%-7s sb=%s" \
            {*}[lmap value [list $width $length $ad $as $pd $ps $sa $sb] {format_number $value}]]
        lappend lines [format "%-12s %-10s %-5s %-5s %-5s %-28s %s" $name $drain $gate $src $row_bulk $row_model $sizes]
        incr index
    }
    lappend lines ""
}

lappend lines "* Drain current sense"
foreach name $sensed {
    set net [dict get $device($name) drain]
    lappend lines [format "%-12s %-10s %s 0" V[string tolower $name] $net [string tolower ${name}_drain]]
}
lappend lines ""
lappend lines "* Bypass capacitors"
lappend lines {*}$capacitors

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set rule "* [string repeat - 76]"
set head [list $rule "* ota_fingers.sp  Drawn ota fingers, written by ota_fingers.tcl" $rule]
lappend head "* This netlist is generated from spice/ota.sp and layout/finger_plan.tcl."
lappend head "* Rerun the generator instead of editing it. Every drawn finger is one"
lappend head "* instance with its distances to the diffusion edges (sa, sb) and its"
lappend head "* share of each stripe. Dummies have their stripes on the net of the"
lappend head "* stripe they share with the row and their gates on the well."
lappend head ""
lappend head ".subckt ota_fingers [join $ports { }]"
lappend head ""

set file [open $target w]
puts $file [join [concat $head $lines [list "" ".ends ota_fingers"]] \n]
close $file

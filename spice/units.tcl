#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# units.tcl  Writes repeated unit-device lines
# ----------------------------------------------------------------------------
# Usage: tclsh spice/units.tcl PREFIX FIRST LAST NODES DEVICE W L
# e.g.   tclsh spice/units.tcl XREF 1 40 "iref nref vss vss" nfet_01v8 4 4
#
# Arrays are written as separate instances, not with m=, because copies made
# with m share one mismatch draw. Paste the output under the comment that
# holds its command line.

if {[llength $argv] != 7} {
    puts stderr "usage: tclsh spice/units.tcl PREFIX FIRST LAST NODES DEVICE W L"
    exit 1
}
lassign $argv prefix first last nodes device width length

foreach value [list $first $last $width $length] {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "units: '$value' is not a positive number"
        exit 1
    }
}
if {[llength $nodes] != 4} {
    puts stderr "units: NODES must name drain, gate, source and bulk"
    exit 1
}

# Diffusion of a single finger, 0.29 um long
proc format_number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}
set area      [format_number [expr {$width * 0.29}]]
set perimeter [format_number [expr {2 * ($width + 0.29)}]]

for {set index $first} {$index <= $last} {incr index} {
    puts [format "%-8s %-7s %-7s %-7s %-7s sky130_fd_pr__%-14s w=%-4s l=%-4s nf=1  ad=%-6s as=%-6s pd=%-6s ps=%s" \
        $prefix$index {*}$nodes $device $width $length $area $area $perimeter $perimeter]
}

# ----------------------------------------------------------------------------
# pair_drc.tcl  Two cores abutted, checked by Magic's full rules
# ----------------------------------------------------------------------------

# Run in build/pair_drc by make pair-drc. Each arrangement is also written
# as GDS for the kit's KLayout deck.

crashbackups stop
drc off
units internal
gds read ../gds/ota.gds
load ota
lassign [property FIXED_BBOX] x1 y1 x2 y2
set width [expr {$x2 - $x1}]

# Copies as orientation and offset in cell widths. A flipped copy turns
# about the vertical axis, so it meets its neighbour edge to like edge.
set arrangements {
    side_by_side {N 0  N 1}
    right_edges  {N 0  FN 1}
    left_edges   {FN 0 N 1}
}

drc style drc(full)
drc euclidean on
foreach {name copies} $arrangements {
    load $name
    foreach {orientation step} $copies {
        box [expr {$step * $width}] 0 [expr {$step * $width}] 0
        if {$orientation eq "N"} {
            getcell ota
        } else {
            getcell ota h
        }
    }
    select top cell
    expand
    gds write $name.gds

    # Markers of the outermost shapes lie just outside the cells
    box grow center 2000
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "$name: $why ([llength $boxes])"
    }
    puts "$name: $count Magic errors"
}
quit -noprompt

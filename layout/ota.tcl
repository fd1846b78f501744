# ----------------------------------------------------------------------------
# ota.tcl  Drawn Duntra transconductor core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes, as in the schematic (total width, fingers)
# ----------------------------------------------------------------------------

set pair_w      7.0  ;  set pair_l      8.0  ;  set pair_nf      2
set mirror_w   32.0  ;  set mirror_l    1.0  ;  set mirror_nf    4
set cascode_w   8.0  ;  set cascode_l   0.18 ;  set cascode_nf   2
set m3_w        3.0  ;  set m3_l        8.0
set m6_w      100.0  ;  set m6_l        0.15 ;  set m6_nf       10
set sink_w      0.5  ;  set m7_l        8.0  ;  set m8_l       20.0
set c1_w       19.0  ;  set c1_l       19.0
set c2_w        7.9  ;  set c2_l        7.9

source [file join [file dirname [info script]] finger_plan.tcl]

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

# Vertical metal3 trunks. vss runs on the followers' ring spine.
set left_edge   -5.5
array set trunk [list vss $left_edge nbs -4.0 vdd -3.0 d1 -2.0 g1 -1.0 d2 0.0 d4 1.0 g4 2.0 out 3.0]
set trunk_width  0.4

set pair_y       0.0
set well_margin  1.4
set row_gap      1.0
set route_gap    1.4

# Each well keeps half its spacing rule to the cell boundary, so cores can
# abut in either orientation: 6.3 um between deep n-wells, 1.27 um between
# n-wells, and 4.5 um from an n-well to a neighbour's deep n-well.
set deep_nwell_edge  3.15
set nwell_edge       1.4
set edge             0.5

# Ports leave the cell at its top and bottom edges
set top_ports    {vss nbs vdd d1 d4 out}
set bottom_ports {inp inn tail}

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

units internal
snap internal
cellname rename (UNNAMED) ota

# Magic internal units of 5 nm
proc internal {value} { return [expr {round($value * 200)}] }

proc area {x1 y1 x2 y2} {
    box [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

proc fill {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Horizontal and vertical bars by centre line and width
proc hbar {layer x1 x2 y width} {
    fill $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 width} {
    fill $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc tag {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# Square cuts centred on a point, each with the kit's own enclosures
proc cut {kind x y} {
    array set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set half [expr {$size($kind) / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# From metal2, metal1 or metal4 to a trunk
proc tap {net y} {
    cut via2 $::trunk($net) $y
    lappend ::taps($net) $y
}

proc tap_low {net y} {
    cut via1 $::trunk($net) $y
    tap $net $y
}

proc tap_above {net y} {
    cut via3 $::trunk($net) $y
    lappend ::taps($net) $y
}

# Each new instance starts apart from the others, because Magic refuses a
# cell placed exactly on a copy of itself.
set parked 0
proc park {} {
    incr ::parked
    set x [internal [expr {-200.0 * $::parked}]]
    box $x [internal -200] $x [internal -200]
}

proc device {name type args} {
    park
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 1
}

# Moves an instance so that its guard ring is centred on the point
proc place {name x y} {
    select cell $name
    set ring [instance list abutment $name]
    set centre_x [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]
    set centre_y [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]
    move [expr {[internal $x] - $centre_x}]i [expr {[internal $y] - $centre_y}]i
    select clear
}

# Guard ring half width and half height, to the ring's centre line
proc half {name} {
    set ring [instance list abutment $name]
    return [list [expr {([lindex $ring 2] - [lindex $ring 0]) / 400.0}] \
                 [expr {([lindex $ring 3] - [lindex $ring 1]) / 400.0}]]
}

# ----------------------------------------------------------------------------
# Rows of fingers
# ----------------------------------------------------------------------------

# Stripe k and finger k of a row of count fingers centred on x
proc stripe {x length count k} {
    return [expr {$x + ($k - $count / 2.0) * [pitch $length $count]}]
}

proc finger {x length count k} {
    return [expr {$x + ($k - ($count - 1) / 2.0) * [pitch $length $count]}]
}

# Gate contact rows above (side 1) and below (side -1) a row
proc pad_y {y width type side} {
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    return [expr {$y + $side * ($width / 2.0 + $offset)}]
}

# The generator alternates the gate contacts of short gates, bottom first
proc pad_sides {length count k} {
    if {$count > 1 && $length < 0.26} {
        return [expr {$k % 2 ? 1 : -1}]
    }
    return {-1 1}
}

proc pad_half {length} {
    return [expr {max($length / 2.0 - 0.02, 0.145)}]
}

# Metal2 bar levels inside the fingers, bottom to top, clear of the dummy
# ties at the finger ends
proc levels {y width nets} {
    set count [llength $nets]
    set step [expr {$count > 1 ? min(1.0, ($width - 1.2) / ($count - 1)) : 0}]
    set k 0
    foreach net $nets {
        dict set found $net [expr {$y + ($k - ($count - 1) / 2.0) * $step}]
        incr k
    }
    return $found
}

# Vias from the stripes beside a drawn device to their nets' bars. Returns
# the stripe positions of each net.
proc stripe_vias {plan x length bars} {
    set count [llength $plan]
    set found {}
    for {set k 0} {$k <= $count} {incr k} {
        set net [stripe_net $plan $k]
        set beside {}
        if {$k > 0}      { lappend beside [lindex $plan [expr {$k - 1}] 0] }
        if {$k < $count} { lappend beside [lindex $plan $k 0] }
        if {![dict exists $bars $net] || $beside eq "dummy" || $beside eq {dummy dummy}} {
            continue
        }
        set at [stripe $x $length $count $k]
        cut via1 $at [dict get $bars $net]
        dict lappend found $net $at
    }
    return $found
}

# Metal2 bar of a net over its stripes and out to any further points
proc net_bar {net y points} {
    hbar m2 [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $y 0.32
}

# Metal1 bar over the gate contacts of one device on one side. Its fingers
# must stand together, so that the bar crosses no other gate.
proc gate_bar {plan x y width length type owner side} {
    set count [llength $plan]
    set mine {}
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $plan $k 0] eq $owner} {
            lappend mine $k
        }
    }
    if {[lindex $mine end] - [lindex $mine 0] != [llength $mine] - 1} {
        error "gate bar: the fingers of $owner do not stand together"
    }
    set reach [pad_half $length]
    set first [expr {[finger $x $length $count [lindex $mine 0]] - $reach}]
    set last  [expr {[finger $x $length $count [lindex $mine end]] + $reach}]
    set row   [pad_y $y $width $type $side]
    hbar m1 $first $last $row 0.23
    return [list [expr {($first + $last) / 2.0}] $row]
}

# Joins the dummies at each end and the stripe that they share with the
# row in metal1 over the stripe ends, on the given sides. Gates on the same
# net join them there too, clear of the row's first gate contact. Gates on
# the well take a bar along their contact row out to the ring's via strip.
proc tie_dummies {plan x y width length type dummies sides ring_half} {
    set count [llength $plan]
    set reach [pad_half $length]
    if {$dummies == 0} {
        return
    }
    foreach side $sides {
        set inner [expr {$y + $side * ($width / 2.0 - 0.3)}]
        set end   [expr {$y + $side * $width / 2.0}]
        set row   [pad_y $y $width $type $side]
        set outer [expr {$row + $side * 0.115}]
        foreach {outer_stripe shared_stripe toward} [list 0 $dummies 1 $count [expr {$count - $dummies}] -1] {
            set from [expr {[stripe $x $length $count $outer_stripe] - $toward * 0.115}]
            set to   [expr {[stripe $x $length $count $shared_stripe] + $toward * 0.115}]
            fill m1 $from $inner $to $end
            set last {}
            for {set n 0} {$n < $dummies} {incr n} {
                set k [expr {$toward > 0 ? $n : $count - 1 - $n}]
                if {$side in [pad_sides $length $count $k]} {
                    set last [expr {[finger $x $length $count $k] + $toward * $reach}]
                }
            }
            if {$last eq ""} {
                continue
            }
            lassign [lindex $plan [expr {$toward > 0 ? 0 : $count - 1}]] owner gate net
            if {$gate eq $net} {
                fill m1 $from $end $last $outer
            } else {
                hbar m1 [expr {$x - $toward * ($ring_half + 0.115)}] $last $row 0.23
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Input pair in deep n-well
# ----------------------------------------------------------------------------

set pair_fw    [expr {$pair_w / $pair_nf}]
set pair_plan  [row_plan {{XM9 inp tail d4} {XM10 inn tail out}} $pair_nf $row_dummies(pair) tail]
set pair_count [llength $pair_plan]
device pair nfet_01v8_lvt w $pair_fw l $pair_l nf $pair_count viagl 100 viagr 100
place pair 0 $pair_y
lassign [half pair] pair_half_width pair_half_height

# The tail bar lies lowest, so that its port leaves downwards past no other
# bar, and runs on to the ring's via strips, which puts the p-well on tail.
set bars [levels $pair_y $pair_fw {tail d4 out}]
set stripes [stripe_vias $pair_plan 0 $pair_l $bars]
foreach x [list -$pair_half_width $pair_half_width] {
    cut via1 $x [dict get $bars tail]
}
net_bar tail [dict get $bars tail] [concat [dict get $stripes tail] -$pair_half_width $pair_half_width]
net_bar d4   [dict get $bars d4]   [concat [dict get $stripes d4] $trunk(d4)]
net_bar out  [dict get $bars out]  [concat [dict get $stripes out] $trunk(out)]
tap d4  [dict get $bars d4]
tap out [dict get $bars out]
set port_start(tail) [list 0 [dict get $bars tail] m2]

# Gates below, towards their ports, and dummies tied above
foreach {owner net} {XM9 inp XM10 inn} {
    lassign [gate_bar $pair_plan 0 $pair_y $pair_fw $pair_l nfet $owner -1] x y
    cut via1 $x $y
    set port_start($net) [list $x $y m2]
}
tie_dummies $pair_plan 0 $pair_y $pair_fw $pair_l nfet $row_dummies(pair) 1 $pair_half_width

# Deep n-well, its ring strapped to vdd in metal1 all round
set dnw_x1 [expr {-$pair_half_width - $well_margin}]
set dnw_x2 [expr {$pair_half_width + $well_margin}]
set dnw_y1 [expr {$pair_y - $pair_half_height - $well_margin}]
set dnw_y2 [expr {$pair_y + $pair_half_height + $well_margin}]
area $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
sky130::deep_nwell_draw

set ring_x1 [expr {$dnw_x1 - 0.03}]
set ring_x2 [expr {$dnw_x2 + 0.03}]
set ring_y1 [expr {$dnw_y1 - 0.03}]
set ring_y2 [expr {$dnw_y2 + 0.03}]
foreach {x1 y1 x2 y2} [list \
        [expr {$ring_x1 + 0.3}] $ring_y1 [expr {$ring_x2 - 0.3}] $ring_y1 \
        [expr {$ring_x1 + 0.3}] $ring_y2 [expr {$ring_x2 - 0.3}] $ring_y2 \
        $ring_x1 [expr {$ring_y1 + 0.3}] $ring_x1 [expr {$ring_y2 - 0.3}] \
        $ring_x2 [expr {$ring_y1 + 0.3}] $ring_x2 [expr {$ring_y2 - 0.3}]] {
    area [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    sky130::mcon_draw
}
foreach x [list $ring_x1 $ring_x2] {
    foreach y [list $ring_y1 $ring_y2] {
        fill m1 [expr {$x - 0.4}] [expr {$y - 0.115}] [expr {$x + 0.4}] [expr {$y + 0.115}]
        fill m1 [expr {$x - 0.115}] [expr {$y - 0.4}] [expr {$x + 0.115}] [expr {$y + 0.4}]
    }
}
tap_low vdd $ring_y2

# ----------------------------------------------------------------------------
# Followers and sinks on the substrate
# ----------------------------------------------------------------------------

set m8_plan [row_plan {{XM8 nbs vss g4}} 1 $row_dummies(m8) vss]
set m7_plan [row_plan {{XM7 nbs vss g1}} 1 $row_dummies(m7) vss]
set m6_plan [row_plan {{XM6 d4 g4 vdd}} $m6_nf $row_dummies(m6) vss]
set m3_plan [row_plan {{XM3 d1 g1 vdd}} 1 $row_dummies(m3) vss]
set m6_fw [expr {$m6_w / $m6_nf}]

device m8 nfet_01v8 w $sink_w l $m8_l nf 1 viagl 100
device m7 nfet_01v8 w $sink_w l $m7_l nf 1 viagl 100
device m3 nfet_01v8 w $m3_w l $m3_l nf 1 viagl 100
device m6 nfet_01v8 w $m6_fw l $m6_l nf $m6_nf viagr 100

# Sinks and M3 stand under the trunks, M6 left of them, all on the vss
# spine. M6's ring keeps apart from the others, because coincident ring
# sides of different heights put their contacts out of step.
set y [expr {$ring_y2 + 0.4 + 1.5}]
set substrate_bottom $y
foreach name {m8 m7 m3} {
    lassign [half $name] half_width half_height
    set device_x($name) [expr {$left_edge + $half_width}]
    set device_y($name) [expr {$y + $half_height}]
    place $name $device_x($name) $device_y($name)
    set y [expr {$y + 2 * $half_height + $row_gap}]
}
lassign [half m6] half_width half_height
set device_x(m6) [expr {$left_edge - $row_gap - $half_width}]
set device_y(m6) [expr {$substrate_bottom + $half_height}]
place m6 $device_x(m6) $device_y(m6)
set substrate_top [expr {max($y - $row_gap, $substrate_bottom + 2 * $half_height)}]

# Sink sources to the ring spine, drains to g1 and g4
foreach {name plan length} [list m7 $m7_plan $m7_l m8 $m8_plan $m8_l] {
    set x $device_x($name)
    set y $device_y($name)
    set net [stripe_net $plan 1]
    hbar m1 $left_edge [stripe $x $length 1 0] $y 0.3
    cut via1 [stripe $x $length 1 1] $y
    hbar m2 $trunk($net) [stripe $x $length 1 1] $y 0.32
    tap $net $y
}

# Sink gates on nbs
set nbs_low  [pad_y $device_y(m8) $sink_w nfet 1]
set nbs_high [pad_y $device_y(m7) $sink_w nfet -1]
vbar m1 0 [expr {$nbs_low - 0.115}] [expr {$nbs_high + 0.115}] 0.3
tap_low nbs $nbs_low

# M3 stripes to vdd and g1, gate to d1
set x $device_x(m3)
set y $device_y(m3)
set bars [dict create vdd [expr {$y - 0.6}] g1 [expr {$y + 0.6}]]
set stripes [stripe_vias $m3_plan $x $m3_l $bars]
foreach net {vdd g1} {
    net_bar $net [dict get $bars $net] [concat [dict get $stripes $net] $trunk($net)]
    tap $net [dict get $bars $net]
}
tap_low d1 [pad_y $y $m3_w nfet 1]

# M6 reaches the trunks in metal4 over the sinks and M3: its stripes through
# metal2 bars, both gate rows through a metal3 bar at their left ends.
set x $device_x(m6)
set y $device_y(m6)
set bars [dict create g4 [expr {$y - 2.0}] vdd [expr {$y + 2.0}]]
set stripes [stripe_vias $m6_plan $x $m6_l $bars]
foreach net {g4 vdd} {
    set row [dict get $bars $net]
    set points [dict get $stripes $net]
    net_bar $net $row $points
    set end [tcl::mathfunc::max {*}$points]
    cut via2 $end $row
    fill m3 [expr {$end - 0.25}] [expr {$row - 0.25}] [expr {$end + 0.25}] [expr {$row + 0.25}]
    cut via3 $end $row
    hbar m4 [expr {$end - 0.2}] [expr {$trunk($net) + 0.3}] $row 0.6
    tap_above $net $row
}
set first [expr {[finger $x $m6_l $m6_nf 0] - [pad_half $m6_l]}]
set last  [expr {[finger $x $m6_l $m6_nf [expr {$m6_nf - 1}]] + [pad_half $m6_l]}]
set join  [expr {$first + 0.2}]
foreach side {-1 1} {
    set row [pad_y $y $m6_fw nfet $side]
    hbar m1 $first $last $row 0.23
    cut via1 $join $row
    cut via2 $join $row
}
vbar m3 $join [pad_y $y $m6_fw nfet -1] [pad_y $y $m6_fw nfet 1] 0.4
cut via3 $join $y
hbar m4 [expr {$join - 0.2}] [expr {$trunk(d4) + 0.3}] $y 0.6
tap_above d4 $y

# Ring spine on vss
vbar m1 $left_edge $substrate_bottom $substrate_top 0.23
fill m1 [expr {$left_edge - $row_gap - 0.115}] [expr {$device_y(m6) - 1.0}] $left_edge [expr {$device_y(m6) + 1.0}]
tap_low vss [expr {$substrate_top - 0.3}]

# ----------------------------------------------------------------------------
# Cascode pair in the d4 well
# ----------------------------------------------------------------------------

# One row a device, both with the same plan, so that M4 and M5 see the same
# distances to their diffusion edges. The coincident guard rings make one
# n-well.
set cascode_fw [expr {$cascode_w / $cascode_nf}]
set m4_plan [row_plan {{XM4 g4 d1 d4}} $cascode_nf $row_dummies(cascode4) d4]
set m5_plan [row_plan {{XM5 g4 d2 out}} $cascode_nf $row_dummies(cascode5) d4]
set cascode_count [llength $m4_plan]
device m4 pfet_01v8 w $cascode_fw l $cascode_l nf $cascode_count viagl 100
device m5 pfet_01v8 w $cascode_fw l $cascode_l nf $cascode_count
lassign [half m4] cell_half_width cell_half_height
set cascode_y [expr {$substrate_top + $row_gap + 0.265 + $cell_half_height}]
set cell_x(m4) [expr {-$cell_half_width}]
set cell_x(m5) $cell_half_width
place m4 $cell_x(m4) $cascode_y
place m5 $cell_x(m5) $cascode_y

# The d4 bar runs on to the via strip of XM4's ring, which puts the well on d4
set bars [levels $cascode_y $cascode_fw {d1 d4 d2 out}]
set well_tie [expr {$cell_x(m4) - $cell_half_width}]
cut via1 $well_tie [dict get $bars d4]
foreach {name plan row nets} [list m4 $m4_plan cascode4 {d1 d4} m5 $m5_plan cascode5 {d2 out}] {
    set stripes [stripe_vias $plan $cell_x($name) $cascode_l $bars]
    foreach net $nets {
        set points [concat [dict get $stripes $net] $trunk($net)]
        if {$net eq "d4"} {
            lappend points $well_tie
        }
        net_bar $net [dict get $bars $net] $points
        tap $net [dict get $bars $net]
    }
    tie_dummies $plan $cell_x($name) $cascode_y $cascode_fw $cascode_l pfet $row_dummies($row) {-1 1} $cell_half_width
}

# Each gate contact of a short gate alone is under the metal1 minimum area,
# so each is widened and taken to g4 in metal2 along its contact row.
set reach [expr {max(0.3, [pad_half $cascode_l])}]
foreach side {-1 1} {
    set row [pad_y $cascode_y $cascode_fw pfet $side]
    set points $trunk(g4)
    foreach {name plan} [list m4 $m4_plan m5 $m5_plan] {
        for {set k 0} {$k < $cascode_count} {incr k} {
            if {[lindex $plan $k 0] ne "dummy" && $side in [pad_sides $cascode_l $cascode_count $k]} {
                set x [finger $cell_x($name) $cascode_l $cascode_count $k]
                hbar m1 [expr {$x - $reach}] [expr {$x + $reach}] $row 0.23
                cut via1 $x $row
                lappend points $x
            }
        }
    }
    net_bar g4 $row $points
    tap g4 $row
}

# ----------------------------------------------------------------------------
# Mirror in the d1 well
# ----------------------------------------------------------------------------

set mirror_fw    [expr {$mirror_w / $mirror_nf}]
set mirror_plan  [row_plan {{XM1 g1 vdd d1} {XM2 g1 vdd d2}} $mirror_nf $row_dummies(mirror) d1]
set mirror_count [llength $mirror_plan]
device mirror pfet_01v8 w $mirror_fw l $mirror_l nf $mirror_count viagl 100 viagr 100
lassign [half mirror] mirror_half_width mirror_half_height
set mirror_y [expr {$cascode_y + $cell_half_height + 2 * 0.265 + 1.3 + $mirror_half_height}]
place mirror 0 $mirror_y

# The d1 bar runs on to the ring's via strips, which puts the well on d1
set bars [levels $mirror_y $mirror_fw {vdd d2 d1}]
set stripes [stripe_vias $mirror_plan 0 $mirror_l $bars]
foreach net {vdd d2 d1} {
    set points [concat [dict get $stripes $net] $trunk($net)]
    if {$net eq "d1"} {
        lappend points -$mirror_half_width $mirror_half_width
        cut via1 -$mirror_half_width [dict get $bars d1]
        cut via1 $mirror_half_width [dict get $bars d1]
    }
    net_bar $net [dict get $bars $net] $points
    tap $net [dict get $bars $net]
}

# One gate bar over every active finger, since both devices take g1
set row [pad_y $mirror_y $mirror_fw pfet 1]
set active [lsearch -all -not -index 0 $mirror_plan dummy]
set reach [pad_half $mirror_l]
hbar m1 [expr {[finger 0 $mirror_l $mirror_count [lindex $active 0]] - $reach}] \
        [expr {[finger 0 $mirror_l $mirror_count [lindex $active end]] + $reach}] $row 0.23
tap_low g1 $row
tie_dummies $mirror_plan 0 $mirror_y $mirror_fw $mirror_l pfet $row_dummies(mirror) -1 $mirror_half_width

# ----------------------------------------------------------------------------
# Bypass capacitors
# ----------------------------------------------------------------------------

# The generator centres the capacitor 0.73 um left of the cell origin and
# brings the bottom plate to a metal4 strip 1.16 um beyond its right edge.
proc capacitor {name w l origin} {
    park
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    set local [cellname property [instance list celldef $name] FIXED_BBOX]
    set ring [instance list abutment $name]
    move [expr {[internal [lindex $origin 0]] - [lindex $ring 0] + [lindex $local 0]}]i \
         [expr {[internal [lindex $origin 1]] - [lindex $ring 1] + [lindex $local 1]}]i
    select clear
    lassign $origin x y
    set centre [expr {$x - 0.73}]
    set strip [expr {$centre + $w / 2.0 + 1.16}]
    return [list [expr {$centre - $w / 2.0 + 0.195}] $strip [expr {$y + $l / 2.0 + 0.14}]]
}

# A column right of the rows, from the followers up
set cap_left [expr {max($mirror_half_width + 0.265, $device_x(m3) + [lindex [half m3] 0], \
                        $device_x(m8) + [lindex [half m8] 0]) + 1.5}]
set c1_origin [list [expr {$cap_left + $c1_w / 2.0 + 0.73}] [expr {$substrate_bottom + $c1_l / 2.0}]]
set c2_origin [list [expr {$cap_left + $c2_w / 2.0 + 0.73}] \
                    [expr {[lindex $c1_origin 1] + $c1_l / 2.0 + $route_gap + 2.0 + $c2_l / 2.0}]]

foreach {name w l origin top_net bottom_net} [list \
        c1 $c1_w $c1_l $c1_origin d1 g1 \
        c2 $c2_w $c2_l $c2_origin d4 g4] {
    lassign [capacitor $name $w $l $origin] plate strip strip_top
    set y [lindex $origin 1]
    hbar m4 [expr {$trunk($top_net) - 0.3}] [expr {$plate + 0.5}] $y 0.6
    tap_above $top_net $y
    set route_y [expr {$strip_top + $route_gap}]
    fill m4 $strip $strip_top [expr {$strip + 0.48}] [expr {$route_y + 0.3}]
    hbar m4 [expr {$trunk($bottom_net) - 0.3}] [expr {$strip + 0.48}] $route_y 0.6
    tap_above $bottom_net $route_y
}

# ----------------------------------------------------------------------------
# Cell boundary
# ----------------------------------------------------------------------------

# Every shape keeps 0.5 um to the boundary, the n-wells and the deep n-well
# their half spacings
proc grow {bounds x1 y1 x2 y2 margin} {
    lassign $bounds a b c d
    return [list [expr {min($a, $x1 - $margin)}] [expr {min($b, $y1 - $margin)}] \
                 [expr {max($c, $x2 + $margin)}] [expr {max($d, $y2 + $margin)}]]
}

select top cell
set drawn [lmap value [box values] {expr {$value / 200.0}}]
set bounds [grow $drawn {*}$drawn $edge]
set bounds [grow $bounds $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2 $deep_nwell_edge]
foreach name {m4 m5 mirror} {
    lassign [half $name] half_width half_height
    set x [expr {$name eq "mirror" ? 0 : $cell_x($name)}]
    set y [expr {$name eq "mirror" ? $mirror_y : $cascode_y}]
    set bounds [grow $bounds [expr {$x - $half_width - 0.265}] [expr {$y - $half_height - 0.265}] \
                             [expr {$x + $half_width + 0.265}] [expr {$y + $half_height + 0.265}] $nwell_edge]
}
lassign $bounds cell_x1 cell_y1 cell_x2 cell_y2
set cell_x1 [expr {floor($cell_x1 * 100) / 100.0}]
set cell_y1 [expr {floor($cell_y1 * 100) / 100.0}]
set cell_x2 [expr {ceil($cell_x2 * 100) / 100.0}]
set cell_y2 [expr {ceil($cell_y2 * 100) / 100.0}]

# ----------------------------------------------------------------------------
# Trunks and ports
# ----------------------------------------------------------------------------

foreach net {vss nbs vdd d1 g1 d2 d4 g4 out} {
    set low  [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.3}]
    if {$net in $top_ports} {
        set high $cell_y2
        tag $net m3 $trunk($net) [expr {$cell_y2 - 0.1}]
    } else {
        tag $net m3 $trunk($net) [expr {($low + $high) / 2.0}]
    }
    vbar m3 $trunk($net) $low $high $trunk_width
}

foreach net $bottom_ports {
    lassign $port_start($net) x y layer
    vbar $layer $x $cell_y1 $y 0.32
    tag $net $layer $x [expr {$cell_y1 + 0.1}]
}

property FIXED_BBOX "[internal $cell_x1] [internal $cell_y1] [internal $cell_x2] [internal $cell_y2]"

select top cell
gds write ota.gds
quit -noprompt

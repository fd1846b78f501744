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

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

# Vertical metal3 trunks
array set trunk {vdd -3.0  d1 -2.0  g1 -1.0  d2 0.0  d4 1.0  g4 2.0  out 3.0}
set trunk_width  0.4

set pair_y       0.0
set left_edge   -5.5
set cascode_y   35.81
set mirror_y    45.97
set c1_origin   {18.5 16.0}
set c2_origin   {18.5 34.0}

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

# Guard ring half width and half height
proc half {name} {
    set ring [instance list abutment $name]
    return [list [expr {([lindex $ring 2] - [lindex $ring 0]) / 400.0}] \
                 [expr {([lindex $ring 3] - [lindex $ring 1]) / 400.0}]]
}

# Finger pitch of the kit's generator, which interleaves gate contacts under 0.26 um
proc pitch {length fingers} {
    if {$fingers > 1 && $length < 0.26} { return [expr {$length + 0.33}] }
    return [expr {$length + 0.29}]
}

# Source and drain stripe k of a device centred on x
proc stripe {x length fingers k} {
    return [expr {$x + ($k - $fingers / 2.0) * [pitch $length $fingers]}]
}

proc finger {x length fingers k} {
    return [expr {$x + ($k - ($fingers - 1) / 2.0) * [pitch $length $fingers]}]
}

# Gate contact row above a device of finger width w
proc gate_y {y w type} {
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    return [expr {$y + $w / 2.0 + $offset}]
}

# Shorts a dummy's stripes and gate at its top
proc short_dummy {x y w length type} {
    set reach [expr {[pitch $length 1] / 2.0 + 0.115}]
    set top [gate_y $y $w $type]
    fill m1 [expr {$x - $reach}] [expr {$y + $w / 2.0 - 0.3}] \
            [expr {$x + $reach}] [expr {$top + 0.115}]
}

# Matched row centred on x = 0 with a one-finger dummy at each end. Returns
# the dummies' offset and the row's half length over the dummies.
proc matched_row {name type w length fingers y} {
    device $name         $type w $w l $length nf $fingers
    device ${name}_left  $type w $w l $length nf 1 viagl 100
    device ${name}_right $type w $w l $length nf 1 viagr 100
    lassign [half $name] row_half_width row_half_height
    lassign [half ${name}_left] dummy_half_width dummy_half_height
    set dummy_x [expr {$row_half_width + $dummy_half_width}]
    place $name 0 $y
    place ${name}_left  [expr {-$dummy_x}] $y
    place ${name}_right $dummy_x $y
    return [list $dummy_x [expr {$dummy_x + $dummy_half_width}]]
}

# Shorts both dummies of a row and ties them to the well bar at bar_y
proc tie_dummies {dummy_x row_end y bar_y w length type} {
    foreach side {-1 1} {
        set x [expr {$side * $dummy_x}]
        short_dummy $x $y $w $length $type
        foreach k {0 1} {
            cut via1 [stripe $x $length 1 $k] $bar_y
        }
        set outer [stripe $x $length 1 [expr {$side > 0 ? 1 : 0}]]
        hbar m1 $outer [expr {$side * $row_end}] $y 0.3
    }
}

# ----------------------------------------------------------------------------
# Input pair in deep n-well
# ----------------------------------------------------------------------------

set pair_fw [expr {$pair_w / $pair_nf}]
set pair_fingers [expr {2 * $pair_nf}]
lassign [matched_row pair nfet_01v8_lvt $pair_fw $pair_l $pair_fingers $pair_y] dummy_x row_end
lassign [half pair] pair_half_width pair_half_height

# Stripes in the order A B B A
set pair_stripes {d4 tail out tail d4}
if {[llength $pair_stripes] != $pair_fingers + 1} { error "pair stripes do not fit $pair_fingers fingers" }
array set bar_y [list tail [expr {$pair_y - 1.0}] d4 $pair_y out [expr {$pair_y + 1.0}]]
hbar m2 [expr {-$row_end}] $row_end $bar_y(tail) 0.32
hbar m2 [stripe 0 $pair_l $pair_fingers 0] [stripe 0 $pair_l $pair_fingers $pair_fingers] $bar_y(d4) 0.32
hbar m2 [stripe 0 $pair_l $pair_fingers 2] $trunk(out) $bar_y(out) 0.32
set k 0
foreach net $pair_stripes {
    cut via1 [stripe 0 $pair_l $pair_fingers $k] $bar_y($net)
    incr k
}
tap d4 $bar_y(d4)
tap out $bar_y(out)

# Dummies and the p-well ring sit on tail
tie_dummies $dummy_x $row_end $pair_y $bar_y(tail) $pair_fw $pair_l nfet

# Inner fingers on inn, outer ones on inp
set pair_gate [gate_y $pair_y $pair_fw nfet]
set reach [expr {$pair_l / 2.0 - 0.02}]
hbar m1 [expr {[finger 0 $pair_l $pair_fingers 1] - $reach}] \
        [expr {[finger 0 $pair_l $pair_fingers 2] + $reach}] $pair_gate 0.23
set inp_left  [finger 0 $pair_l $pair_fingers 0]
set inp_right [finger 0 $pair_l $pair_fingers 3]
cut via1 $inp_left  $pair_gate
cut via1 $inp_right $pair_gate
hbar m2 $inp_left $inp_right $pair_gate 0.32

tag inn  m1 0 $pair_gate
tag inp  m2 [expr {$inp_left + 1.0}] $pair_gate
tag tail m2 0 $bar_y(tail)

# Deep n-well on vdd
set well_margin 1.4
area [expr {-$row_end - $well_margin}] [expr {$pair_y - $pair_half_height - $well_margin}] \
     [expr {$row_end + $well_margin}] [expr {$pair_y + $pair_half_height + $well_margin}]
sky130::deep_nwell_draw
set ring_y [expr {$pair_y + $pair_half_height + $well_margin + 0.03}]
cut mcon [expr {$trunk(vdd) - 0.5}] $ring_y
fill m1 [expr {$trunk(vdd) - 0.8}] [expr {$ring_y - 0.25}] [expr {$trunk(vdd) + 0.25}] [expr {$ring_y + 0.25}]
tap_low vdd $ring_y

# ----------------------------------------------------------------------------
# Followers and sinks on the substrate
# ----------------------------------------------------------------------------

device m8 nfet_01v8 w $sink_w l $m8_l nf 1 viagl 100
device m7 nfet_01v8 w $sink_w l $m7_l nf 1 viagl 100
device m6 nfet_01v8 w [expr {$m6_w / $m6_nf}] l $m6_l nf $m6_nf viagl 100
device m3 nfet_01v8 w $m3_w l $m3_l nf 1 viagl 100

set y [expr {$ring_y + 0.4 + 1.5}]
foreach name {m8 m7 m6 m3} {
    lassign [half $name] half_width half_height
    set device_x($name) [expr {$left_edge + $half_width}]
    set device_y($name) [expr {$y + $half_height}]
    place $name $device_x($name) $device_y($name)
    set y [expr {$y + 2 * $half_height + 1.0}]
}
set substrate_top [expr {$y - 1.0}]
set substrate_bottom [expr {$device_y(m8) - [lindex [half m8] 1]}]

# Sink sources to the ring, drains to g1 and g4
foreach {name net length} [list m7 g1 $m7_l m8 g4 $m8_l] {
    set source [stripe $device_x($name) $length 1 0]
    set drain  [stripe $device_x($name) $length 1 1]
    hbar m1 $left_edge $source $device_y($name) 0.3
    cut via1 $drain $device_y($name)
    hbar m2 $trunk($net) $drain $device_y($name) 0.32
    tap $net $device_y($name)
}

# Sink gates on nbs
set nbs_low  [gate_y $device_y(m8) $sink_w nfet]
set nbs_high [expr {2 * $device_y(m7) - [gate_y $device_y(m7) $sink_w nfet]}]
vbar m1 0 [expr {$nbs_low - 0.115}] [expr {$nbs_high + 0.115}] 0.3
tag nbs m1 0 [expr {($nbs_low + $nbs_high) / 2.0}]

# M6 stripes and gate rows
set m6_fw [expr {$m6_w / $m6_nf}]
set g4_y  [expr {$device_y(m6) - 2.0}]
set vdd_y [expr {$device_y(m6) + 2.0}]
for {set k 0} {$k <= $m6_nf} {incr k} {
    cut via1 [stripe $device_x(m6) $m6_l $m6_nf $k] [expr {$k % 2 ? $g4_y : $vdd_y}]
}
hbar m2 [stripe $device_x(m6) $m6_l $m6_nf 0] $trunk(g4) $g4_y 0.32
hbar m2 [stripe $device_x(m6) $m6_l $m6_nf 0] [stripe $device_x(m6) $m6_l $m6_nf $m6_nf] $vdd_y 0.32
tap g4 $g4_y
tap vdd $vdd_y
set first [expr {[finger $device_x(m6) $m6_l $m6_nf 0] - 0.145}]
foreach row [list [gate_y $device_y(m6) $m6_fw nfet] [expr {2 * $device_y(m6) - [gate_y $device_y(m6) $m6_fw nfet]}]] {
    hbar m1 $first [expr {$trunk(d4) + 0.2}] $row 0.23
    tap_low d4 $row
}

# M3 drain, source and gate
set vdd_y [expr {$device_y(m3) - 0.6}]
set g1_y  [expr {$device_y(m3) + 0.6}]
cut via1 [stripe $device_x(m3) $m3_l 1 0] $vdd_y
cut via1 [stripe $device_x(m3) $m3_l 1 1] $g1_y
hbar m2 [stripe $device_x(m3) $m3_l 1 0] $trunk(vdd) $vdd_y 0.32
hbar m2 $trunk(g1) [stripe $device_x(m3) $m3_l 1 1] $g1_y 0.32
tap vdd $vdd_y
tap g1 $g1_y
set m3_gate [gate_y $device_y(m3) $m3_w nfet]
tap_low d1 $m3_gate

# Ring spine on vss
vbar m1 $left_edge $substrate_bottom $substrate_top 0.23
tag vss m1 $left_edge [expr {($substrate_bottom + $substrate_top) / 2.0}]

# ----------------------------------------------------------------------------
# Cascode pair in the d4 well
# ----------------------------------------------------------------------------

# A B B A between dummies, one finger a cell. The coincident guard rings
# make one n-well.
set cascode_fw [expr {$cascode_w / $cascode_nf}]
set cells {cascode_left m4_a m5_a m5_b m4_b cascode_right}
device cascode_left  pfet_01v8 w $cascode_fw l $cascode_l nf 1 viagl 100
foreach name {m4_a m5_a m5_b m4_b} {
    device $name pfet_01v8 w $cascode_fw l $cascode_l nf 1
}
device cascode_right pfet_01v8 w $cascode_fw l $cascode_l nf 1 viagr 100
lassign [half m4_a] cell_half_width cell_half_height
set count [llength $cells]
for {set n 0} {$n < $count} {incr n} {
    set cell_x([lindex $cells $n]) [expr {($n - ($count - 1) / 2.0) * 2 * $cell_half_width}]
    place [lindex $cells $n] $cell_x([lindex $cells $n]) $cascode_y
}

array set bar_y [list d1 [expr {$cascode_y - 1.5}] d2 [expr {$cascode_y - 0.5}] \
                      d4 [expr {$cascode_y + 0.5}] out [expr {$cascode_y + 1.5}]]
set row_end [expr {$count * $cell_half_width}]
foreach net {d1 d2 d4 out} {
    hbar m2 [expr {-$row_end}] $row_end $bar_y($net) 0.32
    tap $net $bar_y($net)
}
foreach {name source drain} {m4_a d1 d4 m5_a d2 out m5_b d2 out m4_b d1 d4} {
    cut via1 [stripe $cell_x($name) $cascode_l 1 0] $bar_y($source)
    cut via1 [stripe $cell_x($name) $cascode_l 1 1] $bar_y($drain)
}

# Gate rows join the contacts top and bottom, because each contact alone is
# under the metal1 minimum area.
set top [gate_y $cascode_y $cascode_fw pfet]
set bottom [expr {2 * $cascode_y - $top}]
set first [expr {$cell_x(m4_a) - 0.145}]
set last  [expr {$cell_x(m4_b) + 0.145}]
hbar m1 $first $last $top 0.23
hbar m1 $first $last $bottom 0.23
tap_low g4 $top

# Dummies and the well on d4
foreach {name side} {cascode_left -1 cascode_right 1} {
    short_dummy $cell_x($name) $cascode_y $cascode_fw $cascode_l pfet
    set reach [expr {[pitch $cascode_l 1] / 2.0 + 0.115}]
    fill m1 [expr {$cell_x($name) - $reach}] [expr {$bottom - 0.115}] \
            [expr {$cell_x($name) + $reach}] [expr {$cascode_y - $cascode_fw / 2.0 + 0.3}]
    foreach k {0 1} {
        cut via1 [stripe $cell_x($name) $cascode_l 1 $k] $bar_y(d4)
    }
    hbar m1 [stripe $cell_x($name) $cascode_l 1 0] [stripe $cell_x($name) $cascode_l 1 1] $bar_y(d4) 0.26
    set outer [stripe $cell_x($name) $cascode_l 1 [expr {$side > 0 ? 1 : 0}]]
    hbar m1 $outer [expr {$side * $row_end}] $bar_y(d4) 0.3
}

# ----------------------------------------------------------------------------
# Mirror in the d1 well
# ----------------------------------------------------------------------------

# Order A B B A A B B A with the drains outside and in the middle, so that
# the forward-biased sources on vdd take only inner diffusions.
set mirror_fw [expr {$mirror_w / $mirror_nf}]
set fingers [expr {2 * $mirror_nf}]
set mirror_stripes {d1 vdd d2 vdd d1 vdd d2 vdd d1}
if {[llength $mirror_stripes] != $fingers + 1} { error "mirror stripes do not fit $fingers fingers" }
lassign [matched_row mirror pfet_01v8 $mirror_fw $mirror_l $fingers $mirror_y] dummy_x row_end

array set bar_y [list vdd [expr {$mirror_y - 2.5}] d1 $mirror_y d2 [expr {$mirror_y + 2.5}]]
foreach net {vdd d1 d2} {
    hbar m2 [expr {-$row_end}] $row_end $bar_y($net) 0.32
    tap $net $bar_y($net)
}
set k 0
foreach net $mirror_stripes {
    cut via1 [stripe 0 $mirror_l $fingers $k] $bar_y($net)
    incr k
}

set top [gate_y $mirror_y $mirror_fw pfet]
hbar m1 [expr {[finger 0 $mirror_l $fingers 0] - $mirror_l / 2.0 + 0.02}] \
        [expr {[finger 0 $mirror_l $fingers [expr {$fingers - 1}]] + $mirror_l / 2.0 - 0.02}] $top 0.23
tap_low g1 $top

tie_dummies $dummy_x $row_end $mirror_y $bar_y(d1) $mirror_fw $mirror_l pfet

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

set route_gap 1.4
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
# Trunks and labels
# ----------------------------------------------------------------------------

foreach net {vdd d1 g1 d2 d4 g4 out} {
    set low  [tcl::mathfunc::min {*}$taps($net)]
    set high [tcl::mathfunc::max {*}$taps($net)]
    vbar m3 $trunk($net) [expr {$low - 0.3}] [expr {$high + 0.3}] $trunk_width
    tag $net m3 $trunk($net) [expr {($low + $high) / 2.0}]
}

select top cell
gds write ota.gds
quit -noprompt

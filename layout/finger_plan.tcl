# ----------------------------------------------------------------------------
# finger_plan.tcl  Finger order and diffusion geometry of the core
# ----------------------------------------------------------------------------

# Read by layout/ota.tcl and benches/ota_fingers.tcl, so that the drawing
# and the finger netlist share one plan.

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Each row is one continuous diffusion. A row of two devices holds a pair on
# a shared source, a row of one device a single device. Dummies stand at
# each end in the same diffusion.

array set row_devices {
    pair      {XM9 XM10}
    mirror    {XM1 XM2}
    cascode4  {XM4}
    cascode5  {XM5}
    m3        {XM3}
    m6        {XM6}
    m7        {XM7}
    m8        {XM8}
}

# The 8 um gates of the pair sit 8.6 um from the diffusion edge behind one
# dummy, where the stress terms are nearly spent.
#
# The cascode rows take no dummies. XM4 and XM5 share no net, so each has a
# row of its own, and the two rows are drawn alike, which gives both the
# same distances. Dummies in XM5's row would sit on out inside the d4 well,
# which is forward-biased when the supply is low. Magic lists all but one
# of such dummies' sources with zero area, which BSIM4 replaces by its
# default saturation current. The extracted ota then leaks about 1 uA from
# out into d4 at sf_cold, 0 C, code 31 and 1.2 V, where the drawn areas
# leak about 10 nA, and the headroom bench fails its replica check.
array set row_dummies {
    pair      1
    mirror    2
    cascode4  0
    cascode5  0
    m3        0
    m6        0
    m7        0
    m8        0
}

# ----------------------------------------------------------------------------
# Geometry of the kit's generator
# ----------------------------------------------------------------------------

# Gate edge to the centre of a diffusion contact, and contact centre to the
# diffusion edge. Fingers under 0.185 um are spaced as if they were 0.185 um.
set gate_to_contact 0.145
set contact_to_edge 0.145
set spaced_length   0.185

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc half_pitch {length fingers} {
    set half [expr {$length / 2.0}]
    if {$fingers > 1 && $half < $::spaced_length / 2.0} {
        set half [expr {$::spaced_length / 2.0}]
    }
    return [on_grid [expr {$half + $::gate_to_contact}]]
}

proc pitch {length fingers} {
    return [expr {2 * [half_pitch $length $fingers]}]
}

# Diffusion beyond the outer gate edge, and between two gates
proc end_width {length fingers} {
    return [expr {[half_pitch $length $fingers] + $::contact_to_edge - $length / 2.0}]
}

proc inner_width {length fingers} {
    return [expr {[pitch $length $fingers] - $length}]
}

# ----------------------------------------------------------------------------
# Finger order
# ----------------------------------------------------------------------------
# A finger is {owner gate left right}, with owner "dummy" for a dummy. A
# dummy's stripes sit on the net of the stripe it shares with the row, and
# its gate on the well, because a gate on any other net makes the dummy a
# gate-oxide capacitor to the well. Four mirror dummies with their gates on
# vdd put 32 um^2 of gate oxide on d1 and raised the filter's Q at tt from
# 0.716 to 0.743.
#
# A pair on a shared source mirrors about the row centre with its devices
# exchanged, so both devices see the same distances to the diffusion edges.
# Neighbouring fingers of different devices meet on the shared source, so
# with an even finger count per device the row ends on the source
# (A A B B A A B B), and with an odd count on the drains (A B B A A B).

proc pair_order {fingers} {
    if {$fingers % 2 == 0} {
        for {set k 0} {$k < $fingers} {incr k} {
            lappend order {*}[lrepeat 2 [expr {$k % 2 ? "b" : "a"}]]
        }
    } else {
        set order a
        for {set k 1} {$k < $fingers} {incr k} {
            lappend order {*}[lrepeat 2 [expr {$k % 2 ? "b" : "a"}]]
        }
        lappend order b
    }
    return $order
}

# Devices are {name gate source drain}. A single device ends on its drains
# when it has an even finger count, so its source takes inner stripes only.
proc row_plan {devices fingers dummies well} {
    if {[llength $devices] == 2} {
        lassign $devices a b
        set owners [pair_order $fingers]
        set edge [expr {$fingers % 2 ? [lindex $a 3] : [lindex $a 2]}]
    } else {
        set a [lindex $devices 0]
        set owners [lrepeat $fingers a]
        set edge [lindex $a [expr {$fingers % 2 ? 2 : 3}]]
    }

    set plan {}
    set left $edge
    foreach owner $owners {
        lassign [set $owner] name gate source drain
        if {$left eq $source} {
            set right $drain
        } elseif {$left eq $drain} {
            set right $source
        } else {
            error "finger plan: $name does not reach stripe $left"
        }
        lappend plan [list $name $gate $left $right]
        set left $right
    }

    set first [lindex $plan 0 2]
    set last  [lindex $plan end 3]
    set plan [concat [lrepeat $dummies [list dummy $well $first $first]] \
                     $plan [lrepeat $dummies [list dummy $well $last $last]]]
    return $plan
}

# Net of stripe k, left of finger k
proc stripe_net {plan k} {
    if {$k == [llength $plan]} {
        return [lindex $plan end 3]
    }
    return [lindex $plan $k 2]
}

# ----------------------------------------------------------------------------
# Stress distances and junctions of each finger
# ----------------------------------------------------------------------------

# Gate edge to the left and right diffusion edges (BSIM4 sa and sb)
proc distances {length count k} {
    set outer [end_width $length $count]
    set step  [pitch $length $count]
    return [list [expr {$outer + $k * $step}] [expr {$outer + ($count - 1 - $k) * $step}]]
}

# Area and perimeter of stripe k, split evenly between the fingers on it
proc stripe_share {width length count k} {
    if {$k == 0 || $k == $count} {
        set stripe [end_width $length $count]
        set users 1
    } else {
        set stripe [inner_width $length $count]
        set users 2
    }
    return [list [expr {$width * $stripe / $users}] [expr {2.0 * ($width + $stripe) / $users}]]
}

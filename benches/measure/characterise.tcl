# ----------------------------------------------------------------------------
# characterise.tcl  Verilog-A model parameters from ota admittances
# ----------------------------------------------------------------------------

# Reads the "admittance:" lines of benches/model_characterise.sp. Each proc
# raises an error on anything it cannot use, so a caller never gets a
# parameter set built from a broken run.

namespace eval characterise {
    variable pi 3.14159265358979
}

# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------

# Dict of code -> drive -> {frequency {out_re out_im in_re in_im} ...}
proc characterise::read_lines {log} {
    set table [dict create]
    foreach line [split $log \n] {
        if {![string match "admittance:*" [string trim $line]]} {
            continue
        }
        set fields [lrange [string trim $line] 1 end]
        if {[llength $fields] != 7} {
            return -code error "characterise: unparsed line '$line'"
        }
        lassign $fields code drive frequency out_re out_im in_re in_im
        if {![string is integer -strict $code] || $drive ni {inp inn out}} {
            return -code error "characterise: unparsed line '$line'"
        }
        foreach value [lrange $fields 2 end] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                return -code error "characterise: '$value' is not a number in '$line'"
            }
        }
        if {[dict exists $table $code $drive $frequency]} {
            return -code error "characterise: code $code, $drive at $frequency Hz is printed twice"
        }
        dict set table $code $drive $frequency [list $out_re $out_im $in_re $in_im]
    }
    if {[dict size $table] == 0} {
        return -code error "characterise: no admittance lines"
    }
    return $table
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Pole and zero time constants of (1 + s*zero) / (1 + s*pole) that take the
# value re + j*im at angular frequency omega
proc characterise::pole_zero {re im omega} {
    if {abs($im) < 1e-9} {
        if {abs($re - 1.0) < 1e-6} {
            return [list 0.0 0.0]
        }
        return -code error "characterise: no phase to fit (ratio $re + j$im)"
    }
    set pole [expr {($re - 1.0) / ($omega * $im)}]
    set zero [expr {($im + $omega * $pole * $re) / $omega}]
    if {$pole >= 0} {
        return [list $pole $zero]
    }

    # A magnitude a hair above 1 with lagging phase asks for a negative
    # pole. The zero alone then takes the phase, if the magnitude it leaves
    # is within 0.1 %.
    set zero [expr {$im / ($omega * $re)}]
    set magnitude [expr {hypot($re, $im)}]
    if {abs(hypot(1.0, $omega * $zero) / $magnitude - 1.0) > 1e-3} {
        return -code error "characterise: the fit needs a right-half-plane pole (ratio $re + j$im)"
    }
    return [list 0.0 $zero]
}

# Parameter dict of one code, named as in model/ota.va
proc characterise::parameters {table code {low 1e4} {fit 2e6}} {
    variable pi
    if {![dict exists $table $code]} {
        return -code error "characterise: no lines for code $code"
    }
    foreach drive {inp inn out} {
        foreach frequency [list $low $fit] {
            set found 0
            if {[dict exists $table $code $drive]} {
                dict for {listed values} [dict get $table $code $drive] {
                    if {abs($listed - $frequency) <= 1e-6 * $frequency} {
                        set point($drive,$frequency) $values
                        set found 1
                    }
                }
            }
            if {!$found} {
                return -code error "characterise: code $code has no $drive line at $frequency Hz"
            }
        }
    }
    set omega [expr {2 * $pi * $fit}]

    # Transconductance, both inputs at 10 kHz
    set gm_p [expr {-[lindex $point(inp,$low) 0]}]
    set gm_n [expr {[lindex $point(inn,$low) 0]}]
    if {$gm_p <= 0 || $gm_n <= 0} {
        return -code error "characterise: code $code has no positive transconductance (inp $gm_p, inn $gm_n)"
    }
    if {abs($gm_p - $gm_n) > 0.05 * ($gm_p + $gm_n) / 2} {
        return -code error "characterise: code $code has unequal input transconductances ($gm_p, $gm_n)"
    }
    set gm [expr {($gm_p + $gm_n) / 2}]
    dict set parameters gm $gm

    # Each input path against gm at the fit frequency. The current into out
    # is negative for inp and positive for inn.
    foreach drive {inp inn} suffix {p n} sign {-1 1} {
        lassign $point($drive,$fit) out_re out_im
        lassign [pole_zero [expr {$sign * $out_re / $gm}] [expr {$sign * $out_im / $gm}] $omega] pole zero
        dict set parameters tau_pole_$suffix $pole
        dict set parameters tau_zero_$suffix $zero
    }

    # Output node
    lassign $point(out,$fit) out_re out_im
    if {$out_re <= 0 || $out_im <= 0} {
        return -code error "characterise: code $code has no passive output admittance ($out_re + j$out_im)"
    }
    dict set parameters gout $out_re
    dict set parameters cout [expr {$out_im / $omega}]

    # Input nodes, a capacitance and its lead
    foreach drive {inp inn} suffix {p n} {
        lassign $point($drive,$fit) out_re out_im in_re in_im
        if {$in_im <= 0} {
            return -code error "characterise: code $code has no capacitance at $drive ($in_re + j$in_im)"
        }
        set capacitance [expr {$in_im / $omega}]
        dict set parameters cin$suffix $capacitance
        dict set parameters tau_lead_$suffix [expr {-$in_re / ($omega * $omega * $capacitance)}]
    }
    return $parameters
}

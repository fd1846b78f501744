#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl  Verilog-A filter against the transistors at one corner
# ----------------------------------------------------------------------------

# signoff starts this in the project's root. Only figure and diagnostic
# lines reach stdout, because signoff reads every "name = value" line there
# as a figure.

source [file join [pwd] benches model_runs.tcl]
set folder $env(SIGNOFF_DIR)

proc figure_values {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} {
                return -code error "model: unparsed line '$line'"
            }
            lappend values $value
        }
    }
    return $values
}

if {[catch {
    model_prepare $folder

    # ------------------------------------------------------------------------
    # Transistor filter, trimmed by the ac bench's own search
    # ------------------------------------------------------------------------

    set lines [split [model_read [file join $model_root benches ac.sp]] \n]
    set deck [file join $folder transistor.sp]
    model_write $deck [join [concat [list [lindex $lines 0] ".include corner.sp" \
        ".include cells.sp"] [lrange $lines 1 end]] \n]
    set log [model_run $folder $deck transistor]

    set codes   [figure_values $log code]
    set cutoffs [figure_values $log fc_mhz]
    if {[llength $codes] != 1 || [llength $cutoffs] != 1} {
        error "model: the transistor run printed [llength $codes] codes and [llength $cutoffs] cutoffs, expected one each"
    }
    set code [expr {int([lindex $codes 0])}]
    set transistor_mhz [lindex $cutoffs 0]

    # ------------------------------------------------------------------------
    # Characterisation and model filter at that code
    # ------------------------------------------------------------------------

    set parameters [model_characterise $folder $code]
    set model_mhz [dict get [model_cutoffs $folder $parameters] $code]
    if {$transistor_mhz <= 0 || $model_mhz <= 0} {
        error "model: cutoffs must be positive ($transistor_mhz, $model_mhz MHz)"
    }
    set error_pct [expr {100.0 * ($model_mhz - $transistor_mhz) / $transistor_mhz}]
} message]} {
    puts stderr $message
    exit 1
}

dict for {name value} [dict get $parameters $code] {
    puts [format "model_%s: %.6g" $name $value]
}
puts "code = $code"
puts [format "fc_transistor_mhz = %.6f" $transistor_mhz]
puts [format "fc_model_mhz = %.6f" $model_mhz]
puts [format "fc_error_pct = %.4f" $error_pct]

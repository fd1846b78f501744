#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl  Verilog-A filter against the transistors at one corner
# ----------------------------------------------------------------------------

# signoff starts this in the project's root. Only figure and diagnostic
# lines reach stdout, because signoff reads every "name = value" line there
# as a figure.

source [file join [pwd] benches model_runs.tcl]
set folder $env(SIGNOFF_DIR)

if {[catch {
    model_prepare $folder

    # ------------------------------------------------------------------------
    # Transistor filter, trimmed by the ac bench's own search
    # ------------------------------------------------------------------------

    lassign [model_transistors $folder] code transistor_mhz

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

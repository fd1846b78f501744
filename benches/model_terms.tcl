#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_terms.tcl  Model agreement with terms of the model left out
# ----------------------------------------------------------------------------

# Design run of benches/design.toml. Runs the model bench's steps, then the
# model filter again with the excess-phase terms set to zero, to show which
# terms the agreement needs.

source [file join [pwd] benches model_runs.tcl]
set folder $env(SIGNOFF_DIR)

if {[catch {
    model_prepare $folder

    lassign [model_transistors $folder] code transistor_mhz

    set full [dict get [model_characterise $folder $code] $code]

    # Input leads off, then every time constant off
    set no_lead $full
    dict set no_lead tau_lead_p 0
    dict set no_lead tau_lead_n 0
    set no_phase $no_lead
    foreach name {tau_pole_p tau_zero_p tau_pole_n tau_zero_n} {
        dict set no_phase $name 0
    }

    # The inp path's pole and zero on both inputs
    set one_path $full
    dict set one_path tau_pole_n [dict get $full tau_pole_p]
    dict set one_path tau_zero_n [dict get $full tau_zero_p]

    foreach variant {full no_lead no_phase one_path} {
        dict set cutoffs $variant [dict get \
            [model_cutoffs $folder [dict create $code [set $variant]] $variant] $code]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "code = $code"
puts [format "fc_transistor_mhz = %.6f" $transistor_mhz]
dict for {variant value} $cutoffs {
    puts [format "fc_%s_mhz = %.6f" $variant $value]
    puts [format "error_%s_pct = %.4f" $variant [expr {100.0 * ($value - $transistor_mhz) / $transistor_mhz}]]
}

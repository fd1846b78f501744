#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_sweep.tcl  Model cutoff at all 32 codes at one corner
# ----------------------------------------------------------------------------

# Design run of benches/design.toml, started by make sweep. The ota is
# characterised at every code at this corner, then the model filter runs at
# every code. Each code goes to stdout as one "sweep:" line.

source [file join [pwd] benches model_runs.tcl]
set folder $env(SIGNOFF_DIR)

set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}

if {[catch {
    model_prepare $folder
    set parameters [model_characterise $folder $codes]
    set cutoffs [model_cutoffs $folder $parameters]
} message]} {
    puts stderr $message
    exit 1
}

foreach code $codes {
    set values [dict get $parameters $code]
    puts [format "sweep: %d %.6f %.6g %.6g %.6g %.6g" $code [dict get $cutoffs $code] \
        [dict get $values gm] [dict get $values gout] \
        [dict get $values tau_pole_p] [dict get $values tau_pole_n]]
}
puts "codes_swept = [llength $codes]"
puts [format "fc_code0_mhz = %.6f" [dict get $cutoffs 0]]
puts [format "fc_code31_mhz = %.6f" [dict get $cutoffs 31]]

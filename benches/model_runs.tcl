# ----------------------------------------------------------------------------
# model_runs.tcl  Run folder and ngspice runs of the model benches
# ----------------------------------------------------------------------------

set model_root [pwd]
source [file join $model_root benches measure characterise.tcl]

# Same start-up settings as signoff gives its runs
set model_spice_init {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa}

# Lines that make a run worthless
set model_error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Undefined parameter|Unable to open input file|Warning from checkvalid}

proc model_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

# Corner and cells from signoff, the netlist without the ota for the model
# filter, the start-up file, and the model compiled from source
proc model_prepare {folder} {
    global env model_root model_spice_init

    model_write [file join $folder corner.sp] ".include $env(SIGNOFF_HEADER)\n"
    model_write [file join $folder cells.sp] ".include $env(SIGNOFF_NETLIST)\n"

    set kept {}
    set skipping 0
    set removed 0
    foreach line [split [model_read $env(SIGNOFF_NETLIST)] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+ota\s} $line]} {
            set skipping 1
            incr removed
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && [regexp -nocase {^\s*\.ends\M} $line]} {
            set skipping 0
        }
    }
    if {$removed != 1 || $skipping} {
        return -code error "model: the netlist holds $removed complete ota subcircuits, expected 1"
    }
    model_write [file join $folder cells_model.sp] [join $kept \n]\n

    set benches [file join $model_root benches]
    set spice   [file join $model_root spice]
    model_write [file join $folder .spiceinit] \
        "$model_spice_init\nsetcs sourcepath = ( \$sourcepath '$benches' '$spice' )\n"

    # OpenVAF reports on stderr even when it succeeds
    set osdi [file join $folder ota.osdi]
    file delete -force $osdi
    if {[catch {exec -ignorestderr openvaf [file join $model_root model ota.va] -o $osdi} message]} {
        return -code error "model: openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        return -code error "model: openvaf wrote no ota.osdi"
    }
}

# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------

# Runs deck in folder, keeps its log as name.log and returns the log. ngspice
# -b exits 0 after most errors, so the log decides.
proc model_run {folder deck name} {
    global env model_root model_error_pattern

    set env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    model_write [file join $folder $name.log] $log

    set errors {}
    foreach line [split $log \n] {
        if {[regexp $model_error_pattern $line]} {
            lappend errors [string trim $line]
        }
    }
    if {$status || [llength $errors] > 0} {
        return -code error "model: $name run failed: [lindex [concat $errors [list "ngspice exit status"]] 0]"
    }
    return $log
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

# Every value printed as "name = value" in log order
proc model_figures {log name} {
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

# Code and cutoff in MHz of the transistor filter, trimmed by the ac bench's
# own deck and search, as a list
proc model_transistors {folder} {
    global model_root
    set lines [split [model_read [file join $model_root benches ac.sp]] \n]
    set deck [file join $folder transistor.sp]
    model_write $deck [join [concat [list [lindex $lines 0] ".include corner.sp" \
        ".include cells.sp"] [lrange $lines 1 end]] \n]
    set log [model_run $folder $deck transistor]

    set codes   [model_figures $log code]
    set cutoffs [model_figures $log fc_mhz]
    if {[llength $codes] != 1 || [llength $cutoffs] != 1} {
        return -code error "model: the transistor run printed [llength $codes] codes and [llength $cutoffs] cutoffs, expected one each"
    }
    return [list [expr {int([lindex $codes 0])}] [lindex $cutoffs 0]]
}

# Parameter dict of every listed code, from one characterisation run
proc model_characterise {folder codes} {
    global model_root
    model_write [file join $folder codes.sp] ".control\nset model_codes = ( $codes )\n.endc\n"
    set log [model_run $folder [file join $model_root benches model_characterise.sp] characterise]
    set table [characterise::read_lines $log]
    set result [dict create]
    foreach code $codes {
        dict set result $code [characterise::parameters $table $code]
    }
    return $result
}

# Cutoff in MHz of the model filter at every code of the dict, as a dict
proc model_cutoffs {folder parameters {name model_filter}} {
    global model_root
    set steps {}
    dict for {code values} $parameters {
        lappend steps ".control" "alterparam code = $code"
        dict for {parameter value} $values {
            lappend steps "alterparam ota_$parameter = $value"
        }
        lappend steps "reset" "ac dec 50 10k 100meg" \
            "let resp_out  = v(out)" "let resp_core = v(xdut.lp)" \
            "echo \"model_code: $code\"" ".endc" ".include measure/response.ctl"
    }
    model_write [file join $folder steps.sp] [join $steps \n]\n
    file copy -force [file join $folder steps.sp] [file join $folder $name.steps.sp]

    set log [model_run $folder [file join $model_root benches model_filter.sp] $name]

    # Each code's block prints its code, then one fc_mhz
    set cutoffs [dict create]
    set code ""
    foreach line [split $log \n] {
        if {[regexp {^model_code:\s+(\d+)\s*$} $line -> found]} {
            set code $found
        } elseif {[regexp {^fc_mhz\s*=\s*(\S+)\s*$} $line -> value]} {
            if {$code eq "" || [dict exists $cutoffs $code] || ![string is double -strict $value]} {
                return -code error "model: unexpected cutoff line '$line'"
            }
            dict set cutoffs $code $value
        }
    }
    foreach code [dict keys $parameters] {
        if {![dict exists $cutoffs $code]} {
            return -code error "model: the model filter printed no cutoff at code $code"
        }
    }
    return $cutoffs
}

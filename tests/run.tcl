#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl  Test decks of the bench measurement includes
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set misses [file join $root tests misses]

set time_limit 60

# Same start-up settings as signoff gives its runs
set spice_init {
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
}

# Figures that the includes print, allowed in a log without an expectation
set include_figures {code gain_db fc_mhz peaking_db atten_8m_db q thd_db settle_us}

# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

# Lines that make a run worthless, as signoff counts them
set error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Undefined parameter|Unable to open input file|Warning from checkvalid}

proc error_lines {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp $::error_pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Every "name = value" line, as name and value pairs in log order
proc figure_lines {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            lappend found [string tolower $name] $value
        }
    }
    return $found
}

# Every "name: value" diagnostic with a numeric value
proc diagnostic_lines {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*):\s+(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            lappend found [string tolower $name] $value
        }
    }
    return $found
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# ----------------------------------------------------------------------------
# Expectations
# ----------------------------------------------------------------------------

# A case states what it expects in its header lines:
#   * expect error               an Error line and no figure it does not name
#   * expect NAME VALUE TOL      figure NAME within TOL of VALUE
#   * expect NAME below LIMIT    figure NAME under LIMIT
#   * expect NAME: VALUE TOL     diagnostic "NAME: number" within TOL of VALUE
#   * expect text WORDS          the log holds WORDS
#   * expect no NAME             figure NAME is never printed
proc read_expectations {deck} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel

    set expectations {}
    foreach line $lines {
        if {![regexp {^\*\s*expect\M\s*(.*)$} $line -> rest]} {
            continue
        }
        set rest [string trim $rest]
        if {$rest eq "error"} {
            lappend expectations [list error]
        } elseif {[regexp {^text\s+(.+)$} $rest -> words]} {
            lappend expectations [list text $words]
        } elseif {[regexp {^no\s+([A-Za-z_]\w*)$} $rest -> name]} {
            lappend expectations [list absent [string tolower $name]]
        } elseif {[regexp {^([A-Za-z_]\w*)\s+below\s+(\S+)$} $rest -> name limit] && [finite $limit]} {
            lappend expectations [list below [string tolower $name] $limit]
        } elseif {[regexp {^([A-Za-z_]\w*):\s+(\S+)\s+(\S+)$} $rest -> name value tolerance] \
                  && [finite $value] && [finite $tolerance] && $tolerance > 0} {
            lappend expectations [list diagnostic [string tolower $name] $value $tolerance]
        } elseif {[regexp {^([A-Za-z_]\w*)\s+(\S+)\s+(\S+)$} $rest -> name value tolerance] \
                  && [finite $value] && [finite $tolerance] && $tolerance > 0} {
            lappend expectations [list figure [string tolower $name] $value $tolerance]
        } else {
            return -code error "unparsed expectation '$rest'"
        }
    }
    if {[llength $expectations] == 0} {
        return -code error "no expectation"
    }
    return $expectations
}

proc values_of {pairs name} {
    set values {}
    foreach {key value} $pairs {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

# Empty when the log meets every expectation, else the first reason
proc judge {log expectations} {
    set errors      [error_lines $log]
    set figures     [figure_lines $log]
    set diagnostics [diagnostic_lines $log]
    set wants_error [expr {[lsearch -index 0 $expectations error] >= 0}]

    # Beside an error, only figures that the case names may be printed
    set expected {}
    foreach expectation $expectations {
        if {[lindex $expectation 0] in {figure below}} {
            lappend expected [lindex $expectation 1]
        }
    }
    if {$wants_error} {
        if {[llength $errors] == 0} {
            return "no Error line"
        }
        foreach {name found} $figures {
            if {$name ni $expected} {
                return "printed $name = $found beside its error"
            }
        }
    } elseif {[llength $errors] > 0} {
        return "ngspice printed '[lindex $errors 0]'"
    }

    set named {}
    foreach expectation $expectations {
        lassign $expectation kind name value tolerance
        switch -- $kind {
            error {}
            text {
                if {[string first $name $log] < 0} {
                    return "no line holds '$name'"
                }
            }
            absent {
                set values [values_of $figures $name]
                if {[llength $values] > 0} {
                    return "printed $name = [lindex $values 0], expected none"
                }
            }
            diagnostic {
                set values [values_of $diagnostics $name]
                if {[llength $values] == 0} {
                    return "no diagnostic $name"
                }
                foreach found $values {
                    if {abs($found - $value) > $tolerance} {
                        return "$name: $found, expected $value +- $tolerance"
                    }
                }
            }
            figure - below {
                lappend named $name
                set values [values_of $figures $name]
                if {[llength $values] == 0} {
                    return "no figure $name"
                }
                foreach found $values {
                    if {![finite $found]} {
                        return "$name = $found is not a number"
                    }
                    if {$kind eq "figure" && abs($found - $value) > $tolerance} {
                        return "$name = $found, expected $value +- $tolerance"
                    }
                    if {$kind eq "below" && $found >= $value} {
                        return "$name = $found, expected below $value"
                    }
                }
            }
        }
    }

    foreach {name found} $figures {
        if {$name ni $named && $name ni $::include_figures} {
            return "stray figure line $name = $found"
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# ngspice reads .spiceinit from the deck's folder before any other, and
# resolves a relative .include against the working folder before the deck's.
# Each case therefore runs in an empty folder of its own, and a start-up
# file beside the cases is refused.
proc run_case {deck folder} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [string trimleft $::spice_init]
    close $channel

    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec timeout $::time_limit ngspice -b $deck 2>@1} log options]
    cd $here

    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel

    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                if {[lindex $code 2] == 124} {
                    return [list "" "timed out after $::time_limit s"]
                }
                return [list "" "ngspice exited with code [lindex $code 2]"]
            }
            CHILDKILLED {
                return [list "" "ngspice was killed by [lindex $code 2]"]
            }
            default {
                return [list "" "could not run ngspice: $log"]
            }
        }
    }
    return [list $log ""]
}

# ----------------------------------------------------------------------------
# Suite
# ----------------------------------------------------------------------------

if {[file exists [file join $cases .spiceinit]]} {
    puts "tests/cases/.spiceinit would override the run settings; remove it"
    exit 2
}

# Listed misses, one "NAME reason" a line
set listed [dict create]
if {[file exists $misses]} {
    set channel [open $misses]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set listed $name $reason
    }
    close $channel
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] duntra_tests_[pid]]
file delete -force $scratch

set passed     0
set failed     0
set unexpected 0

foreach deck [lsort [glob -nocomplain -directory $cases *.sp]] {
    set name   [file rootname [file tail $deck]]
    set folder [file join $scratch $name]

    if {[catch {read_expectations $deck} expectations]} {
        set reason $expectations
    } else {
        lassign [run_case $deck $folder] log reason
        if {$reason eq ""} {
            set reason [judge $log $expectations]
        }
    }

    if {$reason eq ""} {
        puts "pass $name"
        incr passed
    } elseif {[dict exists $listed $name]} {
        puts "miss $name: $reason"
        incr failed
    } else {
        if {[file exists [file join $folder run.log]]} {
            append reason " (log [file join $folder run.log])"
        }
        puts "fail $name: $reason"
        incr failed
        incr unexpected
    }
}

# Listed misses count as failed here but leave the exit code alone
puts "$passed passed, $failed failed"

if {$unexpected == 0} {
    file delete -force $scratch
}
exit [expr {$unexpected > 0}]

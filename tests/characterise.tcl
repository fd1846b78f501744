#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# characterise.tcl  Test cases of the model parameter fit
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set misses [file join $root tests misses]
source [file join $root benches measure characterise.tcl]

# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

# A case holds "admittance:" lines as the characterisation deck prints
# them, and header lines:
#   # code N                     code to fit (default 9)
#   # synthesise NAME VALUE ...  add the lines of the model with these values
#   # expect error WORDS         the fit fails with WORDS in its message
#   # expect NAME VALUE TOL      parameter NAME within TOL of VALUE

# Admittance lines of model/ota.va's equations at 10 kHz and 2 MHz
proc synthesise {code values} {
    set parameters [dict create gm 0 gout 0 cout 0 tau_pole_p 0 tau_zero_p 0 \
        tau_pole_n 0 tau_zero_n 0 cinp 0 cinn 0 tau_lead_p 0 tau_lead_n 0]
    foreach {name value} $values {
        if {![dict exists $parameters $name]} {
            return -code error "unknown parameter $name"
        }
        dict set parameters $name $value
    }
    dict with parameters {}

    set lines {}
    foreach frequency {1e4 2e6} {
        set omega [expr {2 * 3.14159265358979 * $frequency}]
        foreach drive {inp inn} suffix {p n} sign {-1 1} {
            set pole [set tau_pole_$suffix]
            set zero [set tau_zero_$suffix]
            set lead [set tau_lead_$suffix]
            set capacitance [set cin$suffix]

            # gm (1 + j w zero) / (1 + j w pole), then the sign of the input
            set denominator [expr {1 + pow($omega * $pole, 2)}]
            set ratio_re [expr {(1 + $omega * $omega * $zero * $pole) / $denominator}]
            set ratio_im [expr {$omega * ($zero - $pole) / $denominator}]
            set out_re [expr {$sign * $gm * $ratio_re}]
            set out_im [expr {$sign * $gm * $ratio_im}]

            # j w C (1 + j w lead)
            set in_re [expr {-$omega * $omega * $capacitance * $lead}]
            set in_im [expr {$omega * $capacitance}]
            lappend lines "admittance: $code $drive $frequency $out_re $out_im $in_re $in_im"
        }
        set out_im [expr {$omega * $cout}]
        lappend lines "admittance: $code out $frequency $gout $out_im $gout $out_im"
    }
    return [join $lines \n]
}

proc run_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set code 9
    set log {}
    set expectations {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^#\s*code\s+(\d+)$} $line -> code]} {
        } elseif {[regexp {^#\s*synthesise\s+(.+)$} $line -> values]} {
            lappend log [synthesise $code $values]
        } elseif {[regexp {^#\s*expect\s+error\s+(.+)$} $line -> words]} {
            lappend expectations [list error $words]
        } elseif {[regexp {^#\s*expect\s+(\w+)\s+(\S+)\s+(\S+)$} $line -> name value tolerance]} {
            lappend expectations [list figure $name $value $tolerance]
        } elseif {[regexp {^#\s*expect} $line]} {
            return "unparsed expectation '$line'"
        } elseif {![string match "#*" $line]} {
            lappend log $line
        }
    }
    if {[llength $expectations] == 0} {
        return "no expectation"
    }

    set failed [catch {
        characterise::parameters [characterise::read_lines [join $log \n]] $code
    } result]
    foreach expectation $expectations {
        lassign $expectation kind name value tolerance
        if {$kind eq "error"} {
            if {!$failed} {
                return "no error, fitted $result"
            }
            if {[string first $name $result] < 0} {
                return "error '$result' lacks '$name'"
            }
        } else {
            if {$failed} {
                return "error '$result'"
            }
            if {![dict exists $result $name]} {
                return "no parameter $name"
            }
            set found [dict get $result $name]
            if {abs($found - $value) > $tolerance} {
                return "$name = $found, expected $value +- $tolerance"
            }
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Suite
# ----------------------------------------------------------------------------

set listed [dict create]
if {[file exists $misses]} {
    set channel [open $misses]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s*(.*)$} $line -> name reason]} {
            dict set listed $name $reason
        }
    }
    close $channel
}

set passed     0
set failed     0
set unexpected 0
foreach path [lsort [glob -nocomplain -directory $cases characterise_*.txt]] {
    set name [file rootname [file tail $path]]
    if {[catch {run_case $path} reason]} {
        set reason "could not run: $reason"
    }
    if {$reason eq ""} {
        puts "pass $name"
        incr passed
    } elseif {[dict exists $listed $name]} {
        puts "miss $name: $reason"
        incr failed
    } else {
        puts "fail $name: $reason"
        incr failed
        incr unexpected
    }
}
if {$passed + $failed == 0} {
    puts "no characterise cases found in $cases"
    exit 1
}

# Listed misses count as failed here but leave the exit code alone
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]

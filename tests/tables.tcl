#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tables.tcl  Tests of the result and characteristics tables
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  tests/cases/tables
set config $cases/config.toml
cd $root

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Each case is a name, its generator arguments and what it expects: "fail"
# with words of the message, or checks of the written tables. A results check
# names the row, the column and the cell, a characteristics check the
# parameter, words of its condition, the column and the cell, a range check
# the corner, the temperature, the column and the cell, and a least check
# words of the range margins' text.
set good {
    {results cutoff_trimmed worst "2.050 MHz at ff_hot"}
    {results cutoff_trimmed tt "2.000 MHz"}
    {results cutoff_trimmed status met}
    {results cutoff_trimmed source extracted}
    {results cutoff_trimmed limit "1.92 to 2.08 MHz"}
    {results cutoff_code0 worst "1.700 MHz at ff_hot, 0 C"}
    {results cutoff_code0 tt "1.400 MHz at 0 C"}
    {results cutoff_code31 worst "2.300 MHz at ss_cold, 70 C"}
    {results cutoff_code31 tt "2.600 MHz at 70 C"}
    {results noise worst "150.0 uV at tt"}
    {results passband_gain_mismatch worst "-0.4500 dB at tt sample 2"}
    {results passband_gain_mismatch tt "-0.4500 dB, worst of 3 samples"}
    {results level_shift_loops worst "0 % at every corner"}
    {results startup worst "37.50 us at ss_cold"}
    {results startup tt "33.00 us, worst of 3 points"}
    {results model_agreement status "not measured"}
    {results model_agreement source model}
    {results "offset_sigma (stretch)" tt "3.150 mV"}
    {results "pfet_saturation (project's own)" worst "2.500 mV at ff_hot"}
    {characteristics "Cutoff after trim" "3 corners" min 1.960}
    {characteristics "Cutoff after trim" "3 corners" typ 2.000}
    {characteristics "Cutoff after trim" "3 corners" max 2.050}
    {characteristics "Cutoff after trim" "3 corners" condition "3 corners of section 6, each at its own supply and temperature, trimmed code"}
    {characteristics "Cutoff at code 0" ", 0 C," condition "3 corners of section 6, each at its own supply, 0 C, code 0"}
    {characteristics "Output noise" "tt, 1.5 V, 27 C" condition "tt, 1.5 V, 27 C, trimmed code"}
    {characteristics "Cutoff at code 0" ", 0 C," min 1.300}
    {characteristics "Cutoff at code 0" ", 0 C," typ 1.400}
    {characteristics "Cutoff at code 0" ", 0 C," max 1.700}
    {characteristics "Cutoff at code 0" ", 70 C," min 1.100}
    {characteristics "Cutoff at code 0" ", 70 C," max 1.500}
    {characteristics "Cutoff at code 31" ", 70 C," min 2.300}
    {characteristics "Cutoff at code 31" ", 70 C," typ 2.600}
    {characteristics "Cutoff at code 31" ", 70 C," max 3.100}
    {characteristics "Output noise" "tt, 1.5 V, 27 C" typ 150.0}
    {characteristics "Passband gain in every sample" "3 samples" min -0.4500}
    {characteristics "Passband gain in every sample" "3 samples" typ ""}
    {characteristics "Passband gain in every sample" "3 samples" max -0.1000}
    {characteristics "Settling time" "codes 0 and 31" min 12.00}
    {characteristics "Settling time" "codes 0 and 31" typ 33.00}
    {characteristics "Settling time" "codes 0 and 31" max 37.50}
    {characteristics "Offset sigma" "30 samples" typ 3.150}
    {range tt "0 C" code0 1.400}
    {range tt "0 C" margin31 40.9}
    {range ff_hot "0 C" code0 1.700}
    {range ff_hot "0 C" margin0 5.6}
    {range ss_cold "70 C" code31 2.300}
    {range ss_cold "70 C" margin31 4.5}
    {range ff_hot "70 C" margin0 16.7}
    {least "5.6 % at code 0 at ff_hot, 0 C"}
    {least "4.5 % at code 31 at ss_cold, 70 C"}
    {status_words}
}

# Equal worst values go to the first in the file
set tie_last  {{results mirror_stability worst "0.03000 dB at ss_cold"}}
set tie_first {{results mirror_stability worst "0.03000 dB at ff_hot"}}

# Two-sided rows whose worst value lies at the other edge from the value
# farthest from tt, worst last in one row and first in the other
set two_sided {
    {results cutoff_trimmed worst "2.065 MHz at ff_hot"}
    {results cutoff_trimmed tt "2.030 MHz"}
    {results cutoff_trimmed status met}
    {results model_agreement worst "-2.600 % at ff_hot"}
    {results model_agreement tt "-0.5000 %"}
    {results model_agreement status met}
}

# The nearer edge decides, not the lower value
set nearest_edge {
    {results cutoff_trimmed worst "2.032 MHz at ff_hot"}
    {results cutoff_trimmed tt "1.994 MHz"}
}

set missed {
    {results cutoff_trimmed worst "2.100 MHz at ff_hot"}
    {results cutoff_trimmed status "missed at ff_hot"}
    {results cutoff_code31 status met}
}

set broken_config [list -spec $cases/worst_last -pending $cases/pending -config]
set cases_list [list \
    worst_last       [list -spec $cases/worst_last  -config $config -pending $cases/pending] [concat $good $tie_last] \
    worst_first      [list -spec $cases/worst_first -config $config -pending $cases/pending] [concat $good $tie_first] \
    two_sided        [list -spec $cases/two_sided   -config $config -pending $cases/pending] $two_sided \
    nearest_edge     [list -spec $cases/nearest_edge -config $config -pending $cases/pending] $nearest_edge \
    missed           [list -spec $cases/missed      -config $config -pending $cases/pending] $missed \
    no_values        [list -spec $cases/no_values   -config $config -pending $cases/pending] {fail "cannot read"} \
    no_table         [list -spec $cases/no_table    -config $config -pending $cases/pending] {fail "cannot read"} \
    garbled_value    [list -spec $cases/garbled_value  -config $config -pending $cases/pending] {fail "is not a number"} \
    short_line       [list -spec $cases/short_line     -config $config -pending $cases/pending] {fail "unparsed line"} \
    missing_row      [list -spec $cases/missing_row    -config $config -pending $cases/pending] {fail "row noise has no value"} \
    unknown_row      [list -spec $cases/unknown_row    -config $config -pending $cases/pending] {fail "row gain_typo is not in"} \
    unknown_corner   [list -spec $cases/unknown_corner -config $config -pending $cases/pending] {fail "corner 'sf_cold' is not in"} \
    wrong_unit       [list -spec $cases/wrong_unit     -config $config -pending $cases/pending] {fail "unit 'mV' of noise"} \
    garbled_table    [list -spec $cases/garbled_table  -config $config -pending $cases/pending] {fail "unparsed line"} \
    unknown_status   [list -spec $cases/unknown_status -config $config -pending $cases/pending] {fail "unparsed status"} \
    table_missing_row [list -spec $cases/table_missing_row -config $config -pending $cases/pending] {fail "row pfet_saturation is not in"} \
    table_worst_off  [list -spec $cases/table_worst_off -config $config -pending $cases/pending] {fail "worst is 1.96"} \
    verdict_off      [list -spec $cases/verdict_off    -config $config -pending $cases/pending] {fail "is met in"} \
    not_pending      [list -spec $cases/worst_last     -config $config -pending $cases/pending_none] {fail "no pending entry"} \
    no_pending_file  [list -spec $cases/worst_last     -config $config -pending $cases/absent] {fail "cannot read"} \
    missing_limits   [list {*}$broken_config $cases/config_missing_limits.toml] {fail "cannot read"} \
    garbled_config   [list {*}$broken_config $cases/config_garbled.toml] {fail "unparsed line"} \
    range_missing_point [list -spec $cases/range_missing_point -config $config -pending $cases/pending] {fail "row cutoff_code31 has 0 values at ss_cold, 70 C"} \
    range_two_values [list -spec $cases/range_two_values -config $config -pending $cases/pending] {fail "row cutoff_code0 has 2 values at tt, 0 C"} \
]

# ----------------------------------------------------------------------------
# Written tables
# ----------------------------------------------------------------------------

# Rows of a list table, header left out
proc read_table {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set row {}
    foreach line $lines {
        if {[regexp {^   \* - ?(.*)$} $line -> cell]} {
            if {$row ne {}} {
                lappend rows $row
            }
            set row [list $cell]
        } elseif {[regexp {^     - ?(.*)$} $line -> cell]} {
            lappend row $cell
        }
    }
    if {$row ne {}} {
        lappend rows $row
    }
    return [lrange $rows 1 end]
}

proc check {folder expectation} {
    set results [read_table [file join $folder results.rst]]
    set characteristics [read_table [file join $folder characteristics.rst]]
    set kind [lindex $expectation 0]

    if {$kind eq "status_words"} {
        foreach row $results {
            if {[string match *schematic* [lindex $row 4]]} {
                return "status of [lindex $row 0] reads '[lindex $row 4]'"
            }
        }
        return ""
    }

    if {$kind eq "least"} {
        set channel [open [file join $folder range_margins.rst]]
        set text [regsub -all {\s+} [read $channel] " "]
        close $channel
        set words [lindex $expectation 1]
        return [expr {[string first $words $text] >= 0 ? "" : "range margins lack '$words'"}]
    }

    if {$kind eq "range"} {
        lassign $expectation -> corner temperature column wanted
        set index [lsearch -exact {corner temperature code0 margin0 code31 margin31} $column]
        foreach row [read_table [file join $folder range_margins.rst]] {
            if {[lindex $row 0] eq $corner && [lindex $row 1] eq $temperature} {
                set found [lindex $row $index]
                return [expr {$found eq $wanted ? "" : "$corner $temperature $column is '$found', not '$wanted'"}]
            }
        }
        return "no range margins at $corner, $temperature"
    }

    if {$kind eq "results"} {
        lassign $expectation -> name column wanted
        set index [lsearch -exact {row limit tt worst status source} $column]
        foreach row $results {
            if {[lindex $row 0] eq $name} {
                set found [lindex $row $index]
                return [expr {$found eq $wanted ? "" : "$name $column is '$found', not '$wanted'"}]
            }
        }
        return "no results row $name"
    }

    lassign $expectation -> parameter words column wanted
    set index [lsearch -exact {parameter condition min typ max unit} $column]
    set matches {}
    foreach row $characteristics {
        if {[lindex $row 0] eq $parameter && [string first $words [lindex $row 1]] >= 0} {
            lappend matches $row
        }
    }
    if {[llength $matches] != 1} {
        return "[llength $matches] characteristics rows '$parameter' with '$words'"
    }
    set found [lindex $matches 0 $index]
    return [expr {$found eq $wanted ? "" : "$parameter ($words) $column is '$found', not '$wanted'"}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] duntra_tables_[pid]]
file delete -force $scratch

set passed 0
set failed 0
foreach {name arguments expectations} $cases_list {
    set folder [file join $scratch $name]
    file mkdir $folder
    set status [catch {exec tclsh doc/tables.tcl T1 {*}$arguments -out $folder 2>@1} log]

    set reasons {}
    if {[lindex $expectations 0] eq "fail"} {
        if {$status == 0} {
            lappend reasons "the generator exited 0"
        } elseif {[string first [lindex $expectations 1] $log] < 0} {
            lappend reasons "message '[string trim $log]' lacks '[lindex $expectations 1]'"
        }
    } elseif {$status != 0} {
        lappend reasons "the generator failed: [string trim $log]"
    } else {
        foreach expectation $expectations {
            set reason [check $folder $expectation]
            if {$reason ne ""} {
                lappend reasons $reason
            }
        }
    }

    if {[llength $reasons] == 0} {
        puts "pass tables_$name"
        incr passed
    } else {
        puts "fail tables_$name: [join $reasons {; }]"
        incr failed
    }
}

puts "$passed passed, $failed failed"
if {$failed == 0} {
    file delete -force $scratch
}
exit [expr {$failed > 0}]

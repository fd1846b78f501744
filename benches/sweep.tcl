#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sweep.tcl  Model code sweep over corners, error budget and plot
# ----------------------------------------------------------------------------

# usage: tclsh benches/sweep.tcl [report], from the project's root (make
# sweep). With report, the outputs are written again from the logs of the
# last run in build/sweep, without simulating.

set logs    build/sweep
set table   doc/sweep.csv
set report  doc/sweep.rst
set picture doc/sweep.png
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

set corners      {tt ss_cold ff_hot sf_cold fs_hot}
set temperatures {0 27 70}
set target       2.0
set trim_limit   4.0
set code0_max    1.8
set code31_min   2.2

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set report_only [expr {[lindex $argv 0] eq "report"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$report_only)} {
    fail "usage: tclsh benches/sweep.tcl \[report\]"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Every corner at the three temperatures on the model, then the transistor
# code sweep at tt and the three temperatures for the comparison
set runs {}
foreach corner $corners {
    lappend runs [list benches/design.toml model_sweep $corner "temp=[join $temperatures ,]" $logs/model_$corner]
}
lappend runs [list signoff/duntra.toml code_sweep tt "temp=[join $temperatures ,]" $logs/transistor_tt]

# Commit of the design that was run, marked when the tree differs from it,
# kept beside the logs for a later report
if {!$report_only} {
    if {[catch {exec git rev-parse --short HEAD} revision]} {
        fail "no git commit to name"
    }
    if {![catch {exec git status --porcelain --untracked-files=no -- spice benches model signoff} changes] && $changes ne ""} {
        append revision " with uncommitted changes"
    }
    file delete -force $logs
    file mkdir $logs
    set channel [open $logs/revision w]
    puts $channel $revision
    close $channel
} elseif {[catch {string trim [read_file $logs/revision]} revision]} {
    fail "no run to report in $logs"
}

foreach run [expr {$report_only ? {} : $runs}] {
    lassign $run config bench corner at folder
    puts "sweep: $bench at $corner, $at"
    set status [catch {exec $signoff sim $config $bench --corner $corner --at $at -j 3 \
        --out $folder > $folder.log 2>@1} message]
    if {$status} {
        fail "$bench at $corner failed, see $folder.log"
    }
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Temperature of a run folder, from the header that signoff wrote for a
# command or from the deck that it wrote
proc run_temperature {folder} {
    set header [file join $folder header.spice]
    if {![file exists $header]} {
        set header [file join $folder run.sp]
    }
    if {![regexp -line {^\.temp\s+(\S+)} [read_file $header] -> value]} {
        fail "no .temp in $header"
    }
    return [expr {round($value)}]
}

# Code and cutoff pairs of one run's log, whose lines match pattern with
# the code and the cutoff in MHz as its two groups
proc read_cutoffs {folder log pattern} {
    set pairs {}
    foreach line [split [read_file [file join $folder $log]] \n] {
        if {[regexp $pattern $line -> code value]} {
            if {![string is double -strict $value] || $value <= 0} {
                fail "unparsed line '$line' in $folder/$log"
            }
            lappend pairs $code $value
        }
    }
    if {[llength $pairs] != 64} {
        fail "$folder/$log holds [expr {[llength $pairs] / 2}] codes, expected 32"
    }
    return $pairs
}

# cutoff(corner,temperature,code) in MHz
foreach corner $corners {
    set folders [glob -nocomplain -type d $logs/model_$corner/spec/model_sweep/*]
    if {[llength $folders] != [llength $temperatures]} {
        fail "$corner has [llength $folders] run folders, expected [llength $temperatures]"
    }
    foreach folder $folders {
        set temperature [run_temperature $folder]
        foreach {code value} [read_cutoffs $folder command.log {^sweep:\s+(\d+)\s+(\S+)}] {
            set cutoff($corner,$temperature,$code) $value
        }
    }
    foreach temperature $temperatures {
        if {![info exists cutoff($corner,$temperature,0)]} {
            fail "no run of $corner at $temperature C"
        }
    }
}

# transistor(temperature,code) in MHz
set folders [glob -nocomplain -type d $logs/transistor_tt/spec/code_sweep/*]
if {[llength $folders] != [llength $temperatures]} {
    fail "the transistor code sweep left [llength $folders] run folders, expected [llength $temperatures]"
}
foreach folder $folders {
    set temperature [run_temperature $folder]
    foreach {code value} [read_cutoffs $folder run.log {^sweep: code (\d+) fc_mhz (\S+)}] {
        set transistor($temperature,$code) $value
    }
}
foreach temperature $temperatures {
    if {![info exists transistor($temperature,0)]} {
        fail "no transistor code sweep at $temperature C"
    }
}

# ----------------------------------------------------------------------------
# Error budget
# ----------------------------------------------------------------------------

# The trim picks, at the operating corner and temperature, the code whose
# cutoff lies nearest 2 MHz. A run counts as trimmed only when that code and
# a neighbour bracket 2 MHz.
set trim_rows {}
set worst_trim 0.0
set worst_step 0.0
set worst_trim_step 0.0
set worst_monotonic ""
foreach corner $corners {
    foreach temperature $temperatures {
        set best 0
        set largest_step 0.0
        for {set code 0} {$code < 32} {incr code} {
            set value $cutoff($corner,$temperature,$code)
            if {abs($value - $target) < abs($cutoff($corner,$temperature,$best) - $target)} {
                set best $code
            }
            if {$code > 0} {
                set step [expr {100.0 * ($value / $cutoff($corner,$temperature,[expr {$code - 1}]) - 1.0)}]
                if {$step <= 0 && $worst_monotonic eq ""} {
                    set worst_monotonic "$corner $temperature C code $code"
                }
                set largest_step [expr {max($largest_step, $step)}]
            }
        }
        set chosen $cutoff($corner,$temperature,$best)

        # Trim step at the chosen code, the larger of its two neighbours'
        set trim_step 0.0
        foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
            if {$neighbour >= 0 && $neighbour < 32} {
                set ratio [expr {$cutoff($corner,$temperature,$neighbour) / $chosen}]
                set trim_step [expr {max($trim_step, 100.0 * abs($ratio - 1.0))}]
            }
        }
        set bracketed [expr {$cutoff($corner,$temperature,0) <= $target && $cutoff($corner,$temperature,31) >= $target}]
        set error [expr {100.0 * ($chosen / $target - 1.0)}]
        set code0_margin  [expr {100.0 * (1.0 - $cutoff($corner,$temperature,0) / $code0_max)}]
        set code31_margin [expr {100.0 * ($cutoff($corner,$temperature,31) / $code31_min - 1.0)}]
        lappend trim_rows [list $corner $temperature $best $chosen $error $trim_step \
            $cutoff($corner,$temperature,0) $code0_margin $cutoff($corner,$temperature,31) $code31_margin $bracketed]
        set worst_trim [expr {max($worst_trim, abs($error))}]
        set worst_step [expr {max($worst_step, $largest_step)}]
        set worst_trim_step [expr {max($worst_trim_step, $trim_step)}]
        set trimmed($corner,$temperature) $best
    }
}

# Drift after trim: the code chosen at 27 C held at 0 and 70 C
set drift_rows {}
set worst_drift 0.0
foreach corner $corners {
    set code $trimmed($corner,27)
    set row [list $corner $code]
    foreach temperature {0 70} {
        set value $cutoff($corner,$temperature,$code)
        set error [expr {100.0 * ($value / $target - 1.0)}]
        lappend row $value $error
        set worst_drift [expr {max($worst_drift, abs($error))}]
    }
    lappend drift_rows $row
}

# Model against transistors at tt, every code at each temperature
foreach temperature $temperatures {
    set worst_agreement($temperature) 0.0
    set worst_agreement_code($temperature) 0
    for {set code 0} {$code < 32} {incr code} {
        set error [expr {100.0 * ($cutoff(tt,$temperature,$code) / $transistor($temperature,$code) - 1.0)}]
        if {abs($error) > abs($worst_agreement($temperature))} {
            set worst_agreement($temperature) $error
            set worst_agreement_code($temperature) $code
        }
    }
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

set header "code"
foreach corner $corners {
    foreach temperature $temperatures {
        append header ",${corner}_${temperature}C"
    }
}
foreach temperature $temperatures {
    append header ",transistor_tt_${temperature}C"
}
set lines [list "# Generated by benches/sweep.tcl (make sweep) from design $revision." \
    "# Model cutoff in MHz at every code, corner and temperature." $header]
for {set code 0} {$code < 32} {incr code} {
    set line $code
    foreach corner $corners {
        foreach temperature $temperatures {
            append line [format ",%.4f" $cutoff($corner,$temperature,$code)]
        }
    }
    foreach temperature $temperatures {
        append line [format ",%.4f" $transistor($temperature,$code)]
    }
    lappend lines $line
}
set channel [open $table w]
puts $channel [join $lines \n]
close $channel

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

set data [file join $logs plot.dat]
set channel [open $data w]
foreach corner $corners {
    foreach temperature $temperatures {
        puts $channel "# $corner $temperature"
        for {set code 0} {$code < 32} {incr code} {
            puts $channel "$code $cutoff($corner,$temperature,$code)"
        }
        puts $channel "\n"
    }
}
close $channel

set colours {tt "#000000" ss_cold "#1f5fbf" ff_hot "#c0392b" sf_cold "#2e8b57" fs_hot "#d4860b"}
set dashes  {0 2 27 1 70 3}
set plots {}
set index 0
foreach corner $corners {
    foreach temperature $temperatures {
        lappend plots "'$data' index $index using 1:2 with lines lw 1.5 dt [dict get $dashes $temperature] lc rgb '[dict get $colours $corner]' title '$corner $temperature C'"
        incr index
    }
}
set script [file join $logs plot.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 800,560 font 'Sans,9' noenhanced
set output '$picture'
set xlabel 'Trim code'
set ylabel 'Cutoff (MHz)'
set xrange \[0:31\]
set xtics 0,4,31
set grid
set key outside right top
set title 'Cutoff against code, Verilog-A model'
set arrow from 0,1.92 to 31,1.92 nohead dt 4 lc rgb '#808080'
set arrow from 0,2.08 to 31,2.08 nohead dt 4 lc rgb '#808080'
set arrow from 0,1.8 to 31,1.8 nohead dt 3 lc rgb '#b0b0b0'
set arrow from 0,2.2 to 31,2.2 nohead dt 3 lc rgb '#b0b0b0'
plot [join $plots ", \\\n     "]"
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} {
    fail "gnuplot failed: $message"
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc row {widths values} {
    set line ""
    foreach width $widths value $values {
        append line [format "%-*s  " $width $value]
    }
    return [string trimright $line]
}
proc rule {widths} {
    set parts {}
    foreach width $widths {
        lappend parts [string repeat = $width]
    }
    return [join $parts "  "]
}

set out {}
lappend out ".. Generated by benches/sweep.tcl (make sweep). Do not edit by hand." ""
lappend out "Figures from the Verilog-A model (run V1, \`\`make sweep\`\`, design $revision), with" \
    "its parameters characterised on the extracted ota at each corner and temperature." \
    "The full table is doc/sweep.csv and the plot doc/sweep.png." ""

lappend out "The trimmed code below is the one whose cutoff lies nearest 2 MHz at that" \
    "corner and temperature. The step is the larger cutoff change to a" \
    "neighbouring code, so half of it bounds the error of the trim. Margins are" \
    "to the code-0 limit of 1.8 MHz and the code-31 limit of 2.2 MHz." ""
set widths {9 5 5 9 8 9 8 9 8 9}
set header {Corner Temp Code "fc (MHz)" "Error %" "Step %" "Code 0" "Margin %" "Code 31" "Margin %"}
lappend out [rule $widths] [row $widths $header] [rule $widths]
foreach item $trim_rows {
    lassign $item corner temperature code chosen error step code0 margin0 code31 margin31 bracketed
    lappend out [row $widths [list $corner "$temperature C" $code [format %.4f $chosen] [format %+.2f $error] \
        [format %.2f $step] [format %.4f $code0] [format %.1f $margin0] [format %.4f $code31] [format %.1f $margin31]]]
    if {!$bracketed} {
        lappend out "" "Note that codes 0 to 31 do not bracket 2 MHz at $corner, $temperature C." ""
    }
}
lappend out [rule $widths] ""
lappend out [format "Worst trimmed error %.2f %%, largest step at a trimmed code %.2f %%, largest" $worst_trim $worst_trim_step] \
    [format "step between any two adjacent codes %.2f %%." $worst_step]
if {$worst_monotonic eq ""} {
    lappend out "The cutoff rises with every code at every corner and temperature."
} else {
    lappend out "The cutoff does not rise with every code, first at $worst_monotonic."
}
lappend out ""

lappend out "The code chosen at 27 C, held while the die moves to 0 and 70 C, gives the" \
    "cutoffs below." ""
set widths {9 5 9 8 10 8}
lappend out [rule $widths] [row $widths {Corner Code "0 C (MHz)" "Error %" "70 C (MHz)" "Error %"}] [rule $widths]
foreach item $drift_rows {
    lassign $item corner code value0 error0 value70 error70
    lappend out [row $widths [list $corner $code [format %.4f $value0] [format %+.2f $error0] \
        [format %.4f $value70] [format %+.2f $error70]]]
}
lappend out [rule $widths] "" [format "Worst error with the 27 C code held %.2f %%." $worst_drift] ""

lappend out "The model's sweep is compared with the transistors' code sweep at tt in the" \
    "following table, as the largest difference over the 32 codes." ""
set widths {5 13 5}
lappend out [rule $widths] [row $widths {Temp "Model against" Code}] \
    [row $widths {"" transistors ""}] [rule $widths]
foreach temperature $temperatures {
    lappend out [row $widths [list "$temperature C" [format "%+.2f %%" $worst_agreement($temperature)] \
        $worst_agreement_code($temperature)]]
}
lappend out [rule $widths] ""

set channel [open $report w]
puts $channel [join $out \n]
close $channel
puts "sweep: wrote $table, $picture and $report"

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# curves.tcl  Trimmed response curve at every corner
# ----------------------------------------------------------------------------

# usage: tclsh doc/curves.tcl, from the project's root (make curves)

set config   signoff/duntra.toml
set design   benches/design.toml
set bench    response_curve
set folder   build/curves
set picture  doc/response.png
set label    P1
set signoff  [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

set tool     curves
source [file join [file dirname [info script]] plot_runs.tcl]

# ----------------------------------------------------------------------------
# Corners of the sign-off configuration
# ----------------------------------------------------------------------------

# The corners stand in the included limits file, so includes are followed.
set corners {}
set pending [list $config]
set seen {}
while {[llength $pending] > 0} {
    set pending [lassign $pending path]
    if {$path in $seen} {
        continue
    }
    lappend seen $path
    set text [read_file $path]
    foreach {-> included} [regexp -all -inline -line {^include\s*=\s*"([^"]+)"} $text] {
        lappend pending $included
    }
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x01} $block] \x01] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            fail "a corner in $path has no name"
        }
        lappend corners $name
    }
}
if {[llength $corners] == 0} {
    fail "no corner in $config"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One run at a time, on one core
file mkdir $folder
set curves {}
foreach corner $corners {
    set out [file join $folder $corner]
    set log [file join $folder $corner.log]
    puts "curves: $bench at $corner"
    set status [catch {exec $signoff sim $design $bench --corner $corner -j 1 --out $out 2>@1} text]
    set channel [open $log w]
    puts $channel $text
    close $channel
    if {$status != 0} {
        fail "signoff sim failed at $corner, see $log"
    }

    # The curve is cited as extracted, so the ota must not be a schematic here
    if {[regexp -line {^Not a sign-off\. Schematic of ([^;]*);} $text -> schematics]
            && [lsearch -exact [split [string map {", " ,} $schematics] ,] ota] >= 0} {
        fail "the ota ran from its schematic at $corner, see $log"
    }

    set run [file join $out spec $bench $corner]
    lassign [run_log [file join $run run.log]] run_log code
    if {![regexp -line {^fc_mhz = (\S+)\s*$} $run_log -> fc] || ![string is double -strict $fc]} {
        fail "no cutoff in [file join $run run.log]"
    }

    # Two numeric columns, frequency rising from 10 kHz to 100 MHz
    set data [file join $run response.dat]
    set lines [lrange [split [string trim [read_file $data]] \n] 1 end]
    set last 0
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            fail "unparsed line in $data: $line"
        }
        set frequency [lindex $line 0]
        if {$frequency <= $last} {
            fail "frequencies do not rise in $data"
        }
        set last $frequency
    }
    if {[llength $lines] < 100 || [lindex $lines 0 0] > 10.001e3 || $last < 99.99e6} {
        fail "$data does not hold a sweep from 10 kHz to 100 MHz"
    }

    puts [format "curves: %-8s code %2d  fc %.3f MHz" $corner $code $fc]
    lappend curves [list $corner $code [file normalize $data]]
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

set colours {#1f4e99 #c0392b #2e8b57 #d4880f #7d3c98 #555555}
set plots {}
foreach curve $curves colour [lrange $colours 0 [expr {[llength $curves] - 1}]] {
    lassign $curve corner code data
    lappend plots "'$data' skip 1 using 1:2 with lines lw 2 lc rgb '$colour' title '$corner, code $code'"
}

# gnuplot writes a scratch picture, which replaces the committed one only
# once it is whole.
set scratch [file join $folder response.png]
file delete $scratch
set script [file join $folder response.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 800,500 noenhanced font 'sans,10'"
puts $channel "set output '[file normalize $scratch]'"
puts $channel "set title 'Run $label, make curves, extracted ota, other blocks schematic'"
puts $channel "set rmargin 5"
puts $channel "set logscale x"
puts $channel "set xrange \[1e4:1e8\]"
puts $channel "set yrange \[-60:5\]"
puts $channel "set format x '%.0s %cHz'"
puts $channel "set xlabel 'Frequency'"
puts $channel "set ylabel 'Gain (dB)'"
puts $channel "set grid xtics mxtics ytics"
puts $channel "set key left bottom box opaque"
puts $channel "set arrow from 2e6, graph 0 to 2e6, graph 1 nohead dashtype 2 lc rgb 'gray40'"
puts $channel "set label '2 MHz' at 2.2e6, graph 0.95 textcolor rgb 'gray30'"
puts $channel "plot [join $plots ", \\\n     "]"
close $channel

if {[catch {exec gnuplot $script 2>@1} text]} {
    fail "gnuplot failed: $text"
}
if {![file exists $scratch] || [file size $scratch] == 0} {
    fail "gnuplot wrote no $scratch"
}
file rename -force $scratch $picture
puts "curves: wrote $picture"

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# thd_curves.tcl  THD against tone frequency and amplitude
# ----------------------------------------------------------------------------

# usage: tclsh doc/thd_curves.tcl, from the project's root (make thd-curves)

set config   signoff/duntra.toml
set bench    thd
set corners  {tt sf_cold}
set folder   build/thd_curves
set picture  doc/thd.png
set table    doc/thd.rst
set label    H1
set signoff  [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

# Sweeps in the deck's units (Hz, V peak), each at the other's fixed value
set tones       {50e3 77e3 118e3 181e3 277e3 425e3 652e3 1e6}
set amplitudes  {25e-3 35.36e-3 50e-3 70.71e-3 100e-3}
set fixed_tone       200e3
set fixed_amplitude  50e-3

# Transient of benches/thd_tone.sp: 20 us of settling and four periods,
# at most 5 ns a step
set settle   20e-6
set periods  4
set step     5e-9
set limit    -40

set tool     thd_curves
source [file join [file dirname [info script]] plot_runs.tcl]

proc near {first second} {
    expr {abs($first - $second) <= 1e-6*max(abs($first), abs($second))}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One signoff process at a time, two single-threaded ngspice runs inside it.
# Both parameters are set with --at, so no run leans on the deck's defaults.
file mkdir $folder
set commands {}
set sweeps [list \
    tone      [list --at tone=[join $tones ,] --at amplitude=$fixed_amplitude] \
    amplitude [list --at tone=$fixed_tone --at amplitude=[join $amplitudes ,]]]
foreach {sweep settings} $sweeps {
    set out [file join $folder $sweep]
    set log [file join $folder $sweep.log]
    set command [list $signoff sim $config $bench --corner [join $corners ,] \
        --samples 0 -j 2 {*}$settings --out $out]
    lappend commands [join [lreplace $command 0 0 signoff] " "]
    puts "thd_curves: $bench against $sweep at [join $corners {, }]"

    # signoff exits 1 when a point misses the row's limit, which the higher
    # tones and amplitudes do, so every run is judged from its own log.
    set status [catch {exec {*}$command 2>@1} text options]
    write_file $log $text\n
    if {$status != 0 && [lrange [dict get $options -errorcode] 0 0] ne "CHILDSTATUS"} {
        fail "signoff did not start: $text"
    }
    if {$status != 0 && [lindex [dict get $options -errorcode] 2] != 1} {
        fail "signoff could not run the $sweep sweep, see $log"
    }
    if {[regexp -line {^Not a sign-off\. Schematic of ([^;]*);} $text -> schematics]
            && [lsearch -exact [split [string map {", " ,} $schematics] ,] ota] >= 0} {
        fail "the ota ran from its schematic, see $log"
    }
}

# ----------------------------------------------------------------------------
# Figures of every run
# ----------------------------------------------------------------------------

# A point is found by the values that its folder name carries.
proc run_folder {out corner tone amplitude} {
    set found {}
    foreach path [glob -nocomplain -type d [file join $out spec thd ${corner}_*]] {
        set rest [string range [file tail $path] [string length $corner] end]
        if {![regexp {^_amplitude_([^_]+)_tone_([^_]+)$} $rest -> run_amplitude run_tone]} {
            continue
        }
        if {[near $run_tone $tone] && [near $run_amplitude $amplitude]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] runs at $corner, tone $tone, amplitude $amplitude in [file join $out spec thd]"
    }
    return [lindex $found 0]
}

proc read_run {run tone} {
    global settle periods step
    set log [file join $run run.log]
    lassign [run_log $log] text code
    if {![regexp -line {^thd_db = (\S+)\s*$} $text -> thd] || ![string is double -strict $thd]} {
        fail "no thd_db in $log"
    }

    # The transient's length shows which tone the deck ran, because a
    # parameter written ahead of the deck's own .param could lose to it.
    set counts [regexp -all -inline -line {^No\. of Data Rows : (\d+)} $text]
    if {[llength $counts] == 0} {
        fail "no transient in $log"
    }
    set rows [lindex $counts end]
    set expected [expr {($settle + $periods/$tone)/$step}]
    if {$rows < $expected || $rows > 1.02*$expected} {
        fail "$log holds $rows points, not the [format %.0f $expected] of a [format %g $tone] Hz tone"
    }
    return [list $code $thd]
}

set points {}
set codes [dict create]
foreach corner $corners {
    foreach tone $tones {
        set run [run_folder [file join $folder tone] $corner $tone $fixed_amplitude]
        lassign [read_run $run $tone] code thd
        dict lappend codes $corner $code
        dict set points tone $corner $tone $thd
    }
    foreach amplitude $amplitudes {
        set run [run_folder [file join $folder amplitude] $corner $fixed_tone $amplitude]
        lassign [read_run $run $fixed_tone] code thd
        dict lappend codes $corner $code
        dict set points amplitude $corner $amplitude $thd
    }
}

# A parameter that the deck ignored would give one value at every point.
foreach sweep {tone amplitude} {
    foreach corner $corners {
        set values [dict values [dict get $points $sweep $corner]]
        if {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] < 0.01} {
            fail "THD at $corner does not move with $sweep, so the deck kept its own $sweep"
        }
    }
}

set code_words {}
foreach corner $corners {
    set list [lsort -integer -unique [dict get $codes $corner]]
    if {[llength $list] == 1} {
        lappend code_words "code $list at $corner"
    } else {
        lappend code_words "codes [join $list {, }] at $corner"
    }
    foreach sweep {tone amplitude} {
        foreach {value thd} [dict get $points $sweep $corner] {
            puts [format "thd_curves: %-8s %-9s %-9g %7.2f dB" $corner $sweep $value $thd]
        }
    }
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

set colours {#1f4e99 #c0392b}
foreach {sweep scale} {tone 1e-3 amplitude 2e3} {
    set lines {}
    foreach value [dict keys [dict get $points $sweep [lindex $corners 0]]] {
        set line [format %g [expr {$value*$scale}]]
        foreach corner $corners {
            append line " " [dict get $points $sweep $corner $value]
        }
        lappend lines $line
    }
    write_file [file join $folder $sweep.dat] "# $sweep [join $corners { }]\n[join $lines \n]\n"
}

proc plots {data} {
    global corners colours
    set plots {}
    foreach corner $corners colour $colours column {2 3} {
        lappend plots "'$data' using 1:$column with linespoints lw 2 pt 7 lc rgb '$colour' title '$corner'"
    }
    return [join $plots ", \\\n     "]
}

# Both panels share a scale in 10 dB steps that holds the limit and every point
set all {}
dict for {sweep by_corner} $points {
    dict for {corner by_value} $by_corner {
        lappend all {*}[dict values $by_value]
    }
}
set bottom [expr {10*int(floor(min($limit, [tcl::mathfunc::min {*}$all])/10.0 - 0.5))}]
set top    [expr {10*int(ceil(max($limit, [tcl::mathfunc::max {*}$all])/10.0 + 0.5))}]

# gnuplot writes a scratch picture, which replaces the committed one only
# once it is whole.
set scratch [file join $folder thd.png]
file delete $scratch
set script [file join $folder thd.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 900,380 noenhanced font 'sans,9'"
puts $channel "set output '[file normalize $scratch]'"
puts $channel "set multiplot layout 1,2 title 'Run $label, make thd-curves, extracted ota, other blocks schematic'"
puts $channel "set grid xtics mxtics ytics"
puts $channel "set ylabel 'THD (dB)'"
puts $channel "set yrange \[$bottom:$top\]"
puts $channel "set key left top box opaque"
puts $channel "set arrow 1 from graph 0, first $limit to graph 1, first $limit nohead dashtype 2 lc rgb 'gray40'"
puts $channel ""
puts $channel "set label 1 'thd limit' at graph 0.98, first [expr {$limit - 3}] right textcolor rgb 'gray30'"
puts $channel ""
puts $channel "set title 'Against tone frequency, [format %g [expr {2e3*$fixed_amplitude}]] mVpp'"
puts $channel "set logscale x"
puts $channel "set xrange \[40:1250\]"
puts $channel "set xtics (50, 100, 200, 500, 1000)"
puts $channel "set xlabel 'Tone (kHz)'"
puts $channel "plot [plots [file normalize [file join $folder tone.dat]]]"
puts $channel ""
puts $channel "set title 'Against amplitude, [format %g [expr {1e-3*$fixed_tone}]] kHz tone'"
puts $channel "unset logscale x"
puts $channel "set xtics autofreq"
puts $channel "set xrange \[40:210\]"
puts $channel "set xlabel 'Amplitude (mVpp)'"
puts $channel "plot [plots [file normalize [file join $folder amplitude.dat]]]"
puts $channel "unset multiplot"
close $channel

if {[catch {exec gnuplot $script 2>@1} text]} {
    fail "gnuplot failed: $text"
}
if {![file exists $scratch] || [file size $scratch] == 0} {
    fail "gnuplot wrote no $scratch"
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc grid {headings rows} {
    set widths {}
    foreach heading $headings {
        lappend widths [expr {max(10, [string length $heading])}]
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach row [list $headings {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return $lines
}

set headings {}
foreach corner $corners {
    lappend headings "$corner (dB)"
}
foreach {sweep scale format} {tone 1e-3 %g amplitude 2e3 %.1f} {
    set rows($sweep) {}
    foreach value [dict keys [dict get $points $sweep [lindex $corners 0]]] {
        set row [list [format $format [expr {$value*$scale}]]]
        foreach corner $corners {
            lappend row [format %.1f [dict get $points $sweep $corner $value]]
        }
        lappend rows($sweep) $row
    }
}

set rule ".. [string repeat - 76]"
set lines [list $rule ".. thd.rst  THD against tone frequency and amplitude" $rule \
    ".. Generated by tclsh doc/thd_curves.tcl (make thd-curves), not edited by hand." ""]
lappend lines "Figures from run $label (\`\`make thd-curves\`\`), extracted: the filter runs with"
lappend lines "the ota extracted from its drawn core and the other blocks from their"
lappend lines "schematics, at the code of each corner's own trim search"
lappend lines "([join $code_words {, }]). Each sweep is one command, and its logs are kept"
lappend lines "under \`\`$folder\`\`:"
lappend lines ""
foreach command $commands {
    lappend lines "- \`\`$command\`\`"
}
lappend lines ""
lappend lines "THD against tone frequency at [format %g [expr {2e3*$fixed_amplitude}]] mVpp is given in the following table."
lappend lines ""
lappend lines {*}[grid [list "Tone (kHz)" {*}$headings] $rows(tone)]
lappend lines ""
lappend lines "THD against amplitude at a [format %g [expr {1e-3*$fixed_tone}]] kHz tone is given in the following table."
lappend lines ""
lappend lines {*}[grid [list "Amplitude (mVpp)" {*}$headings] $rows(amplitude)]

file rename -force $scratch $picture
write_file $table [join $lines \n]\n
puts "thd_curves: wrote $picture and $table"

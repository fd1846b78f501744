#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bad_inputs.tcl  Filter runs with wrongly wired inputs
# ----------------------------------------------------------------------------

# usage: tclsh benches/bad_inputs.tcl, from the project's root (make bad-inputs)

set config  benches/design.toml
set corners_from signoff/duntra.toml
set logs    build/bad_inputs
set output  doc/bad_inputs.rst
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

# Bench and its extra options, in the order they are run at each corner.
# The headroom bench runs at the corner's own temperature only, where its
# pfet margin row is judged, and TEMP stands for that temperature.
set benches {
    no_reference        {}
    reference_tolerance {}
    trim_pin_floating   {}
    vcm_window          {}
    headroom            {--at vcm=0.80,0.85,0.90 --at temp=TEMP}
}

# Lines that void an ngspice run, as tests/run.tcl counts them
set error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Undefined parameter|Unable to open input file|Warning from checkvalid}

set problems {}
proc problem {text} {
    lappend ::problems $text
    puts stderr "bad_inputs: $text"
}

# Commit of the design that was run, marked when the tree differs from it
if {[catch {exec git rev-parse --short HEAD} revision]} {
    puts stderr "bad_inputs: no git commit to name"
    exit 1
}
if {![catch {exec git status --porcelain --untracked-files=no -- spice benches signoff} changes] && $changes ne ""} {
    append revision " with uncommitted changes"
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The corners stand in the limits file that the filter's configuration includes
set sources [list $corners_from]
set text [read_text $corners_from]
foreach {-> included} [regexp -all -inline -line {^include\s*=\s*"([^"]+)"} $text] {
    lappend sources $included
}
set corners {}
foreach source $sources {
    set text [read_text $source]
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        set corner [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                puts stderr "bad_inputs: a corner in $source has no $key"
                exit 1
            }
            dict set corner $key $value
        }
        lappend corners $corner
    }
}
if {[llength $corners] == 0} {
    puts stderr "bad_inputs: no corner in $corners_from or its includes"
    exit 1
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Two runs at a time, each on one core. signoff sim empties its --out
# folder, so every bench gets a folder of its own under the corner's.
set jobs {}
foreach corner $corners {
    foreach {bench options} $benches {
        set options [string map [list TEMP [dict get $corner temp]] $options]
        lappend jobs [list [dict get $corner name] $bench $options]
    }
}

proc start {job} {
    lassign $job name bench options
    set folder [file join $::logs $name $bench]
    file mkdir [file dirname $folder]
    puts "bad_inputs: $bench at $name"
    set command [list | $::signoff sim $::config $bench --corner $name --samples 0 -j 1 \
                     {*}$options --out $folder 2>@1]
    return [open $command r]
}

proc finish {job channel} {
    lassign $job name bench
    set text [read $channel]
    set status [catch {close $channel}]
    set log [open [file join $::logs $name $bench.log] w]
    puts $log $text
    close $log
    return [list $status $text]
}

file mkdir $logs
set outputs [dict create]
for {set index 0} {$index < [llength $jobs]} {incr index 2} {
    set pair [lrange $jobs $index [expr {$index + 1}]]
    set channels {}
    foreach job $pair {
        lappend channels [start $job]
    }
    foreach job $pair channel $channels {
        dict set outputs [lrange $job 0 1] [finish $job $channel]
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Every ngspice log of a run, checked for error lines
proc run_logs {name bench} {
    set found {}
    set folder [file join $::logs $name $bench spec $bench]
    foreach run [lsort [glob -nocomplain -directory $folder -type d *]] {
        set path [file join $run run.log]
        if {![file exists $path]} {
            problem "$bench at $name: no ngspice log in $run"
            continue
        }
        set text [read_text $path]
        foreach line [split $text \n] {
            if {[regexp $::error_pattern $line]} {
                problem "$bench at $name: ngspice printed '[string trim $line]' (see $path)"
                break
            }
        }
        lappend found $path $text
    }
    if {[llength $found] == 0} {
        problem "$bench at $name: no run folder under $folder"
    }
    return $found
}

# signoff sim exits 1 when a row misses, which vcm outside its window may
# well do, so its exit code is not judged. Its ngspice logs and the figures
# decide instead, and the line that names the netlists must leave the ota
# extracted.
proc check_views {name bench text} {
    if {[regexp -line {^\S+ \S+.*: ngspice: (.*)$} $text -> message]} {
        problem "$bench at $name: signoff reports $message"
    }
    if {![regexp -line {^Not a sign-off\. (Schematic of [^;]*);} $text -> views]} {
        problem "$bench at $name: signoff did not say which netlists ran"
    } elseif {[regexp {\mota\M} $views]} {
        problem "$bench at $name: the transconductors ran from their schematic ($views)"
    }
}

proc figure {figures name bench corner} {
    if {![dict exists $figures $name]} {
        problem "$bench at $corner: no figure $name"
        return ""
    }
    set value [dict get $figures $name]
    if {![finite $value]} {
        problem "$bench at $corner: figure $name = $value is not a number"
        return ""
    }
    return $value
}

set results [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    foreach {bench options} $benches {
        lassign [dict get $outputs [list $name $bench]] status text
        check_views $name $bench $text
        set logs_found [run_logs $name $bench]

        if {$bench eq "headroom"} {
            # One line for each vcm
            foreach vcm {0.8 0.85 0.9} {
                set found {}
                foreach line [split $text \n] {
                    if {[regexp "^headroom $name (?:temp=\\S+ )?vcm=$vcm: (.*)\$" $line -> rest]} {
                        lappend found $rest
                    }
                }
                if {[llength $found] != 1} {
                    problem "headroom at $name: [llength $found] result lines at vcm $vcm, expected one"
                    continue
                }
                set figures [dict create]
                foreach pair [split [lindex $found 0] ,] {
                    if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                        dict set figures $key $value
                    }
                }
                set margin [figure $figures pfet_margin_mv headroom "$name, vcm $vcm"]
                set supply [figure $figures vdd_min_v headroom "$name, vcm $vcm"]
                dict set results $name headroom $vcm [list $margin $supply]
            }
            continue
        }

        set figures [dict create]
        set nearest {}
        set near {}
        set group {}
        foreach {path log} $logs_found {
            foreach line [split $log \n] {
                if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value]} {
                    dict set figures $key $value
                }
                if {[regexp {^rails: (\S+) within (\S+) mV of (vdd|vss)$} $line -> node gap side]} {
                    lappend group "$node ([format %.0f $gap] mV from $side)"
                }
                if {[regexp {^rails: nearest (\S+),} $line -> node]} {
                    lappend nearest $node
                    lappend near $group
                    set group {}
                }
            }
        }
        set wanted [dict create \
            no_reference {code idd_normal_ua out_normal_v lp_normal_v rail_distance_normal_mv
                          rail_count_normal gain_normal_db fc_normal_hz idd_open_ua out_open_v
                          lp_open_v rail_distance_open_mv rail_count_open level_span_open_mv
                          gain_open_db fc_open_hz} \
            reference_tolerance {code_nominal fc_nominal_mhz fc_low_kept_mhz fc_high_kept_mhz
                                 code_low fc_low_trimmed_mhz code_high fc_high_trimmed_mhz} \
            trim_pin_floating {code_trimmed idd_trimmed_ua fc_trimmed_hz nref_trimmed_v idd_msb_ua
                               fc_msb_hz nref_msb_v idd_lsb_ua fc_lsb_hz nref_lsb_v read_msb read_lsb} \
            vcm_window {code_trimmed fc_vcm080_mhz gain_vcm080_db thd_vcm080_db fc_vcm085_mhz
                        gain_vcm085_db thd_vcm085_db fc_vcm090_mhz gain_vcm090_db thd_vcm090_db}]
        foreach key [dict get $wanted $bench] {
            dict set results $name $bench $key [figure $figures $key $bench $name]
        }
        if {$bench eq "no_reference"} {
            if {[llength $nearest] != 2} {
                problem "no_reference at $name: expected two rails results, found [llength $nearest]"
                set nearest {"" ""}
                set near {{} {}}
            }
            dict set results $name no_reference nearest $nearest
            dict set results $name no_reference near $near
        }
    }
}

if {[llength $problems] > 0} {
    puts stderr "bad_inputs: [llength $problems] problems, $output not written; logs under $logs"
    exit 1
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

proc cell {first text} {
    return [expr {$first ? "   * - $text" : "     - $text"}]
}

proc row {cells} {
    set lines {}
    set first 1
    foreach text $cells {
        lappend lines [cell $first $text]
        set first 0
    }
    return $lines
}

proc table {headings widths} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    return [concat $lines [row $headings]]
}

proc get {corner bench key} {
    return [dict get $::results $corner $bench $key]
}

# Cutoff error from 2 MHz in percent
proc error_pct {mhz} {
    return [format %+.1f [expr {($mhz - 2.0)/2.0*100}]]
}

proc mhz {value} {
    return [format %.3f $value]
}

# A frequency in Hz, in MHz down to 100 kHz and in kHz below
proc frequency {hz} {
    if {$hz >= 1e5} {
        return "[format %.3f [expr {$hz/1e6}]] MHz"
    }
    return "[format %.2f [expr {$hz/1e3}]] kHz"
}

# Items of a sentence, the last joined by "and"
proc words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc range {values format unit} {
    set low  [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return "[format $format $low] to [format $format $high] $unit"
}

set names {}
foreach corner $corners {
    lappend names [dict get $corner name]
}

set lines {}
lappend lines ".. ----------------------------------------------------------------------------"
lappend lines ".. bad_inputs.rst  Filter behaviour with wrongly wired inputs"
lappend lines ".. ----------------------------------------------------------------------------"
lappend lines ".. Generated by tclsh benches/bad_inputs.tcl (make bad-inputs), not edited by hand."
lappend lines ""
lappend lines "The filter is specified with a 10 uA reference at iref, every trim pin at"
lappend lines "a rail through 1 kOhm and vcm at 0.85 V. This section gives what it does"
lappend lines "when one of these inputs is wired wrongly. Every figure comes from"
lappend lines "\`\`make bad-inputs\`\` with the transconductors extracted from their layout"
lappend lines "and the bias generator, trim DAC and buffer from their schematics, on"
lappend lines "commit $revision. That run calls \`\`signoff sim benches/design.toml BENCH"
lappend lines "--corner CORNER --samples 0\`\` once for each bench and corner, and its"
lappend lines "logs are kept under \`\`build/bad_inputs\`\`. Every source feeds the filter"
lappend lines "through the impedance of the filter benches (1 kOhm on in, vcm and each"
lappend lines "trim pin, 10 MOhm beside the reference), and out drives 2 pF."
lappend lines ""
lappend lines "The corners are given in the following table."
lappend lines ""
foreach line [table {Corner Process "Supply (V)" "Temperature (C)"} "25 25 25 25"] {
    lappend lines $line
}
foreach corner $corners {
    foreach line [row [list [dict get $corner name] [dict get $corner process] \
                           [dict get $corner vdd] [dict get $corner temp]]] {
        lappend lines $line
    }
}
lappend lines ""

# Reference missing
set idds {}
set gains {}
set gaps {}
set cutoffs {}
foreach name $names {
    lappend idds    [get $name no_reference idd_open_ua]
    lappend gains   [get $name no_reference gain_open_db]
    lappend gaps    [get $name no_reference rail_distance_open_mv]
    lappend cutoffs [expr {[get $name no_reference fc_open_hz]/1e3}]
}
set counts 0
foreach name $names {
    incr counts [expr {round([get $name no_reference rail_count_open])}]
}
lappend lines "Reference missing"
lappend lines "-----------------"
lappend lines ""
lappend lines "With the reference source absent, only the 10 MOhm leak from vdd feeds"
lappend lines "the reference diode. The code stays at the one that the trim search picks"
lappend lines "with 10 uA at the same corner. The supply current then falls to"
lappend lines "[range $idds %.2f uA]. The filter still passes signal, but its cutoff"
lappend lines "falls to [range $cutoffs %.1f kHz] and its gain at 100 kHz to"
lappend lines "[range $gains %.1f dB]. The cutoff is read as the 3 dB point below the"
lappend lines "gain at 100 Hz."
if {$counts == 0} {
    lappend lines "No watched node comes within 50 mV of a rail, the nearest lying"
    lappend lines "[range $gaps %.0f mV] from a rail."
} else {
    lappend lines "$counts watched nodes over all corners come within 50 mV of a rail, as"
    lappend lines "listed in the table."
}
lappend lines "The watched nodes are out, lp, int, nref, nbs, the four tails and d1, d4,"
lappend lines "g1, g4 and d2 of every transconductor. Levels are read at the end of a"
lappend lines "20 us transient from the operating point, and none moves by more than"
set spans {}
foreach name $names {
    lappend spans [get $name no_reference level_span_open_mv]
}
lappend lines "[format %.2g [tcl::mathfunc::max {*}$spans]] mV over its last 10 us. The figures"
lappend lines "with the 10 uA reference are given beside them in the following table."
lappend lines ""
foreach line [table {Corner Reference Code "out (V)" "lp (V)" "Supply current (uA)" \
                     "Nearest node to a rail" "Nodes within 50 mV" "Gain at 100 kHz (dB)" Cutoff} \
                    "11 9 6 8 8 11 20 9 9 9"] {
    lappend lines $line
}
foreach name $names {
    set code [format %.0f [get $name no_reference code]]
    foreach case {normal open} label {"10 uA" "open"} index {0 1} {
        set node [lindex [get $name no_reference nearest] $index]
        set within [lindex [get $name no_reference near] $index]
        if {[llength $within] == 0} {
            set within "none"
        } else {
            set within [join $within ", "]
        }
        foreach line [row [list $name $label $code \
                               [format %.3f [get $name no_reference out_${case}_v]] \
                               [format %.3f [get $name no_reference lp_${case}_v]] \
                               [format %.2f [get $name no_reference idd_${case}_ua]] \
                               "[format %.0f [get $name no_reference rail_distance_${case}_mv]] mV ($node)" \
                               $within \
                               [format %.2f [get $name no_reference gain_${case}_db]] \
                               [frequency [get $name no_reference fc_${case}_hz]]]] {
            lappend lines $line
        }
    }
}
lappend lines ""

# Reference off by 10 %
set kept {}
set trimmed {}
set outside {}
foreach name $names {
    foreach key {fc_low_kept_mhz fc_high_kept_mhz} {
        lappend kept [expr {abs([get $name reference_tolerance $key] - 2.0)/2.0*100}]
    }
    foreach key {fc_low_trimmed_mhz fc_high_trimmed_mhz} {
        set value [get $name reference_tolerance $key]
        lappend trimmed [expr {abs($value - 2.0)/2.0*100}]
        if {$value < 1.92 || $value > 2.08} {
            lappend outside "$name ($key)"
        }
    }
}
lappend lines "Reference off by 10 %"
lappend lines "---------------------"
lappend lines ""
lappend lines "The cutoff follows the reference through every tail current. With the"
lappend lines "code that the trim search picks at 10 uA kept, a reference of 9 or 11 uA"
lappend lines "moves the cutoff by up to [format %.1f [tcl::mathfunc::max {*}$kept]] % from 2 MHz. Searched again at the moved"
lappend lines "reference, the code lands within [format %.1f [tcl::mathfunc::max {*}$trimmed]] % of 2 MHz at every corner,"
if {[llength $outside] == 0} {
    lappend lines "inside the specification's 4 %, so the trim absorbs a reference that is"
    lappend lines "10 % off. The figures are given in the following table."
} else {
    lappend lines "and outside the specification's 4 % at [join $outside {, }]. The figures"
    lappend lines "are given in the following table."
}
lappend lines ""
foreach line [table {Corner "Code at 10 uA" "Cutoff at 10 uA (MHz)" "9 uA, code kept (MHz)" \
                     "11 uA, code kept (MHz)" "9 uA, searched again" "11 uA, searched again"} \
                    "12 10 14 16 16 16 16"] {
    lappend lines $line
}
foreach name $names {
    set low  [get $name reference_tolerance fc_low_kept_mhz]
    set high [get $name reference_tolerance fc_high_kept_mhz]
    set low_again  [get $name reference_tolerance fc_low_trimmed_mhz]
    set high_again [get $name reference_tolerance fc_high_trimmed_mhz]
    foreach line [row [list $name \
                           [format %.0f [get $name reference_tolerance code_nominal]] \
                           [mhz [get $name reference_tolerance fc_nominal_mhz]] \
                           "[mhz $low] ([error_pct $low] %)" \
                           "[mhz $high] ([error_pct $high] %)" \
                           "code [format %.0f [get $name reference_tolerance code_low]], [mhz $low_again] MHz ([error_pct $low_again] %)" \
                           "code [format %.0f [get $name reference_tolerance code_high]], [mhz $high_again] MHz ([error_pct $high_again] %)"]] {
        lappend lines $line
    }
}
lappend lines ""

# A trim pin at mid-supply
proc reads {fraction} {
    return [expr {$fraction > 0.5 ? 1 : 0}]
}
set shifts {}
set drops {}
set sunk {}
set read {}
foreach name $names {
    set base [get $name trim_pin_floating fc_trimmed_hz]
    set nref [get $name trim_pin_floating nref_trimmed_v]
    set pins {}
    foreach pin {msb lsb} label {trim4 trim0} {
        lappend shifts [expr {([get $name trim_pin_floating fc_${pin}_hz]/$base - 1)*100}]
        lappend drops [get $name trim_pin_floating idd_${pin}_ua]
        if {abs($nref - [get $name trim_pin_floating nref_${pin}_v]) > 0.005} {
            lappend pins $label
        }
        lappend read [reads [get $name trim_pin_floating read_$pin]]
    }
    if {[llength $pins] > 0} {
        lappend sunk "$name ([words $pins])"
    }
}
lappend lines "Trim pin at mid-supply"
lappend lines "----------------------"
lappend lines ""
lappend lines "Each of trim4 (MSB) and trim0 (LSB) was in turn driven at vdd/2 through"
lappend lines "its 1 kOhm, with the other bits at the levels of the trimmed code. Every"
lappend lines "trim pin feeds a Schmitt trigger, so a pin at vdd/2 reads as a clear or a"
lappend lines "set bit and never leaves the pass gates and the clamp of its bit on"
lappend lines "together."
if {[llength $sunk] > 0} {
    lappend lines "nref nevertheless moves by more than 5 mV at [words $sunk]."
} else {
    lappend lines "nref stays within 5 mV of its trimmed level at every corner."
}
lappend lines "The supply current and nref are read at the end of a 60 us transient"
lappend lines "from a 10 us supply ramp. A Schmitt trigger at mid-supply has two"
lappend lines "operating points, so the cutoff comes from an AC run with the bit at the"
lappend lines "level that the pin reads after the ramp, and is read as the 3 dB point"
lappend lines "below the gain at 100 Hz."
if {[lsort -unique $read] eq {0}} {
    lappend lines "The pin reads 0 after the ramp at every corner."
} elseif {[lsort -unique $read] eq {1}} {
    lappend lines "The pin reads 1 after the ramp at every corner."
}
lappend lines "The cutoff then moves by [range $shifts %+.1f %] against the trimmed"
lappend lines "cutoff, by the weight of the bit wherever the pin reads otherwise than the"
lappend lines "code. The supply current"
lappend lines "reads [range $drops %.2f uA], which includes the current of the Schmitt"
lappend lines "trigger at mid-supply."
lappend lines "The supply current, the nref level, the bit that the pin reads and the"
lappend lines "cutoff are given in the following table, with the change from the trimmed"
lappend lines "value in parentheses."
lappend lines ""
foreach line [table {Corner Code Pins "Supply current (uA)" "nref (V)" "Reads" "Cutoff"} \
                    "11 7 18 18 10 12 24"] {
    lappend lines $line
}
foreach name $names {
    set code [format %.0f [get $name trim_pin_floating code_trimmed]]
    set base_idd [get $name trim_pin_floating idd_trimmed_ua]
    set base_fc  [get $name trim_pin_floating fc_trimmed_hz]
    foreach pin {trimmed msb lsb} label {"at the code" "trim4 at vdd/2" "trim0 at vdd/2"} {
        set idd [get $name trim_pin_floating idd_${pin}_ua]
        set fc  [get $name trim_pin_floating fc_${pin}_hz]
        set nref [format %.3f [get $name trim_pin_floating nref_${pin}_v]]
        if {$pin eq "trimmed"} {
            set idd_cell [format %.2f $idd]
            set fc_cell  [frequency $fc]
            set read_cell "at the code"
        } else {
            set idd_cell "[format %.2f $idd] ([format %+.2f [expr {$idd - $base_idd}]])"
            set fc_cell  "[frequency $fc] ([format %+.1f [expr {($fc/$base_fc - 1)*100}]] %)"
            set read_cell [reads [get $name trim_pin_floating read_$pin]]
        }
        foreach line [row [list $name $code $label $idd_cell $nref $read_cell $fc_cell]] {
            lappend lines $line
        }
    }
}
lappend lines ""

# vcm outside its window
set fcs {}
set gains {}
set thds {}
set margins {}
set supplies {}
foreach name $names {
    foreach tag {vcm080 vcm090} vcm {0.8 0.9} {
        lappend fcs   [get $name vcm_window fc_${tag}_mhz]
        lappend gains [get $name vcm_window gain_${tag}_db]
        lappend thds  [get $name vcm_window thd_${tag}_db]
        lassign [dict get $results $name headroom $vcm] margin supply
        lappend margins $margin
        if {$margin < 0 || $supply > 1.4} {
            lappend supplies "$name ([format %.2f $vcm] V)"
        }
    }
}
lappend lines "vcm outside its window"
lappend lines "----------------------"
lappend lines ""
lappend lines "Section 10 gives the window of vcm."
lappend lines "At 0.80 and 0.90 V, with the code that the trim search picks at 0.85 V and"
lappend lines "the input's DC level following vcm, the cutoff stays within"
lappend lines "[range $fcs %.3f MHz], the passband gain within [range $gains %.2f dB]"
lappend lines "and THD within [range $thds %.1f dB] (100 mVpp at 200 kHz, as in the"
set inside [expr {[tcl::mathfunc::min {*}$fcs] >= 1.92 && [tcl::mathfunc::max {*}$fcs] <= 2.08
                  && [tcl::mathfunc::min {*}$gains] >= -1 && [tcl::mathfunc::max {*}$gains] <= 1
                  && [tcl::mathfunc::max {*}$thds] <= -40}]
if {$inside} {
    lappend lines "thd bench), all three inside the specification's limits. The headroom bench"
} else {
    lappend lines "thd bench), not all of them inside the specification's limits. The headroom bench"
}
lappend lines "sweeps one transconductor's supply from 1.2"
lappend lines "to 1.6 V with its inputs and output held at vcm, at the corner's own"
lappend lines "temperature. Its pfet margin is the least Vsd - Vdsat - 50 mV of M1, M2,"
lappend lines "M4 and M5 from 1.4 to 1.6 V at codes 0 and 31, and its lowest good supply"
lappend lines "is the lowest above which every swept point is good, 1.61 V meaning that"
lappend lines "no supply up to 1.6 V is. The pfet margin reads [range $margins %.1f mV]"
if {[llength $supplies] == 0} {
    lappend lines "at 0.80 and 0.90 V, and every lowest good supply stays at or under 1.4 V."
} else {
    lappend lines "at 0.80 and 0.90 V. The margin is negative or the lowest good supply lies"
    lappend lines "above the specification's headroom limit of 1.4 V at [words $supplies],"
    lappend lines "so the transconductors leave their operating range there."
}
lappend lines "The figures at 0.85 V are given for comparison in the following table."
lappend lines ""
foreach line [table {Corner "vcm (V)" Code "Cutoff (MHz)" "Passband gain (dB)" "THD (dB)" \
                     "pfet margin (mV)" "Lowest good supply (V)"} \
                    "12 9 7 12 14 10 14 16"] {
    lappend lines $line
}
foreach name $names {
    foreach tag {vcm080 vcm085 vcm090} vcm {0.8 0.85 0.9} label {0.80 0.85 0.90} {
        lassign [dict get $results $name headroom $vcm] margin supply
        foreach line [row [list $name $label \
                               [format %.0f [get $name vcm_window code_trimmed]] \
                               [mhz [get $name vcm_window fc_${tag}_mhz]] \
                               [format %.2f [get $name vcm_window gain_${tag}_db]] \
                               [format %.1f [get $name vcm_window thd_${tag}_db]] \
                               [format %.1f $margin] [format %.2f $supply]]] {
            lappend lines $line
        }
    }
}

# Paragraphs wrapped at 76 columns, an inline literal kept whole. Comments,
# tables, titles and their underlines are kept as written.
proc wrap {lines} {
    set result {}
    set text ""
    foreach line [concat $lines [list ""]] next [concat [lrange $lines 1 end] [list "" ""]] {
        set plain [expr {$line ne "" && ![string match ".. *" $line] && ![string match " *" $line]
                         && ![regexp {^-+$} $line] && ![regexp {^-+$} $next]}]
        if {$plain} {
            append text " $line"
            continue
        }
        set current ""
        foreach word [regexp -all -inline {``[^`]*``\S*|\S+} $text] {
            if {$current ne "" && [string length "$current $word"] > 76} {
                lappend result $current
                set current $word
            } elseif {$current eq ""} {
                set current $word
            } else {
                append current " $word"
            }
        }
        if {$current ne ""} {
            lappend result $current
        }
        set text ""
        lappend result $line
    }
    return [lrange $result 0 end-1]
}

set channel [open $output w]
puts $channel [join [wrap $lines] \n]
close $channel
puts "bad_inputs: wrote $output"
exit 0

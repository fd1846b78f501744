#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tables.tcl  Result and characteristics tables from a sign-off run
# ----------------------------------------------------------------------------

# usage: tclsh doc/tables.tcl LABEL [-spec DIR] [-config FILE] [-pending FILE] [-out DIR]
# from the project's root (make tables RUN=S1)

# ----------------------------------------------------------------------------
# Words that the datasheet cites
# ----------------------------------------------------------------------------

# Netlist of each bench's figures in a whole run of the filter configuration
set sources {
    ac         extracted
    range      extracted
    thd        extracted
    noise      extracted
    supply     extracted
    startup    extracted
    offset     extracted
    headroom   extracted
    stability  extracted
    thd_500k   extracted
    model      model
    mirror_stress  "finger-level schematic"
    input_pins     schematic
    calibrate  "not built"
    logic      "not built"
    reset      "not built"
    flow       "not built"
}
set extracted_meaning "extracted ota, other blocks schematic"

# The rival is a hand-written schematic placed in the headroom bench
set row_sources {
    headroom_stacked_rival  "schematic rival"
}

# Trim code of each bench, and rows that set their own
set codes {
    ac         "trimmed code"
    thd        "trimmed code"
    noise      "trimmed code"
    supply     "trimmed code"
    offset     "code 10"
    startup    "codes 0 and 31"
    headroom   "codes 0 and 31"
    stability  "codes 0 and 31"
    model      "trimmed code"
    thd_500k   "trimmed code"
    mirror_stress  "codes 0 and 31"
    input_pins     "every code bit"
}
set row_codes {
    cutoff_code0   "code 0"
    cutoff_code31  "code 31"
}

# Rows whose bench sweeps the supply itself
set row_supplies {
    headroom                  "1.2 to 1.6 V swept"
    headroom_stacked_rival    "1.2 to 1.6 V swept"
    pfet_saturation           "1.4 to 1.6 V swept"
    cascode_diode_saturation  "1.4 to 1.6 V swept"
    follower_subthreshold     "1.4 to 1.6 V swept"
}

# Where a condition of several corners points for their supplies and
# temperatures
set corners_place "section 6"

# What a row's own run leaves out, added to its status in the results and
# to its condition in the characteristics
set row_notes {
    thd          "THD is worse at 0 C on ff, tt and fs transistors than at the five corners, and stays under -40 dB there (Duntra design review, finding 43)"
    thd_stretch  "THD is worse at 0 C on ff, tt and fs transistors than at the five corners, and the row is missed there as well (Duntra design review, finding 43)"
}

# Rows kept out of the characteristics, as they describe no property of the
# filter itself
set not_characteristics {
    headroom_stacked_rival
    model_agreement
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "tables: $message"
    exit 1
}

# A row's own word where it has one, else its bench's
proc row_word {by_row by_bench name bench what} {
    if {[dict exists $by_row $name]} {
        return [dict get $by_row $name]
    }
    if {[dict exists $by_bench $bench]} {
        return [dict get $by_bench $bench]
    }
    fail "no $what for bench $bench of row $name"
}

set defaults [dict create \
    -spec    build/signoff/duntra/spec \
    -config  signoff/duntra.toml \
    -pending signoff/pending \
    -out     doc]
set options $defaults
if {[llength $argv] % 2 != 1} {
    fail "usage: tclsh doc/tables.tcl LABEL \[-spec DIR\] \[-config FILE\] \[-pending FILE\] \[-out DIR\]"
}
set label [lindex $argv 0]
if {![regexp {^[A-Za-z]\w*$} $label]} {
    fail "the run label '$label' is not a word"
}
foreach {key value} [lrange $argv 1 end] {
    if {![dict exists $options $key]} {
        fail "unknown option $key"
    }
    dict set options $key $value
}
set spec_folder [dict get $options -spec]
set config      [dict get $options -config]
set pending     [dict get $options -pending]
set out_folder  [dict get $options -out]

proc read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Only the forms that sign-off configurations use: strings, numbers,
# booleans, one-line arrays and inline tables.
proc parse_value {text where} {
    set text [string trim $text]
    set rest [parse_item $text value $where]
    if {[string trim $rest] ne ""} {
        fail "$where: unparsed value '$text'"
    }
    return $value
}

proc parse_item {text variable where} {
    upvar 1 $variable value
    set text [string trimleft $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> value rest]} {
        return $rest
    }
    if {[regexp {^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(.*)$} $text -> value rest]} {
        return $rest
    }
    if {[regexp {^(true|false)\M(.*)$} $text -> value rest]} {
        return $rest
    }
    if {[string index $text 0] in {[ \{}} {
        set table [expr {[string index $text 0] eq "\{"}]
        set close [expr {$table ? "\}" : "\]"}]
        set text [string trimleft [string range $text 1 end]]
        set value {}
        while {[string index $text 0] ne $close} {
            if {$table} {
                if {![regexp {^([A-Za-z_][\w-]*)\s*=(.*)$} $text -> key text]} {
                    fail "$where: unparsed inline table"
                }
                lappend value $key
            }
            set text [string trimleft [parse_item $text item $where]]
            lappend value $item
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne $close} {
                fail "$where: unparsed list"
            }
        }
        return [string range $text 1 end]
    }
    fail "$where: unparsed value '$text'"
}

# Corners and rows of a configuration and its includes, in reading order
proc read_config {path own} {
    global corners rows
    set text [read_file $path]
    set section ""
    set number 0
    set block {}
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([\w.]+)\]\]$} $line -> name] || [regexp {^\[([\w.]+)\]$} $line -> name]} {
            close_block $section $block $own $path
            set section $name
            set block {}
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            fail "$where: unparsed line '$line'"
        }
        if {$section eq "" && $key eq "include"} {
            read_config [parse_value $value $where] 0
            continue
        }
        if {$section in {spec corner}} {
            dict set block $key [parse_value $value $where]
        }
    }
    close_block $section $block $own $path
}

proc close_block {section block own path} {
    global corners rows
    if {$section eq "corner"} {
        foreach key {name vdd temp} {
            if {![dict exists $block $key]} {
                fail "a corner in $path has no $key"
            }
        }
        lappend corners $block
    } elseif {$section eq "spec"} {
        foreach key {name figure about} {
            if {![dict exists $block $key]} {
                fail "a row in $path has no $key"
            }
        }
        if {![dict exists $block min] && ![dict exists $block max]} {
            fail "row [dict get $block name] in $path has no limit"
        }
        dict set block own $own
        lappend rows $block
    }
}

set corners {}
set rows {}
read_config $config 1
if {[llength $corners] == 0} {
    fail "no corner in $config"
}
if {[llength $rows] == 0} {
    fail "no row in $config"
}
set corner_names {}
foreach corner $corners {
    lappend corner_names [dict get $corner name]
}
set config_name [file rootname [file tail $config]]
set row_names {}
set abouts {}
foreach row $rows {
    set name [dict get $row name]
    if {$name in $row_names} {
        fail "row $name appears twice"
    }
    if {[dict get $row about] in $abouts} {
        fail "row $name shares its description with another row"
    }
    lappend row_names $name
    lappend abouts [dict get $row about]
}

# ----------------------------------------------------------------------------
# Values of the run
# ----------------------------------------------------------------------------

# Fields of one csv line, quoted fields allowed
proc csv_fields {line where} {
    set fields {}
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field separator line]} {
            lappend fields [string map {\"\" \"} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $line -> field separator line]} {
            lappend fields $field
        } else {
            fail "$where: unparsed line"
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

set values_path [file join $spec_folder values.csv]
set lines [split [string trimright [read_file $values_path] \n] \n]
if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
    fail "$values_path: the header is not row,where,value,unit,netlist"
}
set values [dict create]
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set where "$values_path:$number"
    set fields [csv_fields [string trimright $line \r] $where]
    if {[llength $fields] != 5} {
        fail "$where: unparsed line '$line'"
    }
    lassign $fields name point value unit
    if {$name ni $row_names} {
        fail "$where: row $name is not in $config"
    }
    if {![string is double -strict $value] || !($value == $value) || abs($value) > 1e300} {
        fail "$where: value '$value' of $name is not a number"
    }
    set row [lindex $rows [lsearch -exact $row_names $name]]
    set row_unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {$unit ne $row_unit} {
        fail "$where: unit '$unit' of $name is not '$row_unit'"
    }
    set corner [string trimright [lindex [split $point] 0] ,]
    if {$corner ni $corner_names} {
        fail "$where: corner '$corner' is not in $config"
    }
    dict lappend values $name [list $point $value]
}

# ----------------------------------------------------------------------------
# Table of the run
# ----------------------------------------------------------------------------

set table_path [file join $spec_folder table.md]
set lines [split [string trimright [read_file $table_path] \n] \n]
set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
if {[string trim [lindex $lines 0]] ne $header} {
    fail "$table_path: the header is not '$header'"
}
if {![regexp {^\|(---\|){8}$} [string trim [lindex $lines 1]]]} {
    fail "$table_path: no rule under the header"
}
set verdicts [dict create]
set number 2
foreach line [lrange $lines 2 end] {
    incr number
    set where "$table_path:$number"
    set line [string trim $line]
    if {![regexp {^\|(.*)\|$} $line -> inner]} {
        fail "$where: unparsed line '$line'"
    }
    set cells {}
    foreach cell [split $inner |] {
        lappend cells [string trim $cell]
    }
    if {[llength $cells] != 8} {
        fail "$where: unparsed line '$line'"
    }
    lassign $cells about limit worst unit point least greatest status
    set index [lsearch -exact $abouts $about]
    if {$index < 0} {
        fail "$where: '$about' is no row of $config"
    }
    if {![regexp {^(met|missed|not measured)\M} $status -> verdict]} {
        fail "$where: unparsed status '$status'"
    }
    set name [lindex $row_names $index]
    if {[dict exists $verdicts $name]} {
        fail "$where: row $name appears twice"
    }
    dict set verdicts $name [list $verdict $worst $least $greatest]
}

set pending_rows {}
foreach line [split [read_file $pending] \n] {
    if {[regexp {^(\S+):spec:(\S+)\s} $line -> key row] && [string match $key $config_name]} {
        lappend pending_rows $row
    }
}

# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

# Distance inside the nearer limit, negative outside
proc margin {row value} {
    set margin Inf
    if {[dict exists $row min]} {
        set margin [expr {min($margin, $value - [dict get $row min])}]
    }
    if {[dict exists $row max]} {
        set margin [expr {min($margin, [dict get $row max] - $value)}]
    }
    return $margin
}

# Point with the least margin, the first of equals
proc worst {row points} {
    set chosen {}
    foreach point $points {
        if {$chosen eq {} || [margin $row [lindex $point 1]] < [margin $row [lindex $chosen 1]]} {
            set chosen $point
        }
    }
    return $chosen
}

proc extreme {points which} {
    set chosen {}
    foreach point $points {
        set value [lindex $point 1]
        if {$chosen eq {} || ($which eq "min" ? $value < $chosen : $value > $chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

proc corner_of {point} {
    return [string trimright [lindex [split [lindex $point 0]] 0] ,]
}

proc temperature_of {point} {
    if {[regexp {\mtemp=(\S+)} [lindex $point 0] -> temp]} {
        return [format %g $temp]
    }
    return ""
}

proc same {first second} {
    expr {abs($first - $second) <= 1e-3*max(abs($first), abs($second)) + 1e-12}
}

# Four significant digits, trailing zeros kept
proc number {value} {
    if {$value == 0} {
        return 0
    }
    return [format %#.4g $value]
}

proc plain {value} {
    return [format %g $value]
}

proc quantity {value unit} {
    return [string trim "[number $value] $unit"]
}

proc place {point} {
    set text [lindex $point 0]
    regsub {\mtemp=(\S+)} $text {} text
    set text [string trim [regsub -all {\s+} $text " "]]
    set temp [temperature_of $point]
    return [expr {$temp eq "" ? $text : "$text, $temp C"}]
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

set results {}
set characteristics {}
set figures_shown {}
foreach row $rows {
    set name   [dict get $row name]
    set unit   [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set bench  [lindex [split [dict get $row figure] .] 0]
    set points [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]

    set source [row_word $row_sources $sources $name $bench "source word"]
    if {![dict exists $verdicts $name]} {
        fail "row $name is not in $table_path"
    }
    lassign [dict get $verdicts $name] verdict table_worst table_least table_greatest

    if {[dict exists $row min] && [dict exists $row max]} {
        set limit "[plain [dict get $row min]] to [plain [dict get $row max]]"
    } elseif {[dict exists $row min]} {
        set limit "at least [plain [dict get $row min]]"
    } else {
        set limit "at most [plain [dict get $row max]]"
    }
    set limit [string trim "$limit $unit"]
    if {[dict exists $row statistic]} {
        set limit "[dict get $row statistic] $limit"
    }
    if {[dict exists $row samples]} {
        append limit ", [dict get $row samples] samples"
    }
    set title $name
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append title " (stretch)"
    } elseif {[dict get $row own]} {
        append title " (project's own)"
    }

    # A row without a figure stands only as signoff's open item
    if {[llength $points] == 0} {
        if {$verdict ne "not measured"} {
            fail "row $name has no value in $values_path, but $table_path says $verdict"
        }
        if {$name ni $pending_rows} {
            fail "row $name has no value in $values_path and no pending entry in $pending"
        }
        lappend results [list $title $limit "not measured" "not measured" "not measured" $source]
        continue
    }
    if {$verdict eq "not measured"} {
        fail "row $name has values, but $table_path says not measured"
    }

    set worst_point [worst $row $points]
    set least [extreme $points min]
    set greatest [extreme $points max]
    set misses {}
    foreach point $points {
        if {[margin $row [lindex $point 1]] < 0 && [place $point] ni $misses} {
            lappend misses [place $point]
        }
    }
    set status [expr {[llength $misses] == 0 ? "met" : "missed at [join $misses {, }]"}]

    # The run's own table must agree, or the two files are not of one run
    if {($verdict eq "met") != ([llength $misses] == 0)} {
        fail "row $name is $verdict in $table_path, but its values give $status"
    }
    foreach {mine theirs what} [list [lindex $worst_point 1] $table_worst worst \
                                     $least $table_least least $greatest $table_greatest greatest] {
        if {![string is double -strict $theirs] || ![same $mine $theirs]} {
            fail "row $name: $what is $theirs in $table_path, but [number $mine] in $values_path"
        }
    }

    set typical {}
    foreach point $points {
        if {[corner_of $point] eq "tt"} {
            lappend typical $point
        }
    }
    if {[llength $typical] == 0} {
        set tt "not run at tt"
    } elseif {[llength $typical] == 1} {
        set tt [quantity [lindex $typical 0 1] $unit]
    } else {
        set chosen [worst $row $typical]
        set tt [quantity [lindex $chosen 1] $unit]
        if {[temperature_of $chosen] ne ""} {
            append tt " at [temperature_of $chosen] C"
        } elseif {[regexp {\msample\M} [lindex $chosen 0]]} {
            append tt ", worst of [llength $typical] samples"
        } else {
            append tt ", worst of [llength $typical] points"
        }
    }

    set corners_run {}
    foreach point $points {
        if {[corner_of $point] ni $corners_run} {
            lappend corners_run [corner_of $point]
        }
    }
    if {$least == $greatest && [llength $corners_run] > 1} {
        set worst_text "[quantity $least $unit] at every corner"
    } else {
        set worst_text "[quantity [lindex $worst_point 1] $unit] at [place $worst_point]"
    }
    set status_text $status
    if {[dict exists $row_notes $name]} {
        append status_text "; [dict get $row_notes $name]"
    }
    lappend results [list $title $limit $tt $worst_text $status_text $source]

    # ------------------------------------------------------------------------
    # Characteristics of the row
    # ------------------------------------------------------------------------

    set shown "[dict get $row figure] [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]"
    if {$name in $not_characteristics || $shown in $figures_shown} {
        continue
    }
    lappend figures_shown $shown

    set code [row_word $row_codes $codes $name $bench "trim code"]

    # One line for each temperature that the row sets itself
    set temperatures {}
    foreach point $points {
        if {[temperature_of $point] ni $temperatures} {
            lappend temperatures [temperature_of $point]
        }
    }
    foreach temperature $temperatures {
        set line_points {}
        set line_corners {}
        foreach point $points {
            if {[temperature_of $point] eq $temperature} {
                lappend line_points $point
                if {[corner_of $point] ni $line_corners} {
                    lappend line_corners [corner_of $point]
                }
            }
        }

        set supplies {}
        set temps {}
        foreach corner $corners {
            if {[dict get $corner name] in $line_corners} {
                lappend supplies [dict get $corner vdd]
                lappend temps [dict get $corner temp]
            }
        }
        # Each corner runs at its own supply and temperature, so several
        # corners are named as such and not as a range, which would claim
        # the crossings of process with the other ends of the ranges.
        set several [expr {[llength $line_corners] > 1}]
        set own {}
        if {[dict exists $row_supplies $name]} {
            set supply [dict get $row_supplies $name]
        } elseif {$several} {
            set supply ""
            lappend own supply
        } else {
            set supply "[plain [lindex $supplies 0]] V"
        }
        if {$temperature ne ""} {
            set temp "$temperature C"
        } elseif {$several} {
            set temp ""
            lappend own temperature
        } else {
            set temp "[plain [lindex $temps 0]] C"
        }
        set corner_set [expr {[llength $line_corners] == [llength $corner_names]
            ? "[llength $corner_names] corners of $corners_place" : [join $line_corners ", "]}]

        set line_typical {}
        foreach point $line_points {
            if {[corner_of $point] eq "tt"} {
                lappend line_typical $point
            }
        }
        if {[dict exists $row statistic]} {
            append corner_set ", [dict get $row samples] samples"
            set cells [list "" [number [lindex $line_points 0 1]] ""]
        } elseif {[dict exists $row samples]} {
            append corner_set ", [llength $line_points] samples"
            set cells [list [number [extreme $line_points min]] "" [number [extreme $line_points max]]]
        } else {
            set typ ""
            if {[llength $line_typical] > 0} {
                set typ [number [lindex [worst $row $line_typical] 1]]
            }
            set cells [list [number [extreme $line_points min]] $typ [number [extreme $line_points max]]]
        }
        set condition $corner_set
        if {$supply ne ""} {
            append condition ", $supply"
        }
        if {[llength $own] > 0} {
            append condition ", each at its own [join $own { and }]"
        }
        if {$temp ne ""} {
            append condition ", $temp"
        }
        append condition ", $code"
        if {[dict exists $row_notes $name]} {
            append condition ". [dict get $row_notes $name]"
        }
        lappend characteristics [list [dict get $row about] $condition {*}$cells $unit]
    }
}

# ----------------------------------------------------------------------------
# Range margins of the trim
# ----------------------------------------------------------------------------

# Code 0 must stay under its maximum and code 31 over its minimum at every
# corner and at each temperature that the row names.
set range_rows {cutoff_code0 max cutoff_code31 min}
set range_cells [dict create]
set range_least [dict create]
foreach {name side} $range_rows {
    set index [lsearch -exact $row_names $name]
    if {$index < 0} {
        fail "no row $name in $config"
    }
    set row [lindex $rows $index]
    if {![dict exists $row $side]} {
        fail "row $name has no $side limit"
    }
    set bound [dict get $row $side]
    set range_unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {![dict exists $row at] || ![dict exists [dict get $row at] temp]} {
        fail "row $name names no temperatures"
    }
    set points [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]

    foreach corner $corner_names {
        foreach temp [dict get $row at temp] {
            set found {}
            foreach point $points {
                if {[corner_of $point] eq $corner && [temperature_of $point] eq [plain $temp]} {
                    lappend found [lindex $point 1]
                }
            }
            if {[llength $found] != 1} {
                fail "row $name has [llength $found] values at $corner, [plain $temp] C, not one"
            }
            set value [lindex $found 0]
            set margin [expr {100.0*[margin $row $value]/$bound}]
            dict set range_cells $corner [plain $temp] $name [list $value $margin]
            if {![dict exists $range_least $name] || $margin < [lindex [dict get $range_least $name] 0]} {
                dict set range_least $name [list $margin "$corner, [plain $temp] C" [string trim "[plain $bound] $range_unit"]]
            }
        }
    }
}

set range_table {}
dict for {corner temps} $range_cells {
    dict for {temp cells} $temps {
        set line [list $corner "$temp C"]
        foreach {name side} $range_rows {
            lassign [dict get $cells $name] value margin
            lappend line [number $value] [format %.1f $margin]
        }
        lappend range_table $line
    }
}

# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

proc list_table {widths headings table} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach line [list $headings {*}$table] {
        set first 1
        foreach cell $line {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

proc banner {file description command source} {
    set rule ".. [string repeat - 76]"
    return [list $rule ".. $file  $description" $rule \
        ".. Generated by ``$command`` (make tables) from $source." \
        ".. Not edited by hand." ""]
}

set command "tclsh doc/tables.tcl $label"
foreach {key value} $options {
    if {$value ne [dict get $defaults $key]} {
        append command " $key $value"
    }
}
set run_command "signoff run $config"
set inputs "[file join $spec_folder values.csv] and table.md"

set lines [banner results.rst "Sign-off results, generated by doc/tables.tcl" $command $inputs]
lappend lines "Every figure below comes from run $label, ``$run_command``. In the source"
lappend lines "column, \"extracted\" means extracted ota, other blocks schematic, which is"
lappend lines "how every bench of the run holds the filter, and \"model\" marks the row"
lappend lines "of the Verilog-A model. The worst value is the one nearest its limit over"
lappend lines "every corner, temperature and sample that the row names. The results of"
lappend lines "the specification's rows and of the project's own rows are given in the"
lappend lines "following table."
lappend lines ""
lappend lines {*}[list_table "22 16 18 22 12 10" {Row Limit tt "Worst value" Status Source} $results]
file mkdir $out_folder
set channel [open [file join $out_folder results.rst] w]
puts $channel [join $lines \n]
close $channel

set lines [banner characteristics.rst "Electrical characteristics, generated by doc/tables.tcl" $command $inputs]
lappend lines "The electrical characteristics below come from run $label, ``$run_command``,"
lappend lines "with the ota extracted and the other blocks from their schematics. Min"
lappend lines "and max are taken over the corners and temperatures of each condition, and"
lappend lines "typ is the value at tt. A condition of several corners runs each at its"
lappend lines "own supply and temperature as $corners_place lists them, so it leaves out a"
lappend lines "process corner at the other end of the supply or temperature range. Where"
lappend lines "tt gives several values (start-up nodes), typ is the worst of them."
lappend lines "Mismatch rows give the spread of their samples, or the statistic as typ."
lappend lines "A stretch row on the figure of a binding row is"
if {[llength $not_characteristics] == 1} {
    lappend lines "given once. Rows without a figure are left out, and so is"
    lappend lines "[lindex $not_characteristics 0], which does not describe the filter itself."
} else {
    lappend lines "given once. Rows without a figure are left out, and so are"
    lappend lines "[join [lrange $not_characteristics 0 end-1] {, }] and [lindex $not_characteristics end],"
    lappend lines "which do not describe the filter itself."
}
lappend lines "The characteristics are given in the following table."
lappend lines ""
lappend lines {*}[list_table "34 30 8 8 8 6" {Parameter Condition Min Typ Max Unit} $characteristics]
set channel [open [file join $out_folder characteristics.rst] w]
puts $channel [join $lines \n]
close $channel

lassign [dict get $range_least cutoff_code0]  least0 where0 bound0
lassign [dict get $range_least cutoff_code31] least31 where31 bound31
set lines [banner range_margins.rst "Trim range margins, generated by doc/tables.tcl" $command $inputs]
lappend lines "The range margins below come from run $label, ``$run_command``, with the"
lappend lines "ota extracted and the other blocks from their schematics. The code-0 margin"
lappend lines "is how far the cutoff at code 0 lies under its maximum of $bound0, and the"
lappend lines "code-31 margin how far the cutoff at code 31 lies over its minimum of"
lappend lines "$bound31, both as a share of the limit. The least margins are"
lappend lines "[format %.1f $least0] % at code 0 at $where0 and [format %.1f $least31] % at code 31 at"
lappend lines "$where31. The margins at every corner and temperature are given in the"
lappend lines "following table."
lappend lines ""
lappend lines {*}[list_table "16 12 14 14 14 14" \
    [list Corner Temperature "Code 0 ($range_unit)" "Margin (%)" "Code 31 ($range_unit)" "Margin (%)"] $range_table]
set channel [open [file join $out_folder range_margins.rst] w]
puts $channel [join $lines \n]
close $channel

puts "tables: wrote results.rst, characteristics.rst and range_margins.rst in $out_folder"

# ----------------------------------------------------------------------------
# ota_netlist.tcl  Reads the ports and devices of spice/ota.sp
# ----------------------------------------------------------------------------

# Returns a dict of ports, transistors (name drain gate source bulk model
# sizes, names upper case) and capacitor lines of the subcircuit ota.
proc read_ota {path tool} {
    set file [open $path r]
    set text [read $file]
    close $file

    set ports       {}
    set transistors {}
    set capacitors  {}
    set inside      0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+ota\s+(.*)$} $line -> names]} {
            set ports  $names
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^(XM\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} \
                $line -> name drain gate source bulk model sizes]} {
            lappend transistors [list [string toupper $name] $drain $gate $source $bulk $model [string trim $sizes]]
        } elseif {[regexp -nocase {^XC\d+\s} $line]} {
            lappend capacitors [string trim $line]
        }
    }

    if {[llength $ports] == 0} {
        puts stderr "$tool: no .subckt ota in $path"
        exit 1
    }
    return [dict create ports $ports transistors $transistors capacitors $capacitors]
}

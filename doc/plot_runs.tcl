# ----------------------------------------------------------------------------
# plot_runs.tcl  Shared procedures of the curve scripts
# ----------------------------------------------------------------------------

# The including script sets tool, the prefix of its messages.

# Lines that void a run, as signoff counts them
set error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Undefined parameter|Unable to open input file|Warning from checkvalid}

proc fail {message} {
    puts stderr "$::tool: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run's log with no error line, and its trim code
proc run_log {path} {
    set text [read_file $path]
    foreach line [split $text \n] {
        if {[regexp $::error_pattern $line]} {
            fail "ngspice error in $path: [string trim $line]"
        }
    }
    if {![regexp -line {^code = (\d+)\s*$} $text -> code]} {
        fail "no trim code in $path"
    }
    return [list $text $code]
}

# The runs take minutes, so a missing plotter is reported before them.
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not on the path (Debian package gnuplot-nox)"
}

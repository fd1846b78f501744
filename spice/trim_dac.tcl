#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim_dac.tcl  Writes the tail DAC netlist trim_dac.sp
# ----------------------------------------------------------------------------
# Rerun with tclsh spice/trim_dac.tcl after any change. A path as argument
# writes the netlist there instead (make views).

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# fixed_units is K, the always-on units of every tail. Each tail carries
# Iu*(K + code), and moving K between 8 and 14 trades range against step size.

set fixed_units  10
set bits         5
set arrays       4

# The unit (W/L = 4/4) has Vdsat near 0.06 V at Iu and a long channel for
# output resistance and matching. The reference diode in bias_gen and the
# sink in out_buffer use the same unit, so change all three together.
# Switches are minimum size because the segment gate lines draw no current.
# The pass nfet is low-Vt. Its source sits at nref with the body on vss, so a
# standard nfet is barely on at ss_cold and 1.4 V and the segment line then
# takes about 10 us to reach nref after power-up.

set unit_nfet    "sky130_fd_pr__nfet_01v8      w=4     l=4     nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58"
set switch_nfet  "sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42"
set switch_pfet  "sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26"
set pass_nfet    "sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58"

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc device {name d g s b model} {
    return [format "%-18s %-7s %-7s %-5s %-5s %s" $name $d $g $s $b $model]
}

proc title {text} {
    set rule "* [string repeat - 76]"
    return [list $rule "* $text" $rule]
}

set ports "vdd vss nref"
for {set b 0} {$b < $bits} {incr b} { append ports " trim$b" }
for {set a 1} {$a <= $arrays} {incr a} { append ports " tail$a" }

set lines {}
lappend lines "* [string repeat - 76]"
lappend lines "* trim_dac.sp  Tail DAC, written by trim_dac.tcl"
lappend lines "* [string repeat - 76]"
lappend lines "* This netlist is generated. Change spice/trim_dac.tcl and rerun it instead."
lappend lines ""
lappend lines ".subckt trim_dac $ports"
lappend lines ""

# Bit switches
lappend lines {*}[title "Bit switches"]
lappend lines "* Each bit drives one segment gate line shared by the four arrays, tied"
lappend lines "* to nref when the bit is set and to vss when it is clear."
for {set b 0} {$b < $bits} {incr b} {
    lappend lines ""
    lappend lines [device XINVERT${b}P  trim${b}_b trim$b     vdd  vdd $switch_pfet]
    lappend lines [device XINVERT${b}N  trim${b}_b trim$b     vss  vss $switch_nfet]
    lappend lines [device XPASS${b}N    gate$b     trim$b     nref vss $pass_nfet]
    lappend lines [device XPASS${b}P    gate$b     trim${b}_b nref vdd $switch_pfet]
    lappend lines [device XCLAMP${b}    gate$b     trim${b}_b vss  vss $switch_nfet]
}
lappend lines ""

# Output arrays
for {set a 1} {$a <= $arrays} {incr a} {
    lappend lines {*}[title "Tail array $a"]
    lappend lines ""
    for {set i 1} {$i <= $fixed_units} {incr i} {
        lappend lines [device XTAIL${a}_FIXED$i tail$a nref vss vss $unit_nfet]
    }
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines ""
        for {set i 1} {$i <= (1 << $b)} {incr i} {
            lappend lines [device XTAIL${a}_BIT${b}_$i tail$a gate$b vss vss $unit_nfet]
        }
    }
    lappend lines ""
}

lappend lines ".ends trim_dac"

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set path [file join [file dirname [info script]] trim_dac.sp]
if {$argc > 0} {
    set path [lindex $argv 0]
}
set file [open $path w]
puts $file [join $lines "\n"]
close $file

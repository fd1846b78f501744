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
set pull_nfet    "sky130_fd_pr__nfet_01v8      w=0.42  l=16    nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42"

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc device {name d g s b model {widths {18 7 7 5 5}}} {
    lassign $widths wn wd wg ws wb
    return [format "%-${wn}s %-${wd}s %-${wg}s %-${ws}s %-${wb}s %s" $name $d $g $s $b $model]
}

# Buffer and switch nodes carry longer names
set wide {18 11 11 10 4}

# Pull-down, Schmitt trigger and the set and clear inverters of one pin
proc input_buffer {pin name} {
    global pull_nfet switch_nfet switch_pfet wide
    set block {}
    lappend block [device X${name}_PULL      $pin           vdd            vss           vss  $pull_nfet $wide]
    lappend block [device X${name}_SCHMITTP1 ${pin}_up      $pin           vdd           vdd  $switch_pfet $wide]
    lappend block [device X${name}_SCHMITTP2 ${pin}_b       $pin           ${pin}_up     vdd  $switch_pfet $wide]
    lappend block [device X${name}_SCHMITTN2 ${pin}_b       $pin           ${pin}_down   vss  $switch_nfet $wide]
    lappend block [device X${name}_SCHMITTN1 ${pin}_down    $pin           vss           vss  $switch_nfet $wide]
    lappend block [device X${name}_HOLDP     ${pin}_up      ${pin}_b       vss           vdd  $switch_pfet $wide]
    lappend block [device X${name}_HOLDN     ${pin}_down    ${pin}_b       vdd           vss  $switch_nfet $wide]
    lappend block [device X${name}_SETP      ${pin}_set     ${pin}_b       vdd           vdd  $switch_pfet $wide]
    lappend block [device X${name}_SETN      ${pin}_set     ${pin}_b       vss           vss  $switch_nfet $wide]
    lappend block [device X${name}_CLEARP    ${pin}_clear   ${pin}_set     vdd           vdd  $switch_pfet $wide]
    lappend block [device X${name}_CLEARN    ${pin}_clear   ${pin}_set     vss           vss  $switch_nfet $wide]
    return $block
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

# Input buffers
lappend lines {*}[title "Input buffers"]
lappend lines "* A pin at mid-supply must not leave the switches of its bit half on, or"
lappend lines "* the pass gate and the clamp shunt nref to vss. Each pin therefore feeds"
lappend lines "* a Schmitt trigger, whose feedback leaves no stable level between the"
lappend lines "* rails (two plain inverters would rest at their trip point), and two"
lappend lines "* inverters then drive the set and clear lines at full rail."
lappend lines "* PULL reads an open pin as 0. At 0.42/16 it sinks 1.6 to 2.7 uA from the"
lappend lines "* pin's driver with the pin high, and nothing from vdd. L = 20 um is not"
lappend lines "* used because its model bin at W = 0.42 um gives NaN at ss and 0 C."
lappend lines "* HOLDP and HOLDN at the size of the stacks put the thresholds near 0.38"
lappend lines "* and 0.68 of vdd, so vdd/2 lies inside the hysteresis at every corner."
lappend lines "* SET and CLEAR are minimum inverters, since each drives three switch"
lappend lines "* gates only."
for {set b 0} {$b < $bits} {incr b} {
    lappend lines ""
    lappend lines {*}[input_buffer trim$b TRIM$b]
}
lappend lines ""

# Bit switches
lappend lines {*}[title "Bit switches"]
lappend lines "* Each bit drives one segment gate line shared by the four arrays, tied"
lappend lines "* to nref when the bit is set and to vss when it is clear."
for {set b 0} {$b < $bits} {incr b} {
    lappend lines ""
    lappend lines [device XPASS${b}N    gate$b     trim${b}_set   nref vss $pass_nfet $wide]
    lappend lines [device XPASS${b}P    gate$b     trim${b}_clear nref vdd $switch_pfet $wide]
    lappend lines [device XCLAMP${b}    gate$b     trim${b}_clear vss  vss $switch_nfet $wide]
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

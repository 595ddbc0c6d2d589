package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts xspice_gates.tcl]
source $script
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Minimal netlist around one test's lines
proc netlist {body} {
    return ".model m\n.inputs clk a b\n.outputs y\n$body\n.end\n"
}

# conversion
test convert-tiny {a small netlist gives the expected subcircuit} -body {
    set lines [xspice_gates::convert [read_text [file join $cases tiny_gates.blif]] tiny_gates tiny.sv]
    expr {[join $lines "\n"] eq [string trimright [read_text [file join $cases tiny_gates.spice]]]}
} -result 1

test port-order {vectors run from their MSB, ports keep their order} -body {
    join [xspice_gates::port_order {a[0] a[1] b c[2] c[10]}]
} -result {a[1] a[0] b c[10] c[2]}

test flop-reset-and-set {the reset value picks d_dff's reset or set pin} -body {
    set lines [xspice_gates::convert [netlist ".subckt \$_DFF_PP0_ C=clk D=a Q=q R=b\n.subckt \$_DFF_PP1_ C=clk D=q Q=y R=b"] m_gates m.sv]
    lsearch -all -inline $lines aflop*
} -result {{aflop1 a_d clk_d null b_d q null flop} {aflop2 q clk_d b_d null y_d null flop}}

test constant-low {a constant 0 becomes a pull-down} -body {
    set lines [xspice_gates::convert [netlist ".names \$false\n.subckt \$_OR_ A=a B=\$false Y=y"] m_gates m.sv]
    list [lsearch -inline $lines agate*] [lsearch -inline $lines atie*]
} -result {{agate1 [a_d net1] y_d gate_or} {atie1 net1 tie_low}}

test node-name-clash {the same node name from two nets is refused} -body {
    xspice_gates::convert [netlist ".subckt \$_AND_ A=a B=b Y=n\[1\]\n.subckt \$_OR_ A=n\[1\] B=n1 Y=y\n.subckt \$_NOT_ A=a Y=n1"] m_gates m.sv
} -returnCodes error -match glob -result {nets * both become node n1}

# garbled netlists
test unknown-cell {a cell without an XSPICE primitive is refused} -body {
    xspice_gates::convert [netlist ".subckt \$_MUX_ A=a B=b S=clk Y=y"] m_gates m.sv
} -returnCodes error -match glob -result {line 4: cell $_MUX_ has no XSPICE counterpart}

test missing-pin {a gate without its second input is refused} -body {
    xspice_gates::convert [netlist ".subckt \$_AND_ A=a Y=y"] m_gates m.sv
} -returnCodes error -match glob -result {line 4: $_AND_ needs pins A, B, Y*}

test undriven-net {a net that nothing drives is refused} -body {
    xspice_gates::convert [netlist ".subckt \$_AND_ A=a B=loose Y=y"] m_gates m.sv
} -returnCodes error -match glob -result {net loose has no driver*}

test two-drivers {a net with two drivers is refused} -body {
    xspice_gates::convert [netlist ".subckt \$_AND_ A=a B=b Y=y\n.subckt \$_OR_ A=a B=b Y=y"] m_gates m.sv
} -returnCodes error -match glob -result {net y has more than one driver*}

test logic-cover {a .names that is neither a constant nor a buffer is refused} -body {
    xspice_gates::convert [netlist ".names a b y\n11 1"] m_gates m.sv
} -returnCodes error -match glob -result {line 4: only constants and buffers*}

test not-blif {text that is not BLIF is refused} -body {
    xspice_gates::convert "{\"modules\": {}}" m_gates m.sv
} -returnCodes error -match glob -result {line 1: * is not a BLIF statement}

test cut-off {a netlist without its end is refused} -body {
    xspice_gates::convert ".model m\n.inputs a\n.outputs y\n.names a y\n1 1\n" m_gates m.sv
} -returnCodes error -result {the netlist has no .end}

# command line
test command-line {the script writes the subcircuit file} -setup {
    set folder [makeDirectory command_line]
} -body {
    exec $tclsh $script [file join $cases tiny_gates.blif] [file join $folder tiny.spice] tiny_gates tiny.sv
    expr {[read_text [file join $folder tiny.spice]] eq [read_text [file join $cases tiny_gates.spice]]}
} -cleanup {
    removeDirectory command_line
} -result 1

test command-line-missing {a missing netlist fails and removes an older output} -setup {
    set folder [makeDirectory command_line]
    set output [makeFile "* older gates" stale.spice $folder]
} -body {
    set failed [catch {exec $tclsh $script [file join $folder none.blif] $output tiny_gates tiny.sv} message]
    list $failed [string match "*no netlist at*" $message] [file exists $output]
} -cleanup {
    removeDirectory command_line
} -result {1 1 0}

test command-line-garbled {a cut netlist fails and writes nothing} -setup {
    set folder [makeDirectory command_line]
} -body {
    set failed [catch {exec $tclsh $script [file join $cases garbled_gates.blif] [file join $folder out.spice] tiny_gates tiny.sv} message]
    list $failed [string match "*garbled_gates.blif: *" $message] [file exists [file join $folder out.spice]]
} -cleanup {
    removeDirectory command_line
} -result {1 1 0}

cleanupTests

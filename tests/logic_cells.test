package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts logic_cells.tcl]
source $script
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set kit [logic_cells::kit_cells [read_text [file join $cases logic_kit.spice]]]

# Minimal netlist around one test's lines
proc netlist {body} {
    return ".model m\n.inputs a b\n.outputs y\n$body\n.end\n"
}

proc instances {body} {
    lsearch -all -inline [lindex [logic_cells::convert [netlist $body] $::kit m_cells m.sv] 0] xcell*
}

# kit netlist
test kit-pin-order {pins keep the kit's order, a continued header included} -body {
    list [dict get $kit sg13g2_dfrbp_1 pins] [dict get $kit sg13g2_nand2b_1 pins]
} -result {{Q Q_N CLK D RESET_B VDD VSS} {Y A_N B VDD VSS}}

test kit-devices {only MOS devices are counted} -body {
    lmap cell {sg13g2_inv_1 sg13g2_nand2b_1 sg13g2_dfrbp_1 sg13g2_antennanp} {dict get $kit $cell devices}
} -result {2 6 5 0}

test kit-empty {a kit netlist without subcircuits is refused} -body {
    logic_cells::kit_cells "* nothing here\n"
} -returnCodes error -result {the kit netlist holds no .subckt}

test kit-cut-off {a kit subcircuit without its end is refused} -body {
    logic_cells::kit_cells ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n"
} -returnCodes error -result {kit subcircuit sg13g2_inv_1 has no .ends}

# conversion
test convert-tiny {a small netlist gives the expected subcircuit and counts} -body {
    lassign [logic_cells::convert [read_text [file join $cases logic_tiny.blif]] $kit tiny_cells tiny.sv] lines cells devices
    list [expr {[join $lines "\n"] eq [string trimright [read_text [file join $cases logic_tiny.spice]]]}] $cells $devices
} -result {1 5 17}

test pins-by-name {pins given in any order land in the kit's order} -body {
    instances ".subckt sg13g2_nand2b_1 B=a Y=y A_N=b"
} -result {{xcell1 y b a vdd vss sg13g2_nand2b_1}}

test open-output {an unused output gets a node of its own} -body {
    instances ".subckt sg13g2_dfrbp_1 RESET_B=b D=a CLK=b Q_N=y"
} -result {{xcell1 open1 y b a b vdd vss sg13g2_dfrbp_1}}

test node-name-clash {the same node name from two nets is refused} -body {
    instances ".subckt sg13g2_inv_1 A=a Y=core.n\n.subckt sg13g2_inv_1 A=core.n Y=core_n\n.subckt sg13g2_nand2b_1 A_N=core_n B=b Y=y"
} -returnCodes error -match glob -result {nets * both become node core_n}

# garbled netlists
test unknown-cell {a cell that the kit lacks is refused} -body {
    instances ".subckt sg13g2_inv_3 A=a Y=y"
} -returnCodes error -result {line 4: cell sg13g2_inv_3 is not in the kit netlist}

test unknown-pin {a pin that the cell lacks is refused} -body {
    instances ".subckt sg13g2_inv_1 A=a Z=y"
} -returnCodes error -result {line 4: sg13g2_inv_1 has no signal pin Z}

test supply-pin {a supply pin in the netlist is refused} -body {
    instances ".subckt sg13g2_inv_1 A=a Y=y VDD=b"
} -returnCodes error -result {line 4: sg13g2_inv_1 has no signal pin VDD}

test missing-input {a cell without one of its inputs is refused} -body {
    instances ".subckt sg13g2_nand2b_1 A_N=a Y=y"
} -returnCodes error -result {line 4: input B of sg13g2_nand2b_1 is not connected}

test constant-names {a .names constant is refused} -body {
    instances ".names \$true\n1\n.subckt sg13g2_nand2b_1 A_N=a B=\$true Y=y"
} -returnCodes error -match glob -result {line 4: .names has no kit cell*}

test undriven-net {a net that nothing drives is refused} -body {
    instances ".subckt sg13g2_nand2b_1 A_N=a B=loose Y=y"
} -returnCodes error -match glob -result {net loose has no driver*}

test two-drivers {a net with two drivers is refused} -body {
    instances ".subckt sg13g2_inv_1 A=a Y=y\n.subckt sg13g2_inv_1 A=b Y=y"
} -returnCodes error -match glob -result {net y has more than one driver*}

test not-blif {text that is not BLIF is refused} -body {
    logic_cells::convert "{\"modules\": {}}" $kit m_cells m.sv
} -returnCodes error -match glob -result {line 1: * is not a BLIF statement}

test cut-off {a netlist without its end is refused} -body {
    logic_cells::convert ".model m\n.inputs a\n.outputs y\n.subckt sg13g2_inv_1 A=a Y=y\n" $kit m_cells m.sv
} -returnCodes error -result {the netlist has no .end}

# command line
test command-line {the script writes the subcircuit file and prints its counts} -setup {
    set folder [makeDirectory command_line]
} -body {
    set output [file join $folder tiny.spice]
    set printed [exec $tclsh $script [file join $cases logic_tiny.blif] [file join $cases logic_kit.spice] $output tiny_cells tiny.sv]
    list [expr {[read_text $output] eq [read_text [file join $cases logic_tiny.spice]]}] [string match "*5 kit cells, 17 MOS devices" $printed]
} -cleanup {
    removeDirectory command_line
} -result {1 1}

test command-line-missing {a missing netlist fails and removes an older output} -setup {
    set folder [makeDirectory command_line]
    set output [makeFile "* older cells" stale.spice $folder]
} -body {
    set failed [catch {exec $tclsh $script [file join $folder none.blif] [file join $cases logic_kit.spice] $output tiny_cells tiny.sv} message]
    list $failed [string match "*no netlist at*" $message] [file exists $output]
} -cleanup {
    removeDirectory command_line
} -result {1 1 0}

test command-line-missing-kit {a missing kit netlist fails and writes nothing} -setup {
    set folder [makeDirectory command_line]
} -body {
    set output [file join $folder tiny.spice]
    set failed [catch {exec $tclsh $script [file join $cases logic_tiny.blif] [file join $folder none.spice] $output tiny_cells tiny.sv} message]
    list $failed [string match "*no kit netlist at*" $message] [file exists $output]
} -cleanup {
    removeDirectory command_line
} -result {1 1 0}

test command-line-garbled {a cut netlist fails and writes nothing} -setup {
    set folder [makeDirectory command_line]
} -body {
    set output [file join $folder tiny.spice]
    set failed [catch {exec $tclsh $script [file join $cases logic_garbled.blif] [file join $cases logic_kit.spice] $output tiny_cells tiny.sv} message]
    list $failed [string match "*logic_garbled.blif: *" $message] [file exists $output]
} -cleanup {
    removeDirectory command_line
} -result {1 1 0}

cleanupTests

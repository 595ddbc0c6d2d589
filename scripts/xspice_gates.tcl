#!/usr/bin/env tclsh
# XSPICE gates from a Yosys netlist of simple gates and flip-flops (write_blif -icells)

namespace eval xspice_gates {
    # Yosys gate: model name, XSPICE model, input pins
    variable gates {
        $_BUF_  {gate_buffer d_buffer {A}}
        $_NOT_  {gate_inverter d_inverter {A}}
        $_AND_  {gate_and d_and {A B}}
        $_NAND_ {gate_nand d_nand {A B}}
        $_OR_   {gate_or d_or {A B}}
        $_NOR_  {gate_nor d_nor {A B}}
        $_XOR_  {gate_xor d_xor {A B}}
        $_XNOR_ {gate_xnor d_xnor {A B}}
    }

    # Yosys flip-flop: pin on d_dff's set, pin on its reset
    variable flops {
        $_DFF_P_   {{} {}}
        $_DFF_PP0_ {{} R}
        $_DFF_PP1_ {R {}}
    }

    # Kit cells around the bridges carry the timing, so the gates add almost none.
    variable delay 1p
}

# Statements of a BLIF text as {line words cover}, continuations joined and comments dropped
proc xspice_gates::statements {text} {
    set found {}
    set pending {}
    set start 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$pending eq {}} {
            set start $number
        }
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1] " "
            continue
        }
        append pending $line
        if {[string trim $pending] eq {}} {
            set pending {}
            continue
        }
        if {[string index $pending 0] eq "."} {
            lappend found [list $start [regexp -all -inline {\S+} $pending] {}]
        } elseif {$found ne {} && [lindex $found end 1 0] eq ".names"} {
            set rows [lindex $found end 2]
            lappend rows [join [regexp -all -inline {\S+} $pending]]
            lset found end 2 $rows
        } else {
            error "line $start: '[string trim $pending]' is not a BLIF statement"
        }
        set pending {}
    }
    if {$pending ne {}} {
        error "line $start: the last statement is cut off"
    }
    return $found
}

# Model, ports and cells of a one-model BLIF netlist
proc xspice_gates::parse {text} {
    variable gates
    variable flops
    set model {}
    set inputs {}
    set outputs {}
    set cells {}
    set ended 0
    foreach statement [statements $text] {
        lassign $statement line words cover
        set rest [lrange $words 1 end]
        if {$ended} {
            error "line $line: only one model is read, and it has ended"
        }
        switch -- [lindex $words 0] {
            .model {
                if {$model ne {} || [llength $rest] != 1} {
                    error "line $line: expected a single .model with a name"
                }
                set model [lindex $rest 0]
            }
            .inputs {
                lappend inputs {*}$rest
            }
            .outputs {
                lappend outputs {*}$rest
            }
            .names {
                if {[llength $rest] == 0} {
                    error "line $line: .names without a net"
                }
                lappend cells [list $line names $rest $cover]
            }
            .subckt {
                set type [lindex $rest 0]
                if {![dict exists $gates $type] && ![dict exists $flops $type]} {
                    error "line $line: cell $type has no XSPICE counterpart"
                }
                set pins {}
                foreach pair [lrange $rest 1 end] {
                    if {![regexp {^([^=]+)=(.+)$} $pair -> pin net]} {
                        error "line $line: '$pair' is not a pin=net pair"
                    }
                    dict set pins $pin $net
                }
                lappend cells [list $line $type $pins {}]
            }
            .end {
                set ended 1
            }
            default {
                error "line $line: [lindex $words 0] is not supported"
            }
        }
        if {$model eq {} && [lindex $words 0] ne ".model"} {
            error "line $line: [lindex $words 0] before .model"
        }
    }
    if {$model eq {}} {
        error "no .model in the netlist"
    }
    if {!$ended} {
        error "the netlist has no .end"
    }
    return [dict create model $model inputs $inputs outputs $outputs cells $cells]
}

# Port bits in the order of the ports, each vector from its MSB down
proc xspice_gates::port_order {bits} {
    set order {}
    foreach bit $bits {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?$} $bit -> base index]} {
            error "port '$bit' makes no SPICE node name"
        }
        dict lappend order $base [list [expr {$index eq {} ? -1 : $index}] $bit]
    }
    set sorted {}
    dict for {base entries} $order {
        foreach entry [lsort -integer -decreasing -index 0 $entries] {
            lappend sorted [lindex $entry 1]
        }
    }
    return $sorted
}

proc xspice_gates::port_node {bit} {
    regexp {^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?$} $bit -> base index
    return ${base}${index}_d
}

# Lines that wrap words after a lead, with SPICE continuations
proc xspice_gates::wrapped {lead words {width 100}} {
    set lines {}
    set line $lead
    foreach word $words {
        if {[string length $line] + 1 + [string length $word] > $width && $line ne "+"} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return $lines
}

# SPICE text of the subcircuit, as a list of lines
proc xspice_gates::convert {text subckt source} {
    variable gates
    variable flops
    variable delay
    set netlist [parse $text]
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]
    set cells [dict get $netlist cells]
    if {$outputs eq {}} {
        error "the netlist has no outputs"
    }
    foreach bit $outputs {
        if {$bit in $inputs} {
            error "port $bit is both an input and an output"
        }
    }

    # Drivers and readers of every net
    set drivers {}
    foreach net $inputs {
        dict lappend drivers $net "input $net"
    }
    set readers {}
    foreach net $outputs {
        dict lappend readers $net "output $net"
    }
    foreach cell $cells {
        lassign $cell line type pins cover
        if {$type eq "names"} {
            dict lappend drivers [lindex $pins end] "line $line"
            foreach net [lrange $pins 0 end-1] {
                dict lappend readers $net "line $line"
            }
            continue
        }
        if {[dict exists $gates $type]} {
            set wanted [concat [lindex [dict get $gates $type] 2] Y]
            set output Y
        } else {
            lassign [dict get $flops $type] set reset
            set wanted [concat C D $set $reset Q]
            set output Q
        }
        if {[lsort [dict keys $pins]] ne [lsort $wanted]} {
            error "line $line: $type needs pins [join $wanted {, }], not [join [dict keys $pins] {, }]"
        }
        dict for {pin net} $pins {
            if {$pin eq $output} {
                dict lappend drivers $net "line $line"
            } else {
                dict lappend readers $net "line $line"
            }
        }
    }
    dict for {net places} $drivers {
        if {[llength $places] > 1} {
            error "net $net has more than one driver: [join $places {, }]"
        }
    }
    dict for {net places} $readers {
        if {![dict exists $drivers $net]} {
            error "net $net has no driver ([lindex $places 0])"
        }
    }

    # Node names: ports keep theirs, plain internal names lose their brackets, the rest are numbered
    set nodes {}
    set taken {}
    set ports [concat [port_order $inputs] [port_order $outputs]]
    foreach bit $ports {
        dict set nodes $bit [port_node $bit]
    }
    set count 0
    foreach cell $cells {
        lassign $cell line type pins
        if {$type eq "names" && ![dict exists $readers [lindex $pins end]]} {
            continue
        }
        set nets [expr {$type eq "names" ? $pins : [dict values $pins]}]
        foreach net $nets {
            if {[dict exists $nodes $net]} {
                continue
            }
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?$} $net -> base index]} {
                dict set nodes $net ${base}${index}
            } else {
                dict set nodes $net net[incr count]
            }
        }
    }
    dict for {net node} $nodes {
        set key [string tolower $node]
        if {[dict exists $taken $key]} {
            error "nets [dict get $taken $key] and $net both become node $node"
        }
        dict set taken $key $net
    }

    # Instances
    set used {}
    set instances {}
    set constants {}
    set gate_count 0
    set flop_count 0
    set tie_count 0
    foreach cell $cells {
        lassign $cell line type pins cover
        if {$type eq "names"} {
            set target [lindex $pins end]
            if {![dict exists $readers $target]} {
                continue
            }
            set node [dict get $nodes $target]
            if {[llength $pins] == 1 && $cover eq {}} {
                lappend constants "atie[incr tie_count] $node tie_low"
                dict set used tie_low "d_pulldown"
            } elseif {[llength $pins] == 1 && $cover eq [list "1"]} {
                lappend constants "atie[incr tie_count] $node tie_high"
                dict set used tie_high "d_pullup"
            } elseif {[llength $pins] == 2 && $cover eq [list "1 1"]} {
                lappend instances "agate[incr gate_count] [dict get $nodes [lindex $pins 0]] $node gate_buffer"
                dict set used gate_buffer "d_buffer rise_delay=$delay fall_delay=$delay"
            } else {
                error "line $line: only constants and buffers are read from .names"
            }
        } elseif {[dict exists $gates $type]} {
            lassign [dict get $gates $type] model primitive inputs
            set in {}
            foreach pin $inputs {
                lappend in [dict get $nodes [dict get $pins $pin]]
            }
            if {[llength $in] > 1} {
                set in "\[[join $in]\]"
            }
            lappend instances "agate[incr gate_count] $in [dict get $nodes [dict get $pins Y]] $model"
            dict set used $model "$primitive rise_delay=$delay fall_delay=$delay"
        } else {
            lassign [dict get $flops $type] set reset
            set instance "aflop[incr flop_count]"
            foreach pin [list D C $set $reset] {
                lappend instance [expr {$pin eq {} ? "null" : [dict get $nodes [dict get $pins $pin]]}]
            }
            lappend instance [dict get $nodes [dict get $pins Q]] null flop
            lappend instances $instance
            dict set used flop "d_dff clk_delay=$delay set_delay=$delay reset_delay=$delay\
                rise_delay=$delay fall_delay=$delay"
        }
    }
    set lines [list "* $subckt: generated by scripts/xspice_gates.tcl from $source, not to be edited"]
    lappend lines {}
    set port_nodes {}
    foreach bit $ports {
        lappend port_nodes [dict get $nodes $bit]
    }
    lappend lines {*}[wrapped ".subckt $subckt" $port_nodes]
    lappend lines {} "* Models"
    foreach model [lsort [dict keys $used]] {
        lappend lines ".model $model [dict get $used $model]"
    }
    lappend lines {} "* Gates and flip-flops" {*}$instances
    if {$constants ne {}} {
        lappend lines {} "* Constants" {*}$constants
    }
    lappend lines {} ".ends $subckt"
    return $lines
}

# Netlist file to SPICE file. A failed conversion removes the SPICE file, so that no
# bench runs on the gates of an older netlist.
proc xspice_gates::convert_file {blif spice subckt source} {
    file delete $spice
    if {![file readable $blif]} {
        error "no netlist at $blif"
    }
    set channel [open $blif r]
    set text [read $channel]
    close $channel
    if {[catch {convert $text $subckt $source} lines]} {
        error "$blif: $lines"
    }
    set partial $spice.partial
    set channel [open $partial w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $partial $spice
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: xspice_gates.tcl NETLIST.blif OUTPUT.spice SUBCKT SOURCE"
        exit 2
    }
    if {[catch {xspice_gates::convert_file {*}$argv} message]} {
        puts stderr "xspice_gates: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# Kit-cell SPICE netlist from a Yosys netlist mapped to the sg13g2 standard cells (write_blif)

source [file join [file dirname [file normalize [info script]]] xspice_gates.tcl]

namespace eval logic_cells {
    # Output pins of the kit's cells. Every other pin except the supplies is an input.
    variable outputs {X Y Q Q_N Z GCLK L_HI L_LO}
    variable supplies {VDD VSS}
}

# Pins and MOS device count of every subcircuit in a kit SPICE netlist
proc logic_cells::kit_cells {text} {
    set cells {}
    set current {}
    set number 0
    set joined {}
    foreach line [split $text "\n"] {
        incr number
        if {[string index $line 0] eq "+" && $joined ne {}} {
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }

    foreach entry $joined {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne {}} {
                error "kit line $number: .subckt inside $current"
            }
            set current [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            dict set cells $current [dict create pins $pins devices 0]
        } elseif {$keyword eq ".ends"} {
            if {$current eq {}} {
                error "kit line $number: .ends without .subckt"
            }
            set current {}
        } elseif {$current ne {} && [regexp -nocase {^[xm]} $keyword]} {
            foreach word [lrange $words 1 end] {
                if {[regexp -nocase {^sg13_\w+_[np]mos$} $word]} {
                    dict set cells $current devices [expr {[dict get $cells $current devices] + 1}]
                    break
                }
            }
        }
    }
    if {$current ne {}} {
        error "kit subcircuit $current has no .ends"
    }
    if {$cells eq {}} {
        error "the kit netlist holds no .subckt"
    }
    return $cells
}

# Model, ports and cells of a one-model BLIF netlist of kit cells
proc logic_cells::parse {text kit} {
    variable supplies
    set model {}
    set inputs {}
    set outputs {}
    set cells {}
    set ended 0
    foreach statement [xspice_gates::statements $text] {
        lassign $statement line words
        set rest [lrange $words 1 end]
        if {$ended} {
            error "line $line: only one model is read, and it has ended"
        }
        set keyword [lindex $words 0]
        if {$model eq {} && $keyword ne ".model"} {
            error "line $line: $keyword before .model"
        }
        switch -- $keyword {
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
                error "line $line: .names has no kit cell; map constants with hilomap and connections with insbuf"
            }
            .subckt {
                set type [lindex $rest 0]
                if {![dict exists $kit $type]} {
                    error "line $line: cell $type is not in the kit netlist"
                }
                set pins {}
                foreach pair [lrange $rest 1 end] {
                    if {![regexp {^([^=]+)=(.+)$} $pair -> pin net]} {
                        error "line $line: '$pair' is not a pin=net pair"
                    }
                    if {$pin ni [dict get $kit $type pins] || $pin in $supplies} {
                        error "line $line: $type has no signal pin $pin"
                    }
                    if {[dict exists $pins $pin]} {
                        error "line $line: pin $pin is given twice"
                    }
                    dict set pins $pin $net
                }
                lappend cells [list $line $type $pins]
            }
            .end {
                set ended 1
            }
            default {
                error "line $line: $keyword is not supported"
            }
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

# SPICE node of a net: a plain name keeps it without brackets, and a hierarchical one
# joins its parts with underscores
proc logic_cells::plain_node {net} {
    set name [string map {. _} $net]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?$} $name -> base index]} {
        return ${base}${index}
    }
    return {}
}

# Subcircuit lines, cell count and device count
proc logic_cells::convert {text kit subckt source} {
    variable outputs
    variable supplies
    set netlist [parse $text $kit]
    set inputs [dict get $netlist inputs]
    set ports_out [dict get $netlist outputs]
    set cells [dict get $netlist cells]
    if {$ports_out eq {}} {
        error "the netlist has no outputs"
    }
    if {$cells eq {}} {
        error "the netlist has no cells"
    }
    foreach bit $ports_out {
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
    foreach net $ports_out {
        dict lappend readers $net "output $net"
    }
    foreach cell $cells {
        lassign $cell line type pins
        foreach pin [dict get $kit $type pins] {
            if {$pin ni $supplies && $pin ni $outputs && ![dict exists $pins $pin]} {
                error "line $line: input $pin of $type is not connected"
            }
        }
        dict for {pin net} $pins {
            if {$pin in $outputs} {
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

    # Node names, with a numbered one for each net that makes no plain name
    set ports [concat [xspice_gates::port_order $inputs] [xspice_gates::port_order $ports_out]]
    set nodes {}
    foreach bit $ports {
        dict set nodes $bit [plain_node $bit]
    }
    set count 0
    set open 0
    set index 0
    foreach cell $cells {
        lassign $cell line type pins
        incr index
        foreach pin [dict get $kit $type pins] {
            if {$pin in $supplies} {
                continue
            }
            if {![dict exists $pins $pin]} {
                dict set nodes "open output $pin of cell $index" open[incr open]
                continue
            }
            set net [dict get $pins $pin]
            if {![dict exists $nodes $net]} {
                set node [plain_node $net]
                dict set nodes $net [expr {$node eq {} ? "net[incr count]" : $node}]
            }
        }
    }
    set taken [dict create vdd supply vss supply]
    dict for {net node} $nodes {
        set key [string tolower $node]
        if {[dict exists $taken $key]} {
            error "nets [dict get $taken $key] and $net both become node $node"
        }
        dict set taken $key $net
    }

    # Instances in the kit's pin order
    set instances {}
    set devices 0
    set index 0
    foreach cell $cells {
        lassign $cell line type pins
        incr index
        set connections {}
        foreach pin [dict get $kit $type pins] {
            if {$pin in $supplies} {
                lappend connections [string tolower $pin]
            } elseif {[dict exists $pins $pin]} {
                lappend connections [dict get $nodes [dict get $pins $pin]]
            } else {
                lappend connections [dict get $nodes "open output $pin of cell $index"]
            }
        }
        lappend instances "xcell$index [join $connections] $type"
        incr devices [dict get $kit $type devices]
    }

    set port_nodes {}
    foreach bit $ports {
        lappend port_nodes [dict get $nodes $bit]
    }
    set lines [list \
        "* $subckt: generated by scripts/logic_cells.tcl from $source, not to be edited" \
        "* [llength $cells] kit cells, $devices MOS devices" \
        ""]
    lappend lines {*}[xspice_gates::wrapped ".subckt $subckt" [concat $port_nodes vdd vss]]
    lappend lines {*}$instances
    lappend lines ".ends $subckt"
    return [list $lines [llength $cells] $devices]
}

proc logic_cells::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Netlist and kit files to a SPICE file. A failed conversion removes the SPICE file, so that
# no bench runs on the cells of an older netlist.
proc logic_cells::convert_file {blif kit_spice spice subckt source} {
    file delete $spice
    set text [read_text $blif netlist]
    if {[catch {kit_cells [read_text $kit_spice "kit netlist"]} kit]} {
        error "$kit_spice: $kit"
    }
    if {[catch {convert $text $kit $subckt $source} result]} {
        error "$blif: $result"
    }
    lassign $result lines cell_count devices
    set partial $spice.partial
    set channel [open $partial w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $partial $spice
    return "$cell_count kit cells, $devices MOS devices"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: logic_cells.tcl NETLIST.blif KIT.spice OUTPUT.spice SUBCKT SOURCE"
        exit 2
    }
    if {[catch {logic_cells::convert_file {*}$argv} message]} {
        puts stderr "logic_cells: $message"
        exit 1
    }
    puts "logic_cells: [lindex $argv 2]: $message"
}

#!/usr/bin/env tclsh
# Conversions to the first valid reading and edge errors after the supply ramp
source [file join [file dirname [file normalize [info script]]] readout.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set log [file join $folder run.log]
set table [readout::load_table [file join $folder startup.dat]]
set expected_conversions [expr {int([readout::logged $log conversions_expected])}]

set readings {}
set ends {}
foreach conversion [readout::conversions $table] {
    lappend readings [dict get $conversion units]
    lappend ends [dict get $conversion time]
}

# frames of the expected conversions, after the start park
set dones [readout::edges $table done rise]
if {$dones eq {}} {
    error "the sequencer never raised done"
}
set releases {}
foreach t [readout::edges $table run_r rise] {
    if {$t > [lindex $dones 0]} {
        lappend releases $t
    }
}
set cutoff [expr {[llength $ends] >= $expected_conversions ? [lindex $ends $expected_conversions-1] : Inf}]
set frames {}
foreach frame [readout::frames $releases $dones] {
    if {[lindex $frame 1] < $cutoff} {
        lappend frames $frame
    }
}
set sensor_edges [readout::edges $table ring_s rise]
set reference_edges [readout::edges $table ring_r rise]

set errors 0
set judged 0
foreach frame $frames {
    lassign $frame start end kind
    switch $kind {
        sar {
            incr errors [readout::edge_errors $sensor_edges [list [list $start $end 16]]]
            incr errors [readout::edge_errors $reference_edges [list [list $start $end 16]]]
            incr judged
        }
        delta_sigma {
            incr errors [readout::edge_errors $reference_edges [list [list $start $end 16]]]
            incr judged
        }
        default {
            incr errors 16
        }
    }
}

# a ring that stops or a sequencer that stalls shows as missing frames
set missing [expr {max(0, 9 * $expected_conversions - $judged)}]
incr errors [expr {32 * $missing}]

puts [format "conversions_seen = %d" [llength $readings]]
puts [format "frames_judged = %d" $judged]
puts [format "conversions_to_valid = %d" [readout::conversions_to_valid $readings]]
puts [format "edge_errors = %d" $errors]
puts [format "cpu_minutes = %.2f" [expr {[readout::analysis_seconds $log] / 60.0}]]

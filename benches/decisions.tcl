#!/usr/bin/env tclsh
# Controller decisions in kit cells against the edge counter's own done and ahead, one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]
source [file join $root scripts decks.tcl]

proc fail {message} {
    puts stderr "decisions: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

# The kit-cell logic stops on a NaN iterate now and then, mostly where a source edge follows
# a long step, so the cap is a few source edges long. The deck runs at reltol 1e-3; a run
# that still stops runs once more at reltol 1e-4, which went through at every condition.
set cap 100e-9
set tight 1e-4

if {[catch {
    lassign [decks::run_capped [file join $env(SIGNOFF_DIR) decisions] decisions \
        "Controller decisions at $env(SIGNOFF_CORNER)" [file join $root benches decisions.sp] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cap {} [list ".option reltol=$tight"]] \
        log cap retries

    set figures {}
    foreach name {wrong_decisions sar_done_after_ahead_ns ds_done_after_ahead_ns} {
        lappend figures $name [readout::logged $log $name]
    }
    set effort [readout::effort $log]
    set seconds [readout::cpu_seconds [file join $env(SIGNOFF_DIR) decisions decisions.cpu]]
    if {$retries > 0} {
        set stopped [readout::cpu_seconds \
            [file join $env(SIGNOFF_DIR) decisions decisions.stopped.cpu]]
    }
} message]} {
    fail $message
}
foreach {name value} $figures {
    puts "$name = $value"
}
foreach name {iterations accepted rejected} {
    puts "$name = [dict get $effort $name]"
}
puts "cpu_minutes = [format %.2f [expr {$seconds / 60.0}]]"
puts "step_cap_ns = [format %.2f [expr {$cap * 1e9}]]"
puts "retries = $retries"
if {$retries > 0} {
    puts "stopped_cpu_minutes = [format %.2f [expr {$stopped / 60.0}]]"
}

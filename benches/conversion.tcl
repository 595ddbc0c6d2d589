#!/usr/bin/env tclsh
# Whole conversion at Cs 3.5 pF, scored against the reference load as built

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]
source [file join $root scripts decks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "conversion: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

proc fail {message} {
    puts stderr "conversion: $message"
    exit 1
}

# Reference load as built, from its own short run
if {[catch {
    set log [decks::run [file join $folder probe] probe "Load probe at $env(SIGNOFF_CORNER)" \
        [file join $root benches load_probe.sp] $header $netlist]
    set fixed [expr {[readout::logged $log fixed_pf] * 1e-12}]
    set unit [expr {[readout::logged $log unit_ff] * 1e-15}]
} message]} {
    fail $message
}

# The conversion
if {[catch {
    set log [decks::run [file join $folder conversion] conversion \
        "Whole conversion at $env(SIGNOFF_CORNER)" \
        [file join $root benches conversion.sp] $header $netlist]
    set table [readout::load_table [file join $folder conversion conversion.dat]]
    set effort [decks::effort $log]
    set seconds [readout::analysis_seconds $log]
    set sensor [expr {[readout::logged $log sensor_pf] * 1e-12}]
} message]} {
    fail $message
}

set converted [readout::conversions $table]
if {$converted eq {}} {
    fail "no conversion finished within the run"
}
set first [lindex $converted 0]
dict with first {
    set reading [readout::capacitance $n_sar $n_ds $s_ds $fixed $unit]
}

# power from the start park to the end of the conversion
set dones [readout::edges $table done rise]
if {[llength $dones] < 2} {
    fail "the sequencer gave fewer than two dones"
}
set power [readout::average_power $table [lindex $dones 0] [dict get $first time]]

puts [format "fixed_pf = %.5f" [expr {$fixed * 1e12}]]
puts [format "unit_ff = %.3f" [expr {$unit * 1e15}]]
puts [format "n_sar = %d" [dict get $first n_sar]]
puts [format "n_ds = %d" [dict get $first n_ds]]
puts [format "s_ds = %d" [dict get $first s_ds]]
puts [format "reading_pf = %.5f" [expr {$reading * 1e12}]]
puts [format "error_pct = %.4f" [expr {abs([readout::error_pct $reading $sensor])}]]
puts [format "signed_error_pct = %.4f" [readout::error_pct $reading $sensor]]
puts [format "power_nw = %.3f" [expr {$power * 1e9}]]
puts [format "conversion_us = %.2f" [expr {([dict get $first time] - [lindex $dones 0]) * 1e6}]]
puts [format "iterations = %d" [dict get $effort iterations]]
puts [format "accepted_points = %d" [dict get $effort accepted]]
puts [format "rejected_points = %d" [dict get $effort rejected]]
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]

#!/usr/bin/env tclsh
# Reading, error and power of the first conversion in a conversion bench's run folder
source [file join [file dirname [file normalize [info script]]] readout.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set log [file join $folder run.log]
set table [readout::load_table [file join $folder conversion.dat]]

set converted [readout::conversions $table]
if {$converted eq {}} {
    error "no conversion finished within the run"
}
set first [lindex $converted 0]

# reference load as built, from the probe copies
set probe {}
foreach name {probe_empty_a probe_full_a probe_dummy_a probe_slope_v_per_s} {
    lappend probe [readout::logged $log $name]
}
lassign [readout::reference_load {*}$probe] fixed unit
dict with first {
    set reading [readout::capacitance $n_sar $n_ds $s_ds $fixed $unit]
}
set sensor [expr {[readout::logged $log sensor_pf] * 1e-12}]

# power from the start park to the end of the first conversion
set dones [readout::edges $table done rise]
if {[llength $dones] < 2} {
    error "the sequencer gave fewer than two dones"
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
puts [format "cpu_minutes = %.2f" [expr {[readout::analysis_seconds $log] / 60.0}]]

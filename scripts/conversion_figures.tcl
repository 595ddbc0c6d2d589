#!/usr/bin/env tclsh
# Reading, error, continuous reading and power of the first conversion in a
# conversion bench's run folder, the power with the logic's share from its kit-cell run

source [file join [file dirname [file normalize [info script]]] readout.tcl]

proc fail {message} {
    puts stderr "conversion_figures: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: conversion_figures.tcl FOLDER"
}
set folder [lindex $argv 0]

if {[catch {
    # reference load as built
    set probe_log [file join $folder probe probe.log]
    set fixed [expr {[readout::logged $probe_log fixed_pf] * 1e-12}]
    set unit [expr {[readout::logged $probe_log unit_ff] * 1e-15}]
    if {$fixed <= 0 || $unit <= 0} {
        error "$probe_log gives Cd $fixed F and Cu $unit F; both must be positive"
    }

    set log [file join $folder conversion conversion.log]
    set sensor [expr {[readout::logged $log sensor_pf] * 1e-12}]
    set effort [readout::effort $log]
    set seconds [readout::cpu_seconds [file join $folder conversion conversion.cpu]]
    set elapsed [readout::analysis_seconds $log]
    set table [readout::load_table [file join $folder conversion conversion.dat]]

    # first conversion after the start park
    set dones [readout::edges $table done rise]
    if {$dones eq {}} {
        error "the sequencer never raised done"
    }
    set first {}
    foreach conversion [readout::conversions $table] {
        if {[dict get $conversion time] > [lindex $dones 0]} {
            set first $conversion
            break
        }
    }
    if {$first eq {}} {
        error "no conversion finished within the run"
    }
    lassign [readout::conversion_window $table 0] from to

    dict with first {
        set reading [readout::capacitance $n_sar $n_ds $s_ds $fixed $unit]
        set continuous [readout::continuous_units $table $from $to $n_sar]
        set conversion_units [readout::conversion_units $n_sar $n_ds $s_ds]
        set difference [readout::difference_units $n_sar $n_ds $s_ds $continuous]
    }
    set signed_error [readout::error_pct $reading $sensor]
    set readout_power [readout::average_power $table $from $to]

    # the logic's share: its leakage over the conversion and one conversion's switching energy
    set logic_log [file join $folder logic logic_power.log]
    set logic_errors [readout::logged $logic_log logic_errors]
    if {$logic_errors != 0} {
        error "$logic_log shows [expr {round($logic_errors)}] mismatches against the logic's sequence, so its power is not a conversion's"
    }
    set leakage [expr {[readout::logged $logic_log logic_leakage_nw] * 1e-9}]
    set energy [expr {[readout::logged $logic_log logic_energy_pj] * 1e-12}]
    set logic_power [expr {$leakage + $energy / ($to - $from)}]
    set logic_seconds [readout::cpu_seconds [file join $folder logic logic_power.cpu]]
} message]} {
    fail $message
}

puts [format "fixed_pf = %.5f" [expr {$fixed * 1e12}]]
puts [format "unit_ff = %.3f" [expr {$unit * 1e15}]]
puts [format "n_sar = %d" [dict get $first n_sar]]
puts [format "n_ds = %d" [dict get $first n_ds]]
puts [format "s_ds = %d" [dict get $first s_ds]]
puts [format "reading_pf = %.5f" [expr {$reading * 1e12}]]
puts [format "error_pct = %.4f" [expr {abs($signed_error)}]]
puts [format "signed_error_pct = %.4f" $signed_error]
puts [format "continuous_units = %.4f" $continuous]
puts [format "conversion_units = %.4f" $conversion_units]
puts [format "difference_units = %.4f" $difference]
puts [format "readout_power_nw = %.3f" [expr {$readout_power * 1e9}]]
puts [format "logic_power_nw = %.3f" [expr {$logic_power * 1e9}]]
puts [format "power_nw = %.3f" [expr {($readout_power + $logic_power) * 1e9}]]
puts [format "conversion_us = %.2f" [expr {($to - $from) * 1e6}]]
puts [format "iterations = %d" [dict get $effort iterations]]
puts [format "accepted_points = %d" [dict get $effort accepted]]
puts [format "rejected_points = %d" [dict get $effort rejected]]
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]
puts [format "elapsed_minutes = %.2f" [expr {$elapsed / 60.0}]]
puts [format "logic_cpu_minutes = %.2f" [expr {$logic_seconds / 60.0}]]

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]
source [file join $root tests synthetic.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run folder of the conversion bench: the probe's log, the conversion's log and table, and
# the log of the logic's kit-cell run (4 nW of leakage, 3.7348 pJ a conversion)
proc conversion_folder {name changes {probe figures_probe.log} {logic figures_logic_power.log}} {
    global cases
    set folder [makeDirectory figures_$name]
    file mkdir [file join $folder probe] [file join $folder conversion] [file join $folder logic]
    file copy -force [file join $cases $probe] [file join $folder probe probe.log]
    file copy -force [file join $cases $logic] [file join $folder logic logic_power.log]
    file copy -force [file join $cases figures_logic_power.cpu] [file join $folder logic logic_power.cpu]
    file copy -force [file join $cases figures_conversion.cpu] [file join $folder conversion conversion.cpu]
    file copy -force [file join $cases figures_conversion.log] [file join $folder conversion conversion.log]
    write_text [file join $folder conversion conversion.dat] [conversion_table $changes]
    return $folder
}

# Run folder of the startup bench, at 0.4 V after a ramp of 100 us, with both ring nodes.
# The runs rise at 60 us, before the start park, as when the logic wakes on the ramp.
proc startup_folder {name changes} {
    global cases
    set folder [makeDirectory figures_$name]
    file mkdir [file join $folder startup]
    file copy -force [file join $cases figures_startup.log] [file join $folder startup startup.log]
    file copy -force [file join $cases figures_startup.cpu] [file join $folder startup startup.cpu]
    write_text [file join $folder startup startup.dat] \
        [conversion_table [dict merge {rings 1 rail 0.4 ramp 1000 held 600} $changes]]
    return $folder
}

# Ends a startup table 5 us after a done rise, counted from 0 at the start park
proc cut_after_done {folder index} {
    set path [file join $folder startup startup.dat]
    set last [expr {[lindex [readout::edges [readout::load_table $path] done rise] $index] + 5e-6}]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] <= $last} {
            lappend kept $line
        }
    }
    write_text $path [join $kept "\n"]
}

proc run_script {name folder} {
    global root tclsh
    exec $tclsh [file join $root scripts $name] $folder 2>@1
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc figures {output names} {
    set values {}
    foreach name $names {
        lappend values [figure $output $name]
    }
    return $values
}

# conversion: reading, error and power
# Cd 1.42 pF and Cu 200 fF as built; the supply draws three times as much
# outside the conversion, so a wrong power window shows.
test figures-conversion-known {fields, reading, error, power and cost of a known run} -setup {
    set folder [conversion_folder known {fields {10 2 1} idle_current -6e-7}]
} -body {
    figures [run_script conversion_figures.tcl $folder] {
        fixed_pf unit_ff n_sar n_ds s_ds reading_pf error_pct signed_error_pct
        readout_power_nw logic_power_nw power_nw conversion_us iterations accepted_points
        rejected_points cpu_minutes elapsed_minutes logic_cpu_minutes
    }
} -result {1.42000 200.000 10 2 1 3.54500 1.2857 1.2857 100.000 5.000 105.000 3734.80 738509 281904 20513 100.00 180.90 35.00}

test figures-conversion-low {a reading below the truth has a negative signed error} -setup {
    set folder [conversion_folder low {fields {9 0 0}}]
} -body {
    figures [run_script conversion_figures.tcl $folder] {reading_pf signed_error_pct error_pct}
} -result {3.19500 -8.7143 8.7143}

# conversion: continuous reading
test figures-conversion-continuous {three tenths above N from the periods, the fields 0.075 above that} -setup {
    set folder [conversion_folder continuous {fields {10 2 0}}]
} -body {
    figures [run_script conversion_figures.tcl $folder] {continuous_units conversion_units difference_units}
} -result {10.3000 10.3750 0.0750}

test figures-conversion-continuous-below {half a unit above N on a bent period, the fields below it} -setup {
    set folder [conversion_folder continuous_below {sensor 257 bend {11 4} delta_sigma {10 11 10 11} fields {10 1 1}}]
} -body {
    figures [run_script conversion_figures.tcl $folder] {continuous_units conversion_units difference_units}
} -result {10.5000 10.3750 -0.1250}

# conversion: broken runs
test figures-conversion-no-valid {a run that never publishes a reading fails} -setup {
    set folder [conversion_folder no_valid {frozen valid}]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*no conversion finished within the run*}

test figures-conversion-no-fixed {a probe log without fixed_pf fails} -setup {
    set folder [conversion_folder no_fixed {} figures_probe_no_fixed.log]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*probe.log prints no fixed_pf*}

test figures-conversion-logic-errors {a logic run that lost the sequence gives no power} -setup {
    set folder [conversion_folder logic_errors {} figures_probe.log figures_logic_power_errors.log]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*shows 2 mismatches against the logic's sequence*}

test figures-conversion-logic-no-leakage {a logic log without its leakage fails} -setup {
    set folder [conversion_folder logic_no_leakage {} figures_probe.log figures_logic_power_no_leakage.log]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*logic_power.log prints no logic_leakage_nw*}

test figures-conversion-no-logic {a folder without the logic's run fails} -setup {
    set folder [conversion_folder no_logic {}]
    file delete [file join $folder logic logic_power.log]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*no log at*logic_power.log*}

test figures-conversion-no-cpu {a run without its CPU time fails} -setup {
    set folder [conversion_folder no_cpu {}]
    file delete [file join $folder conversion conversion.cpu]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*no CPU time at*conversion.cpu*}

test figures-conversion-no-supply {a table without the supply current fails} -setup {
    set folder [conversion_folder no_supply {omit supply}]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*has no column 'supply'*}

test figures-conversion-no-table {a folder without the conversion table fails} -setup {
    set folder [conversion_folder no_table {}]
    file delete [file join $folder conversion conversion.dat]
} -body {
    run_script conversion_figures.tcl $folder
} -returnCodes error -match glob -result {*no waveform table at*conversion.dat*}

test figures-conversion-no-folder {no folder argument fails} -body {
    exec $tclsh [file join $root scripts conversion_figures.tcl] 2>@1
} -returnCodes error -match glob -result {*usage: conversion_figures.tcl FOLDER*}

# startup: validity of the first reading
test figures-startup-clean {every edge and a first reading within a quarter unit} -setup {
    set folder [startup_folder clean {}]
} -body {
    figures [run_script startup_figures.tcl $folder] {
        conversions_to_valid continuous_units conversion_units difference_units edge_errors
        frames_judged iterations accepted_points rejected_points cpu_minutes elapsed_minutes
    }
} -result {1 10.3000 10.3750 0.0750 0 9 864377 327450 23556 50.50 210.50}

test figures-startup-near-below {a first reading 0.125 unit below the continuous one is valid} -setup {
    set folder [startup_folder near_below {sensor 257 bend {11 4} delta_sigma {10 11 10 11} fields {10 1 1}}]
} -body {
    figures [run_script startup_figures.tcl $folder] {continuous_units difference_units conversions_to_valid}
} -result {10.5000 -0.1250 1}

test figures-startup-far-below {a first reading 0.425 unit below the continuous one is not valid} -setup {
    set folder [startup_folder far_below {fields {10 0 0}}]
} -body {
    figures [run_script startup_figures.tcl $folder] {difference_units conversions_to_valid}
} -result {-0.4250 2}

test figures-startup-far-above {a first reading 0.825 unit above the continuous one is not valid} -setup {
    set folder [startup_folder far_above {fields {10 4 1}}]
} -body {
    figures [run_script startup_figures.tcl $folder] {difference_units conversions_to_valid}
} -result {0.8250 2}

# startup: edges of the rings
test figures-startup-sensor-edge {a sensor edge missing in the first SAR frame counts once} -setup {
    set folder [startup_folder sensor_edge {ring_gaps {{s 1 16}}}]
} -body {
    figures [run_script startup_figures.tcl $folder] {edge_errors frames_judged}
} -result {1 9}

test figures-startup-reference-edge {a reference edge missing in the third delta-sigma frame counts once} -setup {
    set folder [startup_folder reference_edge {ring_gaps {{r 6 40}}}]
} -body {
    figure [run_script startup_figures.tcl $folder] edge_errors
} -result 1

test figures-startup-sensor-delta-sigma {the sensor's edges in delta-sigma frames are not judged} -setup {
    set folder [startup_folder sensor_delta_sigma {ring_gaps {{s 6 20}}}]
} -body {
    figure [run_script startup_figures.tcl $folder] edge_errors
} -result 0

test figures-startup-silent-ring {a reference ring node that never toggles misses 16 edges a frame} -setup {
    set folder [startup_folder silent {frozen ring_r}]
} -body {
    figure [run_script startup_figures.tcl $folder] edge_errors
} -result 144

# startup: runs cut short
test figures-startup-short {a run that ends after the second delta-sigma frame misses two frames} -setup {
    set folder [startup_folder short {}]
    cut_after_done $folder 7
} -body {
    set output [run_script startup_figures.tcl $folder]
    list {*}[figures $output {frames_judged edge_errors conversions_to_valid}] \
        [regexp -line {^continuous_units} $output]
} -result {7 64 2 0}

test figures-startup-stalled {a sequencer that never raises done misses all nine frames} -setup {
    set folder [startup_folder stalled {frozen {done valid}}]
} -body {
    figures [run_script startup_figures.tcl $folder] {frames_judged edge_errors conversions_to_valid}
} -result {0 288 2}

# startup: broken runs
test figures-startup-early-done {a done on the ramp before vdd_ok marks no frame} -setup {
    set folder [startup_folder early_done {early_done {300 320}}]
} -body {
    figures [run_script startup_figures.tcl $folder] {conversions_to_valid edge_errors frames_judged}
} -result {1 0 9}

test figures-startup-no-vdd-ok {a table without vdd_ok fails} -setup {
    set folder [startup_folder no_vdd_ok {omit vdd_ok}]
} -body {
    run_script startup_figures.tcl $folder
} -returnCodes error -match glob -result {*has no column 'vdd_ok'*}

test figures-startup-no-ring {a table without ring_r fails} -setup {
    set folder [startup_folder no_ring {omit ring_r}]
} -body {
    run_script startup_figures.tcl $folder
} -returnCodes error -match glob -result {*has no column 'ring_r'*}

test figures-startup-no-log {a folder without the startup log fails} -setup {
    set folder [startup_folder no_log {}]
    file delete [file join $folder startup startup.log]
} -body {
    run_script startup_figures.tcl $folder
} -returnCodes error -match glob -result {*no log at*startup.log*}

cleanupTests

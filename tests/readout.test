package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# reading formula
test units-half-step-up {s = 1 adds half a step} -body {
    readout::units 10 2 1
} -result 17.625

test units-half-step-down {s = 0 takes half a step off} -body {
    readout::units 10 2 0
} -result 17.375

test units-fields-in-both-orders {N and n are not exchanged} -body {
    list [readout::units 3 1 0] [readout::units 1 3 0]
} -result {10.125 8.625}

test units-clamp {N above 30 is refused} -body {
    readout::units 31 0 0
} -returnCodes error -match glob -result {N = 31 lies outside*}

test units-garbled {a field that is not a number is refused} -body {
    readout::units 10 x 1
} -returnCodes error -match glob -result {n = x*}

test error-sign {a high reading gives a positive error} -body {
    list [near [readout::error_pct 3.57 3.5] 2.0] [near [readout::error_pct 3.43 3.5] -2.0]
} -result {1 1}

test capacitance-as-built {the reading uses the measured Cd and Cu} -body {
    list [near [readout::capacitance 10 2 1 1.4e-12 0.2e-12] 3.525e-12] [near [readout::capacitance 10 2 1 1.26e-12 0.18e-12] 3.1725e-12]
} -result {1 1}

test reference-load {Cd and Cu come from the probe currents} -body {
    lassign [readout::reference_load -7.5e-8 -3.85e-7 -5e-9 5e4] fixed unit
    list [near $fixed 1.4e-12] [near $unit 0.2e-12]
} -result {1 1}

test reference-load-swapped {full and empty probes swapped are refused} -body {
    readout::reference_load -3.85e-7 -7.5e-8 -5e-9 5e4
} -returnCodes error -match glob -result {probe capacitances out of order*}

test reference-load-slope {a falling ramp is refused} -body {
    readout::reference_load -7.5e-8 -3.85e-7 -5e-9 -5e4
} -returnCodes error -match glob -result {the probe ramp must rise*}

# edges
test crossings-rise-and-fall {edges are told apart and interpolated} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [readout::crossings $times $values 0.5 rise] [readout::crossings $times $values 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test crossings-direction {an unknown direction is refused} -body {
    readout::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test edge-errors-exact {sixteen edges in a frame of sixteen is no error} -body {
    set edges {}
    for {set k 1} {$k <= 16} {incr k} {lappend edges [expr {$k * 1.0}]}
    readout::edge_errors $edges {{0 16.5 16}}
} -result 0

test edge-errors-missed-and-extra {a missed and an extra edge both count} -body {
    set edges {}
    for {set k 1} {$k <= 17} {incr k} {lappend edges [expr {$k * 1.0}]}
    list [readout::edge_errors $edges {{0 17.5 16}}] [readout::edge_errors [lrange $edges 0 14] {{0 17.5 16}}]
} -result {1 1}

test edge-errors-silent-ring {a ring that never toggles fails by its whole count} -body {
    readout::edge_errors {} {{0 1 16} {1 2 16}}
} -result 32

# frames
test frames-kinds {one done after a release is SAR, four are delta-sigma} -body {
    readout::frames {0 10 20} {5 15 16 17 18 25}
} -result {{0 5 sar} {10 15 delta_sigma} {15 16 delta_sigma} {16 17 delta_sigma} {17 18 delta_sigma} {20 25 sar}}

test frames-odd-count {two dones in one release are marked unknown} -body {
    readout::frames {0 10} {3 6 12}
} -result {{0 3 unknown} {3 6 unknown} {10 12 sar}}

# trim
test trim-exact {readings in proportion to the trim give no error} -body {
    readout::trimmed_error 17.5 3.5 {{10.0 2.0} {25.0 5.0}}
} -result 0.0

test trim-worst-both-orders {the larger error is picked whichever case holds it} -body {
    list [near [readout::trimmed_error 17.5 3.5 {{10.2 2.0} {25.1 5.0}}] 2.0] \
        [near [readout::trimmed_error 17.5 3.5 {{10.02 2.0} {25.5 5.0}}] 2.0]
} -result {1 1}

test trim-low-reading {a reading below the truth counts as much as one above} -body {
    near [readout::trimmed_error 17.5 3.5 {{9.8 2.0}}] 2.0
} -result 1

test trim-zero {a trim reading of zero fails} -body {
    readout::trimmed_error 0 3.5 {{10.0 2.0}}
} -returnCodes error -match glob -result {the trim reading must be positive*}

# start-up
test valid-first {a first reading within a quarter unit counts as 1} -body {
    readout::conversions_to_valid {17.625 17.375}
} -result 1

test valid-second {a first reading off by more waits for the second} -body {
    list [readout::conversions_to_valid {16.0 17.625 17.5}] [readout::conversions_to_valid {17.625 16.0 16.125}]
} -result {2 2}

test valid-none {no pair within a quarter unit gives one more than the conversions} -body {
    readout::conversions_to_valid {10.0 12.0}
} -result 3

# waveform tables
test table-conversion {fields are read after valid rises} -body {
    set table [readout::load_table [file join $cases one_conversion.dat]]
    set found [lindex [readout::conversions $table 1e-6] 0]
    list [dict get $found n_sar] [dict get $found n_ds] [dict get $found s_ds] [dict get $found units]
} -result {10 2 1 17.625}

test table-power {power is the mean of rail voltage times current} -body {
    set table [readout::load_table [file join $cases one_conversion.dat]]
    list [near [readout::average_power $table 0 3e-5] 1e-7] [near [readout::average_power $table 0 4e-5] 1.25e-7]
} -result {1 1}

test table-power-window {a window outside the waveform is refused} -body {
    set table [readout::load_table [file join $cases one_conversion.dat]]
    readout::average_power $table 0 1e-3
} -returnCodes error -match glob -result {*outside the waveform}

test table-missing {a missing table fails} -body {
    readout::load_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {no waveform table*}

test table-garbled {a value that is not a number fails} -body {
    readout::load_table [file join $cases garbled_table.dat]
} -returnCodes error -match glob -result {*'nan' is not a number}

test table-short-row {a row with a missing column fails} -body {
    readout::load_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*has 2 columns, not 3}

test table-missing-column {a column that the bench did not write fails} -body {
    set table [readout::load_table [file join $cases one_conversion.dat]]
    readout::edges $table done rise
} -returnCodes error -result {the waveform table has no column 'done'}

# logs
test logged-last {the last printed value of a name is taken} -body {
    readout::logged [file join $cases figures.log] unit_ff
} -result 201.5

test logged-absent {a name the log does not print fails} -body {
    readout::logged [file join $cases figures.log] fixed_ff
} -returnCodes error -match glob -result {*prints no fixed_ff}

test logged-garbled {a printed value that is no number fails} -body {
    readout::logged [file join $cases figures.log] sensor_pf
} -returnCodes error -match glob -result {*sensor_pf = failed, which is not a number}

test analysis-seconds {analysis times of every run add up} -body {
    readout::analysis_seconds [file join $cases figures.log]
} -result 150.5

test analysis-seconds-absent {a log without rusage fails} -body {
    readout::analysis_seconds [file join $cases garbled_table.dat]
} -returnCodes error -match glob -result {*has no analysis time}

test cpu-seconds {user and system seconds add up} -body {
    readout::cpu_seconds [file join $cases figures_startup.cpu]
} -result 3030.0

test cpu-seconds-short {a timing file with one number fails} -body {
    readout::cpu_seconds [file join $cases cpu_short.cpu]
} -returnCodes error -match glob -result {*holds '123.4', not user and system seconds}

test cpu-seconds-garbled {a timing file with a word fails} -body {
    readout::cpu_seconds [file join $cases cpu_garbled.cpu]
} -returnCodes error -match glob -result {*holds '12.5 x', not user and system seconds}

test cpu-seconds-absent {a missing timing file fails} -body {
    readout::cpu_seconds [file join $cases none.cpu]
} -returnCodes error -match glob -result {no CPU time at *none.cpu}

test check-log-clean {a log with figures only passes} -body {
    readout::check_log [file join $cases figures.log]
} -result {}

test check-log-aborted {an aborted run fails} -body {
    readout::check_log [file join $cases aborted.log]
} -returnCodes error -match glob -result {*the run failed*}

cleanupTests

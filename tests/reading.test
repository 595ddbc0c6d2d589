package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts reading.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# balance between two codes
test balance-known {the balance sits where the sensor period falls between the codes} -body {
    near [reading::balance {10 {20e-6 19.5e-6} 11 {20e-6 20.7e-6}}] [expr {10 + 0.025 / 0.06}]
} -result 1

test balance-own-sensor {each reference is taken against the sensor of its own run} -body {
    near [reading::balance {10 {20e-6 19.5e-6} 11 {20.2e-6 20.907e-6}}] [expr {10 + 0.025 / 0.06}]
} -result 1

test balance-side {a sensor nearer the upper code gives a balance nearer it} -body {
    list [near [reading::balance {3 {10e-6 9.9e-6} 4 {10e-6 10.3e-6}}] 3.25] [near [reading::balance {3 {10e-6 9.7e-6} 4 {10e-6 10.1e-6}}] 3.75]
} -result {1 1}

test balance-equal {a reference equal to the sensor is the lower code} -body {
    reading::balance {7 {10e-6 10e-6} 8 {10e-6 10.5e-6}}
} -result 7.0

test balance-picks-bracket {of three codes the pair that brackets the sensor is used, in either order} -body {
    set up [reading::balance {2 {12e-6 11.4e-6} 3 {12e-6 11.88e-6} 4 {12e-6 12.6e-6}}]
    set down [reading::balance {4 {12e-6 12.6e-6} 3 {12e-6 11.88e-6} 2 {12e-6 11.4e-6}}]
    list [near $up [expr {3 + 0.01 / 0.06}]] [near $down [expr {3 + 0.01 / 0.06}]]
} -result {1 1}

test balance-lower-pair {a balance in the lower pair is found with the upper pair given first} -body {
    near [reading::balance {4 {12e-6 12.6e-6} 5 {12e-6 13.2e-6} 3 {12e-6 12.0e-6} 2 {12e-6 11.4e-6}}] 3.0
} -result 1

test balance-no-bracket {codes all on one side of the balance are refused} -body {
    reading::balance {10 {20e-6 19.0e-6} 11 {20e-6 19.6e-6}}
} -returnCodes error -match glob -result {no pair of adjacent codes*}

test balance-gap {codes two apart are no pair} -body {
    reading::balance {10 {20e-6 19.5e-6} 12 {20e-6 20.7e-6}}
} -returnCodes error -match glob -result {no pair of adjacent codes*}

test balance-falling {a reference that speeds up with code is refused} -body {
    reading::balance {10 {20e-6 20.7e-6} 11 {20e-6 19.5e-6}}
} -returnCodes error -match glob -result {the reference period does not grow*}

test units-fixed {the reading adds the 7 units of Cd} -body {
    reading::units 10.5
} -result 17.5

# worst error after the trim
test worst-quantised {an exact die reads as far off as a conversion can put it} -body {
    near [reading::worst_error 17.5 3.5 {{10 2.0} {25 5.0}}] [expr {100 * (3.5 * 10.125 / 17.375 / 2.0 - 1)}]
} -result 1

test worst-unquantised {without quantisation an exact die reads exactly} -body {
    reading::worst_error 17.5 3.5 {{10 2.0} {25 5.0}} 0
} -result 0.0

test worst-either-order {the worst reading is found in either order} -body {
    set forward [reading::worst_error 17.5 3.5 {{10.5 2.0} {25.2 5.0}} 0]
    set backward [reading::worst_error 17.5 3.5 {{25.2 5.0} {10.5 2.0}} 0]
    list [near $forward 5.0] [near $backward 5.0]
} -result {1 1}

test worst-low-reading {a low reading counts by its size} -body {
    set forward [reading::worst_error 17.5 3.5 {{9.5 2.0} {25.2 5.0}} 0]
    set backward [reading::worst_error 17.5 3.5 {{25.2 5.0} {9.5 2.0}} 0]
    list [near $forward 5.0] [near $backward 5.0]
} -result {1 1}

test worst-trim-direction {a trim that reads high lowers every reading} -body {
    near [reading::worst_error 18.375 3.5 {{10 2.0}} 0] [expr {100 * (1 - 17.5 / 18.375)}]
} -result 1

test worst-step {a negative quantisation step is refused} -body {
    reading::worst_error 17.5 3.5 {{10 2.0}} -0.125
} -returnCodes error -match glob -result {the quantisation step*}

test worst-garbled {a reading without its true value is refused} -body {
    reading::worst_error 17.5 3.5 {10}
} -returnCodes error -match glob -result {a reading is*}

test worst-empty {no reading is refused} -body {
    reading::worst_error 17.5 3.5 {}
} -returnCodes error -match glob -result {no reading*}

test worst-trim-zero {a trim reading of zero is refused} -body {
    reading::worst_error 0 3.5 {{10 2.0}}
} -returnCodes error -match glob -result {the trim reading must be positive*}

# the bench's log
test figures-known {a log with a corrected case gives its units, readings and errors} -body {
    set figures [reading::figures [file join $cases reading_run.log]]
    list [near [dict get $figures trim_units] [expr {17 + 0.025 / 0.06}]] \
        [near [dict get $figures low_units] [expr {10 + 0.01 / 0.06}]] \
        [near [dict get $figures high_units] 25.25] \
        [dict get $figures low_code] [dict get $figures low_runs] \
        [near [dict get $figures low_pf] 2.0430622009569377] \
        [near [dict get $figures ring_error_pct] 2.1531100478468845] \
        [near [dict get $figures error_pct] 4.156626506024086]
} -result {1 1 1 3 3 1 1 1}

test figures-wide-search {a search over three pairs takes the pair that brackets the sensor} -body {
    set figures [reading::figures [file join $cases reading_wide_search.log]]
    list [near [dict get $figures high_units] [expr {7 + 22 + 0.005 / 0.015}]] \
        [dict get $figures high_code] [dict get $figures high_runs] \
        [near [dict get $figures low_units] [expr {10 + 0.01 / 0.06}]]
} -result {1 22 5 1}

test figures-no-bracket {a log whose codes never bracket the sensor gives no reading} -body {
    reading::figures [file join $cases reading_no_bracket.log]
} -returnCodes error -match glob -result {no pair of adjacent codes brackets the sensor period*}

test figures-search-failed {a search that ran out of codes is refused} -body {
    reading::figures [file join $cases reading_search_failed.log]
} -returnCodes error -match glob -result {*the bench gave up (reading_failed case 2 no pair*}

test cpu-minutes {analysis times of every run add up} -body {
    near [reading::cpu_minutes [file join $cases reading_run.log]] 2.0
} -result 1

test figures-garbled {a period that is not a number is refused} -body {
    reading::figures [file join $cases reading_garbled.log]
} -returnCodes error -match glob -result {*is not a positive number}

test figures-short-line {a period line without its reference is refused} -body {
    reading::figures [file join $cases reading_short_line.log]
} -returnCodes error -match glob -result {*does not hold case, code and two periods}

test figures-missing-case {a log without a reading case is refused} -body {
    reading::figures [file join $cases reading_missing_case.log]
} -returnCodes error -match glob -result {*has no periods of case low}

test figures-gave-up {a log where the bench gave up is refused} -body {
    reading::figures [file join $cases reading_failed.log]
} -returnCodes error -match glob -result {*the bench gave up*}

test figures-no-log {a missing log is refused} -body {
    reading::figures [file join $cases reading_absent.log]
} -returnCodes error -match glob -result {no log at*}

cleanupTests

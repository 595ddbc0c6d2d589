package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]
source [file join $root tests synthetic.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

proc conversion {name changes} {
    readout::load_table [makeFile [conversion_table $changes] continuous_$name.dat]
}

proc ticks {seconds} {
    global tick
    return [expr {round($seconds / $tick)}]
}

proc distinct_periods {cycles} {
    set found {}
    foreach cycle $cycles {
        lappend found [list [ticks [lindex $cycle 2]] {*}[lrange $cycle 3 end]]
    }
    return [lsort -unique $found]
}

set table [conversion main {}]
lassign [readout::conversion_window $table] from to

# cycles kept
test continuous-cycles-by-hand {a park, its release and the first whole cycle after it are left out} -body {
    # rises at 1.5, 5.5, 9.5, 13.5 (park), 21.5, 26.5 and 31.5; release at 19.5
    set times {}
    set clock {}
    set run {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend times $k
        lappend clock [expr {$k in {2 3 6 7 10 11 14 15 16 17 18 19 20 22 23 24 27 28 32} ? 1.0 : 0.0}]
        lappend run [expr {$k >= 15 && $k <= 19 ? 0.0 : 1.0}]
    }
    set small [dict create time $times vdd [lrepeat 33 1.0] clk $clock run $run]
    readout::ring_cycles $small clk run
} -result {{1.5 5.5 4.0} {5.5 9.5 4.0} {9.5 13.5 4.0} {26.5 31.5 5.0}}

test continuous-sensor-cycles {the sensor keeps only its free-run and whole running periods} -body {
    distinct_periods [readout::ring_cycles $table clk_s run_s]
} -result {241 253}

test continuous-reference-cycles {no kept reference cycle holds a park, a first cycle or a code change} -body {
    distinct_periods [readout::reference_cycles $table]
} -result {{230 8} {250 10} {260 11} {270 12} {310 16} {460 31}}

test continuous-sensor-period {the sensor period comes from clk_s, not clk_r} -body {
    ticks [lindex [readout::sensor_period $table $from $to] 0]
} -result 253

test continuous-reference-periods {each code keeps 14 cycles a SAR frame and all but the first and the changes in delta-sigma} -body {
    set found {}
    dict for {code entry} [readout::reference_periods $table $from $to] {
        lappend found $code [ticks [lindex $entry 0]] [lindex $entry 1]
    }
    set found
} -result {8 230 14 10 250 44 11 260 43 12 270 14 16 310 14}

# continuous reading
test continuous-interpolated {both N and N+1 used: three tenths of a unit above N} -body {
    set reading [readout::continuous_reading $table $from $to 10]
    list [near [dict get $reading units] 10.3] [dict get $reading method] [dict get $reading anchor]
} -result {1 interpolated 10}

test continuous-interpolated-other-order {N+1 first in delta-sigma and seven tenths above N} -body {
    set other [conversion other {sensor 257 delta_sigma {10 11 10 11}}]
    lassign [readout::conversion_window $other] start stop
    near [readout::continuous_units $other $start $stop 10] 10.7
} -result 1

test continuous-fitted-upper {only N+1 used: the weighted slope anchored at N+1} -body {
    set upper [conversion upper {sensor 159 bend {16 6 8 -3} sar {16 8 4 2 1} delta_sigma {1 1 1 1} fields {0 4 0}}]
    lassign [readout::conversion_window $upper] start stop
    set reading [readout::continuous_reading $upper $start $stop 0]
    list [near [dict get $reading units] 0.9027808614564831] [dict get $reading method] [dict get $reading anchor]
} -result {1 fitted 1}

test continuous-fitted-lower {only N used: the weighted slope anchored at N} -body {
    set lower [conversion lower {sensor 159 bend {16 6 8 -3} sar {16 8 4 2} delta_sigma {0 0 0 0} fields {0 0 1}}]
    lassign [readout::conversion_window $lower] start stop
    set reading [readout::continuous_reading $lower $start $stop 0]
    list [near [dict get $reading units] 0.8769420328853267] [dict get $reading method] [dict get $reading anchor]
} -result {1 fitted 0}

test continuous-slope-weights {heavier codes pull the slope, in both orders} -body {
    list [near [readout::reference_slope {0 {1.0 1} 1 {2.0 1} 2 {2.0 2}}] [expr {5.0 / 11}]] \
        [near [readout::reference_slope {0 {1.0 2} 1 {2.0 1} 2 {2.0 1}}] [expr {6.0 / 11}]]
} -result {1 1}

test continuous-slope-one-code {one code gives no slope} -body {
    readout::reference_slope {10 {2.5e-5 40}}
} -returnCodes error -match glob -result {a slope needs periods at two codes*}

test continuous-falling-interpolated {a reference period that falls from N to N+1 fails} -body {
    set falling [conversion falling {offset 400 slope -10}]
    lassign [readout::conversion_window $falling] start stop
    readout::continuous_units $falling $start $stop 10
} -returnCodes error -match glob -result {the reference period does not rise with the code*}

test continuous-falling-fitted {a falling fitted slope fails} -body {
    set falling [conversion falling_fit {offset 400 slope -10 sar {16 8 4 2 1} delta_sigma {1 1 1 1}}]
    lassign [readout::conversion_window $falling] start stop
    readout::continuous_units $falling $start $stop 0
} -returnCodes error -match glob -result {the reference period does not rise with the code*}

test continuous-wrong-n {a code far from the cycles found fails} -body {
    readout::continuous_units $table $from $to 20
} -returnCodes error -match glob -result {neither code 20 nor 21 has 4 kept reference cycles*}

test continuous-n-range {N above 30 is refused} -body {
    readout::continuous_units $table $from $to 31
} -returnCodes error -match glob -result {N = 31 lies outside*}

# window
test continuous-window {from the start park's done to valid} -body {
    list [near $from [expr {2312.5 * $tick}]] [near $to [lindex [readout::edges $table valid rise] 0]]
} -result {1 1}

test continuous-window-second {a second conversion needs a second valid} -body {
    readout::conversion_window $table 1
} -returnCodes error -match glob -result {valid rises 1 times after the first done*}

test continuous-window-empty {an empty window is refused} -body {
    readout::sensor_period $table $to $from
} -returnCodes error -match glob -result {the window is empty*}

# too few cycles
test continuous-few-sensor-cycles {a window of a few sensor cycles fails} -body {
    readout::continuous_units $table $from [expr {$from + 1500 * $tick}] 10
} -returnCodes error -match glob -result {only 4 kept sensor cycles*fewer than 8}

test continuous-few-reference-cycles {three kept reference cycles at one code fail} -body {
    set fast [conversion fast {sensor 100}]
    lassign [readout::conversion_window $fast] start
    set release [lindex [readout::edges $fast run_r rise] 0]
    set rises {}
    foreach t [readout::edges $fast clk_r rise] {
        if {$t > $release} {
            lappend rises $t
        }
    }
    set stop [expr {([lindex $rises 4] + [lindex $rises 5]) / 2.0}]
    readout::continuous_units $fast $start $stop 10
} -returnCodes error -match glob -result {no reference code has 4 kept cycles*}

test continuous-short-table {a table of a few cycles fails} -body {
    set short [readout::load_table [file join $cases continuous_short.dat]]
    readout::continuous_units $short 0 1e-3 10
} -returnCodes error -match glob -result {only 2 kept sensor cycles*}

# broken inputs
test continuous-missing-code-bit {a table without code2 fails} -body {
    set missing [conversion missing {omit code2}]
    readout::continuous_units $missing $from $to 10
} -returnCodes error -result {the waveform table has no column 'code2'}

test continuous-missing-run {a table without run_s fails} -body {
    set missing [conversion missing_run {omit run_s}]
    readout::continuous_units $missing $from $to 10
} -returnCodes error -result {the waveform table has no column 'run_s'}

test continuous-garbled-file {a garbled number in the table fails} -body {
    readout::load_table [file join $cases continuous_garbled.dat]
} -returnCodes error -match glob -result {*line 4: '0.5.0' is not a number}

test continuous-garbled-column {a value that is not a number fails} -body {
    set clock [dict get $table clk_r]
    lset clock 100 0,5
    readout::continuous_units [dict replace $table clk_r $clock] $from $to 10
} -returnCodes error -match glob -result {*non-numeric*}

test continuous-garbled-window {a window bound that is not a number fails} -body {
    readout::continuous_units $table $from 2e-3x 10
} -returnCodes error -match glob -result {window bound '2e-3x' is not a number}

# conversion reading and difference
test conversion-units-above-cd {the reading leaves out Cd and keeps N and n apart} -body {
    list [readout::conversion_units 10 2 1] [readout::conversion_units 3 1 0] [readout::conversion_units 1 3 0]
} -result {10.625 3.125 1.625}

test continuous-difference {the fields at valid less the continuous reading} -body {
    set fields [lindex [readout::conversions $table] 0]
    set continuous [readout::continuous_units $table $from $to [dict get $fields n_sar]]
    dict with fields {
        near [readout::difference_units $n_sar $n_ds $s_ds $continuous] 0.075 1e-6
    }
} -result 1

test continuous-difference-sign {a conversion below the continuous reading is negative} -body {
    list [readout::difference_units 10 2 0 10.5] [readout::difference_units 10 2 0 10.25]
} -result {-0.125 0.125}

test continuous-difference-garbled {a continuous reading that is not a number fails} -body {
    readout::difference_units 10 2 0 nan
} -returnCodes error -match glob -result {continuous reading 'nan' is not a number}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts window.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc device_lines {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*x\S*\s.*sg13_lv_[np]mos} $line]} {
            lappend result $line
        }
    }
    return $result
}

# netlist with mismatch kept in the Schmitt stage alone
test nominal-outside {every MOS instance outside the Schmitt stage gets mm_ok=0 once} -body {
    set text [window::nominal [read_case window_cells.spice] schmitt]
    set marked {}
    foreach line [device_lines $text] {
        lappend marked [lindex $line 0] [regexp -all {mm_ok=0} $line]
    }
    set marked
} -result {XMPI 1 XMNI 1 XMPH 0 XMNH 0 XN0 1 XP0 1 XMTOP 1}

test nominal-keeps-schmitt {the Schmitt stage's lines are left exactly as they were} -body {
    set text [window::nominal [read_case window_cells.spice] schmitt]
    list [expr {[string first "XMPH high in vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1\n" $text] >= 0}] \
        [expr {[string first "XMNH high in vss vss sg13_lv_nmos w=0.3u l=30u ng=1 m=1\n" $text] >= 0}]
} -result {1 1}

test nominal-continuation {a model named on a continuation line is found} -body {
    set text [window::nominal [read_case window_cells.spice] schmitt]
    regexp -line {^XMNI out in vss vss\s+sg13_lv_nmos w=2u l=1u ng=1 m=1 mm_ok=0$} $text
} -result 1

test nominal-existing {an instance's own mm_ok=1 becomes mm_ok=0} -body {
    set text [window::nominal [read_case window_cells.spice] schmitt]
    regexp -line {^XP0 .*$} $text line
    list [regexp -all {mm_ok=} $line] [regexp {mm_ok=0} $line]
} -result {1 1}

test nominal-other-keep {keeping load_stage instead marks the Schmitt stage} -body {
    set text [window::nominal [read_case window_cells.spice] load_stage]
    set marked {}
    foreach line [device_lines $text] {
        lappend marked [regexp -all {mm_ok=0} $line]
    }
    set marked
} -result {0 0 1 1 1 1 1}

test nominal-capacitors {capacitors are left alone} -body {
    set text [window::nominal [read_case window_cells.spice] schmitt]
    list [regexp -line {^XCW1 out vss cparasitic C=10f$} $text] [regexp -line {^XCL1 out vss cap_cmim w=3.65u l=3.65u m=1$} $text]
} -result {1 1}

test nominal-missing-cell {a kept cell that the netlist lacks is refused} -body {
    window::nominal [read_case window_cells.spice] {schmitt load_probe}
} -returnCodes error -match glob -result {*no subcircuit load_probe}

test nominal-nothing-to-mark {a netlist with no MOS instance outside the kept cell is refused} -body {
    window::nominal [read_case window_only_schmitt.spice] schmitt
} -returnCodes error -match glob -result {*no kit MOS instance outside schmitt}

test nominal-missing-file {a netlist that is not there is refused} -body {
    window::write_nominal [file join $cases window_absent.spice] [file join [temporaryDirectory] out.spice] schmitt
} -returnCodes error -match glob -result {no netlist at*}

# figures of one run
test figures-known {the figures come back by name, and other lines are passed over} -body {
    set figures [window::figures [file join $cases window_run.log]]
    list [dict size $figures] [dict get $figures share_pct_v50] [dict get $figures sensor_lower_mv_v40] \
        [dict get $figures reference_period_us_v60] [dict exists $figures s_upper] [lindex [dict keys $figures] end]
} -result {22 1.35274 93.1 14.7 0 share_change_pct}

test figures-supplies-apart {each supply keeps its own share} -body {
    set figures [window::figures [file join $cases window_run.log]]
    list [dict get $figures share_pct_v40] [dict get $figures share_pct_v60]
} -result {1.40019 1.34645}

test figures-gave-up {a bench that gave up is an error} -body {
    window::figures [file join $cases window_failed.log]
} -returnCodes error -match glob -result {*the bench gave up (window_failed at 0.5 V*}

test figures-garbled {a figure that is not a number is refused} -body {
    window::figures [file join $cases window_garbled.log]
} -returnCodes error -match glob -result {*share_pct_v50 = nan is not a number}

test figures-missing {a missing figure is refused} -body {
    window::figures [file join $cases window_missing.log]
} -returnCodes error -match glob -result {*prints no share_pct_v60}

test figures-no-log {a log that is not there is refused} -body {
    window::figures [file join $cases window_absent.log]
} -returnCodes error -match glob -result {no log at*}

# statistics over samples
test statistics-known {mean, sample sigma and three sigma of a known set} -body {
    set stats [window::statistics {1 2 3 4}]
    list [near [dict get $stats mean] 2.5] [near [dict get $stats sigma] [expr {sqrt(5.0 / 3)}]] \
        [near [dict get $stats three_sigma] [expr {3 * sqrt(5.0 / 3)}]] [dict get $stats count]
} -result {1 1 1 4}

test statistics-spread {a set twice as wide has twice the sigma about the same mean} -body {
    set narrow [window::statistics {-0.5 0.5 0.0}]
    set wide [window::statistics {-1.0 1.0 0.0}]
    list [near [dict get $wide sigma] [expr {2 * [dict get $narrow sigma]}]] [dict get $wide mean]
} -result {1 0.0}

test statistics-extremes {least and greatest with their positions, in either order} -body {
    set forward [window::statistics {0.3 -0.5 0.1}]
    set backward [window::statistics {0.1 -0.5 0.3}]
    list [dict get $forward least] [dict get $forward least_at] [dict get $forward greatest] [dict get $forward greatest_at] \
        [dict get $backward least] [dict get $backward least_at] [dict get $backward greatest] [dict get $backward greatest_at]
} -result {-0.5 1 0.3 0 -0.5 1 0.3 2}

test statistics-sign {a negative value of larger magnitude is the least, not the greatest} -body {
    set stats [window::statistics {-2.0 1.0}]
    list [dict get $stats least] [dict get $stats greatest]
} -result {-2.0 1.0}

test statistics-one-value {one value has no sigma} -body {
    window::statistics {1.0}
} -returnCodes error -match glob -result {a sigma needs at least two values*}

test statistics-garbled {a value that is not a number is refused} -body {
    window::statistics {1.0 abc 2.0}
} -returnCodes error -match glob -result {'abc' is not a number}

# runs of a whole sweep
test runs-corners {runs are grouped by corner and sample, and a run without figures is listed} -body {
    set runs [window::runs [file join $cases window_runs]]
    set corners [dict get $runs corners]
    list [lsort [dict keys $corners]] [lsort -integer [dict keys [dict get $corners tt]]] \
        [dict get $corners tt 10 share_pct_v40] [lindex [dict get $runs failed] 0]
} -result {{slow tt} {1 2 10} 2 tt_sample_3}

test summary-table {the summary names the samples of the extremes and the failed run} -body {
    set text [window::summary [file join $cases window_runs]]
    regexp -line {^share_pct_v40 .*$} [string range $text [string first "tt: " $text] end] line
    list [regexp {tt: 3 runs} $text] [regexp {slow: 2 runs} $text] [lrange $line 1 end] \
        [regexp -line {^failed: tt_sample_3: .*prints no sensor_upper_mv_v40} $text]
} -result {1 1 {0.8333 1.2583 3.7749 -0.5000 2 2.0000 10} 1}

test runs-empty {a folder with no run that printed its figures is refused} -body {
    set folder [file join [temporaryDirectory] window_empty]
    file mkdir [file join $folder tt_sample_1]
    window::runs $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] window_empty]
} -returnCodes error -match glob -result {no run under * printed its figures}

test runs-no-folder {a folder that is not there is refused} -body {
    window::runs [file join $cases window_absent]
} -returnCodes error -match glob -result {no folder*}

cleanupTests

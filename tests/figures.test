package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tclsh [info nameofexecutable]

# A run folder with a waveform table made from piecewise-constant signals.
# signals: name -> list of {time level}; the table is sampled every step.
proc write_run {folder file signals names stop step log} {
    file mkdir $folder
    set channel [open [file join $folder $file] w]
    puts $channel [join [concat time $names]]
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set row [list $t]
        foreach name $names {
            set level 0.0
            foreach change [dict get $signals $name] {
                lassign $change at value
                if {$at <= $t} {
                    set level $value
                }
            }
            lappend row $level
        }
        puts $channel [join $row]
    }
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc bits {value width at} {
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [list [list 0 0.0] [list $at [expr {(($value >> $bit) & 1) * 0.5}]]]
    }
    return $levels
}

set probe_log "probe_empty_a = -7.5e-08\nprobe_full_a = -3.85e-07\nprobe_dummy_a = -5e-09\nprobe_slope_v_per_s = 5e+04\nsensor_pf = 3.5\nTotal analysis time (seconds) = 120"

proc conversion_signals {n_sar n_ds s_ds current} {
    set signals [dict create vdd {{0 0.5}} supply [list [list 0 $current]] \
        done {{0 0} {10 0.5} {12 0} {30 0.5} {32 0}} valid {{0 0} {100 0.5}}]
    # The fields settle one sample before valid rises, as the bridges give them together.
    foreach name {n_sar4 n_sar3 n_sar2 n_sar1 n_sar0} level [bits $n_sar 5 99] {
        dict set signals $name $level
    }
    foreach name {n_ds2 n_ds1 n_ds0} level [bits $n_ds 3 99] {
        dict set signals $name $level
    }
    dict set signals s_ds [lindex [bits $s_ds 1 99] 0]
    return $signals
}
set conversion_names {vdd supply done valid n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds}

test conversion-reading {the reading, its error and the power come from a known run} -setup {
    set folder [makeDirectory conversion_known]
    write_run $folder conversion.dat [conversion_signals 10 2 1 2e-7] $conversion_names 120 0.5 $probe_log
} -body {
    set output [exec $tclsh [file join $root scripts conversion_figures.tcl] $folder]
    list [figure $output n_sar] [figure $output reading_pf] [figure $output error_pct] \
        [figure $output power_nw] [figure $output cpu_minutes]
} -result {10 3.52500 0.7143 100.000 2.00}

test conversion-sign {a reading below the truth has a negative signed error} -setup {
    set folder [makeDirectory conversion_low]
    write_run $folder conversion.dat [conversion_signals 9 0 0 2e-7] $conversion_names 120 0.5 $probe_log
} -body {
    set output [exec $tclsh [file join $root scripts conversion_figures.tcl] $folder]
    list [figure $output reading_pf] [figure $output signed_error_pct] [figure $output error_pct]
} -result {3.17500 -9.2857 9.2857}

test conversion-no-valid {a run that never publishes a reading fails} -setup {
    set folder [makeDirectory conversion_none]
    set signals [conversion_signals 10 2 1 2e-7]
    dict set signals valid {{0 0}}
    write_run $folder conversion.dat $signals $conversion_names 120 0.5 $probe_log
} -body {
    exec $tclsh [file join $root scripts conversion_figures.tcl] $folder
} -returnCodes error -match glob -result {*no conversion finished within the run*}

test conversion-missing-probe {a log without the probe currents fails} -setup {
    set folder [makeDirectory conversion_noprobe]
    write_run $folder conversion.dat [conversion_signals 10 2 1 2e-7] $conversion_names 120 0.5 "sensor_pf = 3.5"
} -body {
    exec $tclsh [file join $root scripts conversion_figures.tcl] $folder
} -returnCodes error -match glob -result {*prints no probe_empty_a*}

# Start-up: a start park, then SAR frames of 16 edges per ring and delta-sigma frames of
# 16 reference edges; ring_s may lose an edge in the first SAR frame.
proc startup_signals {conversions missing readings} {
    set t 1.0
    set done {{0 0}}
    set run_r {{0 0.5}}
    set valid {{0 0}}
    set ring_s {{0 0}}
    set ring_r {{0 0}}
    lappend done [list $t 0.5] [list [expr {$t + 0.2}] 0]
    lappend run_r [list $t 0] [list [expr {$t + 0.5}] 0.5]
    set t [expr {$t + 0.5}]
    set fields {}
    for {set c 0} {$c < $conversions} {incr c} {
        for {set frame 0} {$frame < 5} {incr frame} {
            for {set edge 1} {$edge <= 16} {incr edge} {
                set at [expr {$t + $edge}]
                if {!($c == 0 && $frame == 0 && $edge == 16 && $missing)} {
                    lappend ring_s [list [expr {$at - 0.25}] 0.5] [list $at 0]
                }
                lappend ring_r [list [expr {$at - 0.2}] 0.5] [list [expr {$at + 0.05}] 0]
            }
            set end [expr {$t + 16.5}]
            lappend done [list $end 0.5] [list [expr {$end + 0.2}] 0]
            lappend run_r [list $end 0] [list [expr {$end + 0.5}] 0.5]
            set t [expr {$end + 0.5}]
        }
        for {set frame 0} {$frame < 4} {incr frame} {
            for {set edge 1} {$edge <= 16} {incr edge} {
                set at [expr {$t + $edge}]
                lappend ring_r [list [expr {$at - 0.2}] 0.5] [list [expr {$at + 0.05}] 0]
            }
            set end [expr {$t + 16.5}]
            lappend done [list $end 0.5] [list [expr {$end + 0.2}] 0]
            set t $end
        }
        lappend run_r [list $t 0] [list [expr {$t + 0.5}] 0.5]
        lappend valid [list [expr {$t + 0.1}] 0.5]
        lappend fields [list [expr {$t - 0.5}] [lindex $readings $c]]
        set t [expr {$t + 0.5}]
        lappend valid [list [expr {$t + 16}] 0]
    }
    set signals [dict create vdd {{0 0.4}} done $done valid $valid run_r $run_r ring_s $ring_s ring_r $ring_r]
    foreach name {n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds} {
        dict set signals $name {{0 0}}
    }
    foreach field $fields {
        lassign $field at reading
        lassign $reading n_sar n_ds s_ds
        foreach name {n_sar4 n_sar3 n_sar2 n_sar1 n_sar0} bit {4 3 2 1 0} {
            dict lappend signals $name [list $at [expr {(($n_sar >> $bit) & 1) * 0.4}]]
        }
        foreach name {n_ds2 n_ds1 n_ds0} bit {2 1 0} {
            dict lappend signals $name [list $at [expr {(($n_ds >> $bit) & 1) * 0.4}]]
        }
        dict lappend signals s_ds [list $at [expr {$s_ds * 0.4}]]
    }
    return [list $signals $t]
}
set startup_names {vdd done valid run_r ring_s ring_r n_sar4 n_sar3 n_sar2 n_sar1 n_sar0 n_ds2 n_ds1 n_ds0 s_ds}

test startup-clean {two equal conversions with every edge give 1 and no edge error} -setup {
    set folder [makeDirectory startup_clean]
    lassign [startup_signals 2 0 {{10 2 1} {10 2 0}}] signals stop
    write_run $folder startup.dat $signals $startup_names [expr {$stop + 2}] 0.05 \
        "conversions_expected = 2\nTotal analysis time (seconds) = 60"
} -body {
    set output [exec $tclsh [file join $root scripts startup_figures.tcl] $folder]
    list [figure $output conversions_seen] [figure $output frames_judged] \
        [figure $output conversions_to_valid] [figure $output edge_errors]
} -result {2 18 1 0}

test startup-missed-edge {a sensor edge missing in the first frame counts once} -setup {
    set folder [makeDirectory startup_missed]
    lassign [startup_signals 2 1 {{10 2 1} {10 2 1}}] signals stop
    write_run $folder startup.dat $signals $startup_names [expr {$stop + 2}] 0.05 \
        "conversions_expected = 2\nTotal analysis time (seconds) = 60"
} -body {
    figure [exec $tclsh [file join $root scripts startup_figures.tcl] $folder] edge_errors
} -result 1

test startup-first-invalid {a first reading a unit away from the second is not valid} -setup {
    set folder [makeDirectory startup_first_off]
    lassign [startup_signals 2 0 {{9 2 1} {10 2 1}}] signals stop
    write_run $folder startup.dat $signals $startup_names [expr {$stop + 2}] 0.05 \
        "conversions_expected = 2\nTotal analysis time (seconds) = 60"
} -body {
    figure [exec $tclsh [file join $root scripts startup_figures.tcl] $folder] conversions_to_valid
} -result 3

test startup-short-run {a run that ends after one conversion of two shows the missing frames} -setup {
    set folder [makeDirectory startup_short]
    lassign [startup_signals 1 0 {{10 2 1}}] signals stop
    write_run $folder startup.dat $signals $startup_names [expr {$stop + 2}] 0.05 \
        "conversions_expected = 2\nTotal analysis time (seconds) = 60"
} -body {
    figure [exec $tclsh [file join $root scripts startup_figures.tcl] $folder] edge_errors
} -result 288

cleanupTests

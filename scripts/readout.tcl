# Figures of the readout from the waveforms that the whole-circuit benches write

namespace eval readout {
    # Cd of the reference ring, in array units
    variable fixed_units 7
}

# Table written by ngspice's wrdata with wr_singlescale and wr_vecnames
proc readout::load_table {path} {
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no samples"
    }

    set names {}
    foreach word [lindex $lines 0] {
        lappend names [string tolower [regsub {^[vi]\((.*)\)$} $word {\1}]]
    }
    foreach name $names {
        dict set table $name {}
    }
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "$path line $row has [llength $line] columns, not $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc readout::column {table name} {
    if {![dict exists $table $name]} {
        error "the waveform table has no column '$name'"
    }
    return [dict get $table $name]
}

# Times where values cross a threshold, linearly interpolated
proc readout::crossings {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set found {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$last_value < $threshold && $value >= $threshold}]
        set down [expr {$last_value > $threshold && $value <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($threshold - $last_value) / double($value - $last_value)}]
            lappend found [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Logic edges of a node against half of the rail at that sample
proc readout::edges {table name direction} {
    set times [column $table time]
    set rail [column $table vdd]
    set halves {}
    foreach node [column $table $name] supply $rail {
        lappend halves [expr {$node - $supply / 2.0}]
    }
    return [crossings $times $halves 0.0 $direction]
}

# Value of a node at time t, from the last sample at or before t
proc readout::sample {table name t} {
    set times [column $table time]
    set values [column $table $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return [lindex $values $low]
}

# Unsigned integer of bit nodes at time t, most significant first
proc readout::word {table names t} {
    set rail [sample $table vdd $t]
    set result 0
    foreach name $names {
        set bit [expr {[sample $table $name $t] > $rail / 2.0}]
        set result [expr {2 * $result + $bit}]
    }
    return $result
}

# Reading in array units: Cd/Cu + N + (n + s - 1/2)/4
proc readout::units {n_sar n_ds s_ds} {
    variable fixed_units
    if {![string is integer -strict $n_sar] || $n_sar < 0 || $n_sar > 30} {
        error "N = $n_sar lies outside 0..30"
    }
    if {![string is integer -strict $n_ds] || $n_ds < 0 || $n_ds > 4} {
        error "n = $n_ds lies outside 0..4"
    }
    if {$s_ds ni {0 1}} {
        error "s = $s_ds is not a bit"
    }
    return [expr {$fixed_units + $n_sar + ($n_ds + $s_ds - 0.5) / 4.0}]
}

# Fields of each conversion, read a settling time after valid rises
proc readout::conversions {table {settle 1e-6}} {
    set found {}
    foreach t [edges $table valid rise] {
        set at [expr {$t + $settle}]
        if {$at > [lindex [column $table time] end]} {
            break
        }
        set n_sar [word $table {n_sar4 n_sar3 n_sar2 n_sar1 n_sar0} $at]
        set n_ds [word $table {n_ds2 n_ds1 n_ds0} $at]
        set s_ds [word $table {s_ds} $at]
        lappend found [dict create time $t n_sar $n_sar n_ds $n_ds s_ds $s_ds units [units $n_sar $n_ds $s_ds]]
    }
    return $found
}

proc readout::error_pct {measured true} {
    if {$true <= 0} {
        error "the true value must be positive, not $true"
    }
    return [expr {100.0 * ($measured - $true) / $true}]
}

# Mean of rail voltage times supply current between two times (trapezoids)
proc readout::average_power {table from to} {
    set times [column $table time]
    set rail [column $table vdd]
    set current [column $table supply]
    if {$to <= $from} {
        error "the power window is empty ($from to $to)"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the power window $from to $to lies outside the waveform"
    }
    set energy 0.0
    set last_time {}
    foreach time $times volts $rail amps $current {
        set power [expr {abs($volts * $amps)}]
        if {$last_time ne {} && $time > $from && $last_time < $to} {
            set start [expr {max($last_time, $from)}]
            set end [expr {min($time, $to)}]
            set energy [expr {$energy + 0.5 * ($power + $last_power) * ($end - $start)}]
        }
        set last_time $time
        set last_power $power
    }
    return [expr {$energy / ($to - $from)}]
}

# First conversion whose reading lies within a quarter unit of the next one.
# Returns one more than the conversions given when none does.
proc readout::conversions_to_valid {readings} {
    set count [llength $readings]
    for {set index 0} {$index + 1 < $count} {incr index} {
        if {abs([lindex $readings $index] - [lindex $readings $index+1]) <= 0.25} {
            return [expr {$index + 1}]
        }
    }
    return [expr {$count + 1}]
}

# Edges of one ring in each frame against the count it should have made.
# frames is a list of {start end expected}; an expected count of {} is not judged.
proc readout::edge_errors {edge_times frames} {
    set errors 0
    foreach frame $frames {
        lassign $frame start end expected
        if {$expected eq {}} {
            continue
        }
        set seen 0
        foreach t $edge_times {
            if {$t > $start && $t <= $end} {
                incr seen
            }
        }
        incr errors [expr {abs($seen - $expected)}]
    }
    return $errors
}

# Frames between releases of the rings: one done after a release is a SAR frame,
# four are the delta-sigma frames. Returns a list of {start end kind}.
proc readout::frames {releases dones} {
    set found {}
    set count [llength $releases]
    for {set index 0} {$index < $count} {incr index} {
        set start [lindex $releases $index]
        set stop [expr {$index + 1 < $count ? [lindex $releases $index+1] : Inf}]
        set inside {}
        foreach t $dones {
            if {$t > $start && $t < $stop} {
                lappend inside $t
            }
        }
        switch [llength $inside] {
            0 {
                continue
            }
            1 {
                lappend found [list $start [lindex $inside 0] sar]
            }
            4 {
                foreach end $inside {
                    lappend found [list $start $end delta_sigma]
                    set start $end
                }
            }
            default {
                foreach end $inside {
                    lappend found [list $start $end unknown]
                    set start $end
                }
            }
        }
    }
    return $found
}

# Reading in farads of the reference load as built: Cd + (N + f) * Cu
proc readout::capacitance {n_sar n_ds s_ds fixed unit} {
    variable fixed_units
    return [expr {$fixed + ([units $n_sar $n_ds $s_ds] - $fixed_units) * $unit}]
}

# Last value printed as 'name = number' in an ngspice log
proc readout::logged {path name} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {$values eq {}} {
        error "$path prints no $name"
    }
    set value [lindex $values end]
    if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
        error "$path prints $name = $value, which is not a number"
    }
    return $value
}

# Cd and Cu as built from the currents of the ramped copies (all groups off,
# all 31 units on, dummy gates) at a ramp of slope volts per second
proc readout::reference_load {empty full dummy slope} {
    if {$slope <= 0} {
        error "the probe ramp must rise, not $slope V/s"
    }
    set empty [expr {abs($empty) / $slope}]
    set full [expr {abs($full) / $slope}]
    set dummy [expr {abs($dummy) / $slope}]
    if {$full <= $empty || $empty <= $dummy} {
        error "probe capacitances out of order: empty $empty, full $full, dummy $dummy"
    }
    return [list [expr {$empty - $dummy}] [expr {($full - $empty) / 31.0}]]
}

# CPU seconds of the analyses, from rusage's line in an ngspice log
proc readout::analysis_seconds {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $text]
    if {$found eq {}} {
        error "$path has no analysis time"
    }
    set total 0.0
    foreach {line seconds} $found {
        set total [expr {$total + $seconds}]
    }
    return $total
}

# An ngspice log whose run failed gives no figures
proc readout::check_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\M}
        {simulation\(s\) aborted}
        {(?i)timestep too small}
        {(?m)^\s*\S+\s+failed!?\s*$}
    } {
        if {[regexp -- $pattern $text line]} {
            error "$path: the run failed ($line)"
        }
    }
}

# Worst reading error in percent after a one-point gain trim: the trim case reads
# trim_pf exactly, and each other case {units true_pf} is scaled by the same gain.
proc readout::trimmed_error {trim_units trim_pf cases} {
    if {$trim_units <= 0} {
        error "the trim reading must be positive, not $trim_units"
    }
    if {$cases eq {}} {
        error "no case to read after the trim"
    }
    set gain [expr {double($trim_pf) / $trim_units}]
    set worst 0.0
    foreach case $cases {
        lassign $case units true
        set worst [expr {max($worst, abs([error_pct [expr {$gain * $units}] $true]))}]
    }
    return $worst
}

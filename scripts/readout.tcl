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

# User and system CPU seconds of one run, from the timing file that decks::run writes
proc readout::cpu_seconds {path} {
    if {![file readable $path]} {
        error "no CPU time at $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {[llength $text] != 2 || ![string is double -strict [lindex $text 0]]
        || ![string is double -strict [lindex $text 1]]} {
        error "$path holds '$text', not user and system seconds"
    }
    return [expr {[lindex $text 0] + [lindex $text 1]}]
}

# Seconds of the analyses from rusage's line in an ngspice log. ngspice times them by the
# wall clock, so on a loaded machine this exceeds the CPU time.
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

# Iterations and time points of the transient analyses, from rusage's lines
proc readout::effort {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {key label} {
        iterations {Transient iterations}
        accepted {Accepted timepoints}
        rejected {Rejected timepoints}
    } {
        set found [regexp -all -inline -line "^$label = (\\d+)\\s*$" $text]
        if {$found eq {}} {
            error "$path has no '$label' line"
        }
        set total 0
        foreach {line count} $found {
            incr total $count
        }
        dict set result $key $total
    }
    return $result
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

# Times where a node crosses half of the rail, either way
proc readout::toggles {table name} {
    set times [column $table time]
    set rail [column $table vdd]
    set found {}
    set last_time {}
    foreach time $times node [column $table $name] supply $rail {
        set level [expr {$node - $supply / 2.0}]
        if {$last_time ne {} && (($last_level < 0.0 && $level >= 0.0) || ($last_level > 0.0 && $level <= 0.0))} {
            set share [expr {$last_level / double($last_level - $level)}]
            lappend found [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_level $level
    }
    return $found
}

# Whole cycles of one ring as {start end period}, between rising edges of its
# clock. A cycle with its run low at any sample inside it holds a park or a
# release and is left out, and so is the first whole cycle after each release.
proc readout::ring_cycles {table clock run} {
    set rises [edges $table $clock rise]
    set count [llength $rises]
    set dropped [lrepeat $count 0]

    # parks and releases
    set k 0
    foreach time [column $table time] level [column $table $run] supply [column $table vdd] {
        while {$k < $count && [lindex $rises $k] < $time} {
            incr k
        }
        if {$k > 0 && $k < $count && $time < [lindex $rises $k] && $level < $supply / 2.0} {
            lset dropped [expr {$k - 1}] 1
        }
    }

    # first whole cycle after a release
    set k 0
    foreach release [edges $table $run rise] {
        while {$k < $count && [lindex $rises $k] <= $release} {
            incr k
        }
        if {$k < $count} {
            lset dropped $k 1
        }
    }

    set cycles {}
    for {set k 0} {$k + 1 < $count} {incr k} {
        if {![lindex $dropped $k]} {
            set start [lindex $rises $k]
            set end [lindex $rises $k+1]
            lappend cycles [list $start $end [expr {$end - $start}]]
        }
    }
    return $cycles
}

# Kept cycles of the reference ring as {start end period code}, with the code
# read at the middle of each cycle. A cycle in which any code bit toggles is
# left out, since its load changed part way through.
proc readout::reference_cycles {table} {
    set names {code4 code3 code2 code1 code0}
    set changes {}
    foreach name $names {
        lappend changes {*}[toggles $table $name]
    }
    set changes [lsort -real $changes]
    set total [llength $changes]

    set cycles {}
    set index 0
    foreach cycle [ring_cycles $table clk_r run_r] {
        lassign $cycle start end
        while {$index < $total && [lindex $changes $index] <= $start} {
            incr index
        }
        if {$index < $total && [lindex $changes $index] < $end} {
            continue
        }
        lappend cycles [list {*}$cycle [word $table $names [expr {($start + $end) / 2.0}]]]
    }
    return $cycles
}

proc readout::check_window {from to} {
    foreach bound [list $from $to] {
        if {![string is double -strict $bound] || [string tolower $bound] in {nan -nan inf -inf}} {
            error "window bound '$bound' is not a number"
        }
    }
    if {$to <= $from} {
        error "the window is empty ($from to $to)"
    }
}

# Mean period of the sensor's kept cycles that lie wholly inside a window, as
# {period cycles}
proc readout::sensor_period {table from to} {
    check_window $from $to
    set total 0.0
    set count 0
    foreach cycle [ring_cycles $table clk_s run_s] {
        lassign $cycle start end period
        if {$start >= $from && $end <= $to} {
            set total [expr {$total + $period}]
            incr count
        }
    }
    if {$count < 8} {
        error "only $count kept sensor cycles between $from and $to s, fewer than 8"
    }
    return [list [expr {$total / $count}] $count]
}

# Mean period of the reference's kept cycles inside a window at each code, as a
# dictionary of code to {period cycles} in rising order of code
proc readout::reference_periods {table from to} {
    check_window $from $to
    set sums {}
    foreach cycle [reference_cycles $table] {
        lassign $cycle start end period code
        if {$start >= $from && $end <= $to} {
            set total 0.0
            set count 0
            if {[dict exists $sums $code]} {
                lassign [dict get $sums $code] total count
            }
            dict set sums $code [list [expr {$total + $period}] [incr count]]
        }
    }
    set periods {}
    foreach code [lsort -integer [dict keys $sums]] {
        lassign [dict get $sums $code] total count
        dict set periods $code [list [expr {$total / $count}] $count]
    }
    return $periods
}

# Slope of the reference period per array unit: least squares through the mean
# period at each code, weighted by its cycles
proc readout::reference_slope {periods} {
    if {[dict size $periods] < 2} {
        error "a slope needs periods at two codes or more, not [dict size $periods]"
    }
    set weight 0.0
    set code_sum 0.0
    set period_sum 0.0
    dict for {code entry} $periods {
        lassign $entry period count
        set weight [expr {$weight + $count}]
        set code_sum [expr {$code_sum + $count * $code}]
        set period_sum [expr {$period_sum + $count * $period}]
    }
    set code_mean [expr {$code_sum / $weight}]
    set period_mean [expr {$period_sum / $weight}]

    set spread 0.0
    set product 0.0
    dict for {code entry} $periods {
        lassign $entry period count
        set spread [expr {$spread + $count * ($code - $code_mean) ** 2}]
        set product [expr {$product + $count * ($code - $code_mean) * ($period - $period_mean)}]
    }
    return [expr {$product / $spread}]
}

# Reading that the ring periods give inside a window, in array units above Cd.
# Interpolates between the mean periods at N and N+1 when both have 4 kept
# cycles; with only one of them, anchors the fitted slope at that code. The SAR
# search tries N+1, and N unless it is 0, so a whole conversion interpolates.
# Returns a dictionary: units, sensor_period, sensor_cycles, anchor, slope, method.
proc readout::continuous_reading {table from to n_sar} {
    foreach name {time vdd clk_s run_s clk_r run_r code4 code3 code2 code1 code0} {
        column $table $name
    }
    if {![string is integer -strict $n_sar] || $n_sar < 0 || $n_sar > 30} {
        error "N = $n_sar lies outside 0..30"
    }
    lassign [sensor_period $table $from $to] sensor sensor_cycles
    set periods [reference_periods $table $from $to]

    set usable {}
    dict for {code entry} $periods {
        if {[lindex $entry 1] >= 4} {
            lappend usable $code
        }
    }
    if {$usable eq {}} {
        error "no reference code has 4 kept cycles between $from and $to s"
    }
    set upper [expr {$n_sar + 1}]
    if {$n_sar in $usable && $upper in $usable} {
        set anchor $n_sar
        set slope [expr {[lindex [dict get $periods $upper] 0] - [lindex [dict get $periods $n_sar] 0]}]
        set method interpolated
    } elseif {$n_sar in $usable || $upper in $usable} {
        set anchor [expr {$n_sar in $usable ? $n_sar : $upper}]
        set slope [reference_slope $periods]
        set method fitted
    } else {
        error "neither code $n_sar nor $upper has 4 kept reference cycles between $from and $to s (codes with 4: $usable)"
    }
    if {$slope <= 0} {
        error "the reference period does not rise with the code (slope $slope s a unit)"
    }

    set units [expr {$anchor + ($sensor - [lindex [dict get $periods $anchor] 0]) / $slope}]
    return [dict create units $units sensor_period $sensor sensor_cycles $sensor_cycles \
        anchor $anchor slope $slope method $method]
}

proc readout::continuous_units {table from to n_sar} {
    return [dict get [continuous_reading $table $from $to $n_sar] units]
}

# Window of one conversion, from the first done to the first valid rise
# (index 0), or from one valid rise to the next
proc readout::conversion_window {table {index 0}} {
    if {![string is integer -strict $index] || $index < 0} {
        error "conversion index '$index' is not a count"
    }
    set dones [edges $table done rise]
    if {$dones eq {}} {
        error "done never rises in the waveform"
    }
    set first [lindex $dones 0]
    set valids {}
    foreach t [edges $table valid rise] {
        if {$t > $first} {
            lappend valids $t
        }
    }
    if {$index >= [llength $valids]} {
        error "valid rises [llength $valids] times after the first done, too few for conversion $index"
    }
    set from [expr {$index == 0 ? $first : [lindex $valids $index-1]}]
    return [list $from [lindex $valids $index]]
}

# Reading of the conversion in array units above Cd: N + (n + s - 1/2)/4
proc readout::conversion_units {n_sar n_ds s_ds} {
    variable fixed_units
    return [expr {[units $n_sar $n_ds $s_ds] - $fixed_units}]
}

# Conversion reading less the continuous reading, in array units
proc readout::difference_units {n_sar n_ds s_ds continuous} {
    if {![string is double -strict $continuous] || [string tolower $continuous] in {nan -nan inf -inf}} {
        error "continuous reading '$continuous' is not a number"
    }
    return [expr {[conversion_units $n_sar $n_ds $s_ds] - $continuous}]
}

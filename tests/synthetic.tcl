# Synthetic conversions, timed in ticks of 0.1 us. Every event sits half a tick
# after a row and the next row follows half a tick later, so each interpolated
# edge lands on its event exactly.
set tick 1e-7
set plan {
    sensor 253 sensor_free 241 sensor_first 37
    offset 150 slope 10 bend {} reference_first 23 change_extra 13
    sar {16 8 12 10 11} delta_sigma {11 10 11 10} fields {10 2 0}
    omit {}
    rail 0.5 ramp 0 current -2e-7 idle_current {}
    rings 0 ring_advance 2 ring_gaps {} frozen {} held 0 early_done {}
}

# idle_current, when set, is drawn outside the window from the first done to
# valid. A ring gap {ring release edge} leaves the edge-th rising edge after a
# release out of ring_s or ring_r: releases 1 to 5 start the SAR frames and 6
# the delta-sigma frames. held above 0 starts both runs low and raises them at
# that tick, as when the logic wakes on the ramp. vdd_ok rises at tick 2000, and
# early_done {from to} puts a done pulse on the ramp before it.

proc reference_period {settings code} {
    set extra 0
    if {[dict exists $settings bend $code]} {
        set extra [dict get $settings bend $code]
    }
    return [expr {[dict get $settings offset] + [dict get $settings slope] * $code + $extra}]
}

# Rising edges of a ring after a release: a part cycle, the first whole cycle,
# then whole periods up to the edge that it counts last
proc release_ring {edges_name release count period first} {
    upvar $edges_name edges
    set t [expr {$release + $period / 2}]
    lappend edges $t
    set next [expr {$period + $first}]
    for {set k 2} {$k <= $count} {incr k} {
        incr t $next
        lappend edges $t
        set next $period
    }
    return $t
}

# done and the next code while both rings are parked, then the release
proc restart {events_name stop code} {
    upvar $events_name events
    set release [expr {$stop + 13}]
    dict lappend events done [list [expr {$stop + 3}] 1] [list $release 0]
    dict lappend events code [list [expr {$stop + 5}] $code]
    dict lappend events run_s [list $release 1]
    dict lappend events run_r [list $release 1]
    return $release
}

proc clock_events {rises} {
    set found {}
    foreach rise $rises next [lrange $rises 1 end] {
        lappend found [list $rise 1]
        if {$next ne {}} {
            lappend found [list [expr {($rise + $next) / 2}] 0]
        }
    }
    return $found
}

proc bit_events {changes bit} {
    set found {}
    foreach change $changes {
        lassign $change at value
        lappend found [list $at [expr {($value >> $bit) & 1}]]
    }
    return $found
}

# Ring node of one ring from its clock's rises and the index of the first rise
# after each release
proc ring_events {rises starts ring gaps advance} {
    set dropped {}
    foreach gap $gaps {
        lassign $gap name release edge
        if {$name eq $ring} {
            dict set dropped [expr {[lindex $starts $release-1] + $edge - 1}] 1
        }
    }
    set kept {}
    set index 0
    foreach rise $rises {
        if {![dict exists $dropped $index]} {
            lappend kept [expr {$rise - $advance}]
        }
        incr index
    }
    return [clock_events $kept]
}

# Start park, the SAR frames, four delta-sigma frames and the last park, as the
# text of a waveform table
proc conversion_table {changes} {
    global plan tick
    set settings [dict merge $plan $changes]
    dict with settings {}
    set clk_s {}
    set clk_r {}
    set starts_s {}
    set starts_r {}
    set events [dict create run_s {} run_r {} done {} valid {} code {}]
    set run_initial 1
    if {$held > 0} {
        set run_initial 0
        dict lappend events run_s [list $held 1]
        dict lappend events run_r [list $held 1]
    }

    # free run up to vdd_ok, then the start park
    set ready 2000
    for {set t 5} {$t <= $ready} {incr t $sensor_free} {
        lappend clk_s $t
    }
    lappend clk_s $t
    set park_s $t
    for {set t 9} {$t <= $ready} {incr t [reference_period $settings 31]} {
        lappend clk_r $t
    }
    lappend clk_r $t
    set park_r $t
    dict lappend events run_s [list [expr {$park_s + 1}] 0]
    dict lappend events run_r [list [expr {$park_r + 1}] 0]
    set stop [expr {max($park_s, $park_r)}]
    set first_done [expr {$stop + 3}]

    # SAR frames
    foreach code $sar {
        set release [restart events $stop $code]
        lappend starts_s [llength $clk_s]
        lappend starts_r [llength $clk_r]
        set park_s [release_ring clk_s $release 16 $sensor $sensor_first]
        set park_r [release_ring clk_r $release 16 [reference_period $settings $code] $reference_first]
        dict lappend events run_s [list [expr {$park_s + 1}] 0]
        dict lappend events run_r [list [expr {$park_r + 1}] 0]
        set stop [expr {max($park_s, $park_r)}]
    }

    # delta-sigma frames, the code changing part way into the cycle after a wrap
    set code [lindex $delta_sigma 0]
    set release [restart events $stop $code]
    lappend starts_s [llength $clk_s]
    lappend starts_r [llength $clk_r]
    set period [reference_period $settings $code]
    set t [expr {$release + $period / 2}]
    lappend clk_r $t
    set next [expr {$period + $reference_first}]
    for {set k 2} {$k <= 64} {incr k} {
        incr t $next
        lappend clk_r $t
        set next [reference_period $settings $code]
        if {$k % 16 == 0 && $k < 64} {
            dict lappend events done [list [expr {$t + 3}] 1] [list [expr {$t + 8}] 0]
            set new [lindex $delta_sigma [expr {$k / 16}]]
            if {$new != $code} {
                dict lappend events code [list [expr {$t + 5}] $new]
                set next [expr {$next + $change_extra}]
                set code $new
            }
        }
    }
    set park_r $t
    dict lappend events run_r [list [expr {$park_r + 1}] 0]
    dict lappend events done [list [expr {$park_r + 3}] 1]

    # the sensor parks at its first edge after the reference stops
    set t [expr {$release + $sensor / 2}]
    lappend clk_s $t
    set next [expr {$sensor + $sensor_first}]
    while {$t <= $park_r} {
        incr t $next
        lappend clk_s $t
        set next $sensor
    }
    dict lappend events run_s [list [expr {$t + 1}] 0]
    set valid_at [expr {$park_r + 6}]
    dict lappend events valid [list $valid_at 1]
    set end [expr {max($t, $valid_at) + 400}]

    # supply current, stepped a row clear of the window's bounds
    set supply_events {}
    if {$idle_current ne {}} {
        set supply_events [list [list [expr {$first_done - 1}] $current] [list [expr {$valid_at + 1}] $idle_current]]
        set supply_initial $idle_current
    } else {
        set supply_initial $current
    }

    # columns: name, level before the first event, events
    lassign $fields n_sar n_ds s_ds
    set fields_at [expr {$valid_at - 1}]
    set signals [list vdd 1 {} supply $supply_initial $supply_events \
        clk_s 0 [clock_events $clk_s] clk_r 0 [clock_events $clk_r] \
        run_s $run_initial [dict get $events run_s] run_r $run_initial [dict get $events run_r]]
    if {$rings} {
        lappend signals ring_s 0 [ring_events $clk_s $starts_s s $ring_gaps $ring_advance] \
            ring_r 0 [ring_events $clk_r $starts_r r $ring_gaps $ring_advance]
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend signals code$bit [expr {(31 >> $bit) & 1}] [bit_events [dict get $events code] $bit]
    }
    set done_events [dict get $events done]
    if {$early_done ne {}} {
        lassign $early_done from to
        set done_events [linsert $done_events 0 [list $from 1] [list $to 0]]
    }
    lappend signals vdd_ok 0 [list [list $ready 1]]
    lappend signals done 0 $done_events valid 0 [dict get $events valid]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend signals n_sar$bit 0 [bit_events [list [list $fields_at $n_sar]] $bit]
    }
    for {set bit 2} {$bit >= 0} {incr bit -1} {
        lappend signals n_ds$bit 0 [bit_events [list [list $fields_at $n_ds]] $bit]
    }
    lappend signals s_ds 0 [list [list $fields_at $s_ds]]

    # rows on both sides of every event and every 50 ticks
    set ticks {}
    for {set k 0} {$k <= $end} {incr k 50} {
        lappend ticks $k
    }
    foreach {name initial changes} $signals {
        foreach change $changes {
            set at [lindex $change 0]
            lappend ticks $at [expr {$at + 1}]
        }
    }
    set ticks [lsort -integer -unique $ticks]

    set header time
    set columns {}
    foreach {name initial changes} $signals {
        if {$name in $omit} {
            continue
        }
        if {$name in $frozen} {
            set changes {}
        }
        lappend header [expr {$name eq "supply" ? "i($name)" : "v($name)"}]
        lappend columns $name [lsort -integer -index 0 $changes] $initial
    }
    set lines [list [join $header]]
    foreach {name changes initial} $columns {
        set position($name) 0
    }
    foreach k $ticks {
        set level_of_rail [expr {$ramp > 0 && $k < $ramp ? $rail * $k / double($ramp) : $rail}]
        set row [list ${k}e-7]
        foreach {name changes initial} $columns {
            while {$position($name) < [llength $changes] && [lindex $changes $position($name) 0] < $k} {
                incr position($name)
            }
            set level [expr {$position($name) ? [lindex $changes $position($name)-1 1] : $initial}]
            lappend row [expr {$name eq "supply" ? $level : $level_of_rail * $level}]
        }
        lappend lines [join $row]
    }
    return [join $lines "\n"]
}

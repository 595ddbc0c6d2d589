#!/usr/bin/env tclsh
# Conversions to the first valid reading and edge errors of the first conversion
# after the supply ramp, from a startup bench's run folder

source [file join [file dirname [file normalize [info script]]] readout.tcl]

proc fail {message} {
    puts stderr "startup_figures: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: startup_figures.tcl FOLDER"
}
set folder [lindex $argv 0]

if {[catch {
    set log [file join $folder startup startup.log]
    set effort [readout::effort $log]
    set seconds [readout::cpu_seconds [file join $folder startup startup.cpu]]
    set elapsed [readout::analysis_seconds $log]
    set table [readout::load_table [file join $folder startup startup.dat]]

    # On the ramp the done buffers follow the rail before the reset releases, so only
    # dones after vdd_ok mark frames.
    set ready [lindex [readout::edges $table vdd_ok rise] 0]
    if {$ready eq {}} {
        error "vdd_ok never rises"
    }
    set dones {}
    foreach t [readout::edges $table done rise] {
        if {$t > $ready} {
            lappend dones $t
        }
    }
    set releases [readout::edges $table run_r rise]
    set valids [readout::edges $table valid rise]
    set sensor_edges [readout::edges $table ring_s rise]
    set reference_edges [readout::edges $table ring_r rise]

    # first conversion after the start park
    set first {}
    if {$dones ne {}} {
        foreach conversion [readout::conversions $table] {
            if {[dict get $conversion time] > [lindex $dones 0]} {
                set first $conversion
                break
            }
        }
    }
    set cutoff [expr {$first eq {} ? Inf : [dict get $first time]}]

    # A valid reading lies within a quarter unit of the continuous reading of
    # the same window; a run without one needs more than its one conversion.
    set to_valid 2
    if {$first ne {}} {
        lassign [readout::conversion_window $table 0] from to
        dict with first {
            set continuous [readout::continuous_units $table $from $to $n_sar]
            set conversion_units [readout::conversion_units $n_sar $n_ds $s_ds]
            set difference [readout::difference_units $n_sar $n_ds $s_ds $continuous]
        }
        if {abs($difference) <= 0.25} {
            set to_valid 1
        }
    }

    # Frames of the first conversion: hand on six releases at most, five SAR and
    # one delta-sigma, and no done after the first valid, so that a sequencer that
    # chatters costs no more than a scan of its edges.
    set frames {}
    if {$dones ne {}} {
        set after_park {}
        foreach t $releases {
            if {$t > [lindex $dones 0] && $t < $cutoff} {
                lappend after_park $t
                if {[llength $after_park] == 6} {
                    break
                }
            }
        }
        set inside {}
        foreach t $dones {
            if {$t <= $cutoff} {
                lappend inside $t
            }
        }
        set frames [lrange [readout::frames $after_park $inside] 0 8]
    }

    # Each frame is judged by its place in the conversion, since a run cut short
    # leaves delta-sigma frames that readout::frames cannot name.
    set errors 0
    set place 0
    foreach frame $frames {
        lassign $frame start end
        incr errors [readout::edge_errors $reference_edges [list [list $start $end 16]]]
        if {$place < 5} {
            incr errors [readout::edge_errors $sensor_edges [list [list $start $end 16]]]
        }
        incr place
    }

    # a ring that stops or a sequencer that stalls shows as missing frames
    set judged [llength $frames]
    incr errors [expr {32 * (9 - $judged)}]
} message]} {
    fail $message
}

puts [format "conversions_to_valid = %d" $to_valid]
if {$first ne {}} {
    puts [format "continuous_units = %.4f" $continuous]
    puts [format "conversion_units = %.4f" $conversion_units]
    puts [format "difference_units = %.4f" $difference]
} else {
    puts stderr "startup_figures: no conversion finished, so the run gives no continuous reading"
}
puts [format "edge_errors = %d" $errors]
puts [format "frames_judged = %d" $judged]
puts [format "iterations = %d" [dict get $effort iterations]]
puts [format "accepted_points = %d" [dict get $effort accepted]]
puts [format "rejected_points = %d" [dict get $effort rejected]]
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]
puts [format "elapsed_minutes = %.2f" [expr {$elapsed / 60.0}]]

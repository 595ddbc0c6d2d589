# Schmitt window bench: netlists with mismatch in chosen cells alone, the figures and their statistics

source [file join [file dirname [file normalize [info script]]] readout.tcl]

namespace eval window {
    # kit MOS subcircuits whose mismatch draw an instance can switch off with mm_ok=0
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # supplies of the bench, as they appear in the figures' names
    variable tags {40 50 60}

    # figures printed for each supply
    variable figures {
        sensor_upper_mv sensor_lower_mv reference_upper_mv reference_lower_mv
        window_difference_mv reference_period_us share_pct
    }
}

# Netlist TEXT with mm_ok=0 on every kit MOS instance outside the subcircuits named in KEEP,
# so that only those keep their mismatch. Continuation lines are joined to their statement.
proc window::nominal {text keep} {
    variable models
    set keep [string tolower $keep]

    set statements {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+} $line] && [llength $statements]} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set inside {}
    set defined {}
    set changed 0
    set result {}
    foreach statement $statements {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $statement -> name]} {
            set inside [string tolower $name]
            lappend defined $inside
        } elseif {[regexp -nocase {^\s*\.ends\M} $statement]} {
            set inside {}
        } elseif {[regexp -nocase {^\s*x} $statement] && $inside ni $keep} {
            set words [split [string tolower [string trim $statement]]]
            foreach model $models {
                if {$model in $words} {
                    if {[regexp -nocase {\mmm_ok\s*=\s*\S+} $statement]} {
                        regsub -nocase {\mmm_ok\s*=\s*\S+} $statement {mm_ok=0} statement
                    } else {
                        append statement " mm_ok=0"
                    }
                    incr changed
                    break
                }
            }
        }
        lappend result $statement
    }

    foreach name $keep {
        if {$name ni $defined} {
            error "the netlist defines no subcircuit $name"
        }
    }
    if {$changed == 0} {
        error "the netlist holds no kit MOS instance outside [join $keep {, }]"
    }
    return [join $result "\n"]
}

# Reads netlist SOURCE and writes it to TARGET with mismatch kept in KEEP alone
proc window::write_nominal {source target keep} {
    if {![file readable $source]} {
        error "no netlist at $source"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set text [nominal $text $keep]
    set channel [open $target w]
    puts $channel $text
    close $channel
}

# Figures printed as 'name = value' in the log or command output at PATH, as a dict in the
# bench's order. Every supply's figures and the change over the supply must be there.
proc window::figures {path} {
    variable tags
    variable figures
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*window_failed.*$} $text line]} {
        error "$path: the bench gave up ([string trim $line])"
    }

    set printed {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set printed $name $value
        }
    }

    set names {}
    foreach tag $tags {
        foreach figure $figures {
            lappend names ${figure}_v$tag
        }
    }
    lappend names share_change_pct

    set result {}
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "$path prints no $name"
        }
        set value [dict get $printed $name]
        if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
            error "$path: $name = $value is not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Mean, sample sigma, three sigma, and the least and greatest of VALUES with their positions.
# Of equal values the first is taken.
proc window::statistics {values} {
    if {[llength $values] < 2} {
        error "a sigma needs at least two values, not [llength $values]"
    }
    set sum 0.0
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
        if {$index == 0 || $value < $least} {
            set least $value
            set least_at $index
        }
        if {$index == 0 || $value > $greatest} {
            set greatest $value
            set greatest_at $index
        }
        incr index
    }
    set count [llength $values]
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma three_sigma [expr {3 * $sigma}] \
        least $least least_at $least_at greatest $greatest greatest_at $greatest_at]
}

# Figures of every run under FOLDER (one folder a run, named CORNER or CORNER_sample_N, each
# with a command.log), as a dict of corner, then sample, then figures. A run without its
# figures is listed under 'failed' with the reason.
proc window::runs {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set result {}
    set failed {}
    foreach run [lsort -dictionary [glob -nocomplain -type d -directory $folder *]] {
        set name [file tail $run]
        if {![regexp {^(.+)_sample_(\d+)$} $name -> corner sample]} {
            set corner $name
            set sample 0
        }
        if {[catch {figures [file join $run command.log]} message]} {
            lappend failed $name $message
            continue
        }
        dict set result $corner $sample $message
    }
    if {$result eq {}} {
        error "no run under $folder printed its figures"
    }
    return [dict create corners $result failed $failed]
}

# Table of statistics for each corner and figure of the runs under FOLDER
proc window::summary {folder} {
    set runs [runs $folder]
    set lines {}
    dict for {corner samples} [dict get $runs corners] {
        set numbers [lsort -integer [dict keys $samples]]
        lappend lines "$corner: [llength $numbers] runs"
        lappend lines [format "%-28s %10s %9s %9s %10s %6s %10s %6s" \
            figure mean sigma "3 sigma" least sample greatest sample]
        foreach name [dict keys [dict get $samples [lindex $numbers 0]]] {
            set values {}
            foreach number $numbers {
                lappend values [dict get $samples $number $name]
            }
            if {[llength $values] < 2} {
                lappend lines [format "%-28s %10.4f" $name [lindex $values 0]]
                continue
            }
            set stats [statistics $values]
            lappend lines [format "%-28s %10.4f %9.4f %9.4f %10.4f %6d %10.4f %6d" $name \
                [dict get $stats mean] [dict get $stats sigma] [dict get $stats three_sigma] \
                [dict get $stats least] [lindex $numbers [dict get $stats least_at]] \
                [dict get $stats greatest] [lindex $numbers [dict get $stats greatest_at]]]
        }
        lappend lines {}
    }
    foreach {name reason} [dict get $runs failed] {
        lappend lines "failed: $name: $reason"
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/window.tcl FOLDER_OF_RUNS"
        exit 2
    }
    if {[catch {puts [window::summary [lindex $argv 0]]} message]} {
        puts stderr "window: $message"
        exit 1
    }
}

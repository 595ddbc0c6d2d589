# Decks of the command benches: a bench deck with its includes read in, behind the
# corner's header and the cells that signoff supplies, run in its own ngspice process

namespace eval decks {}

# Names of the parameters that a corner's header sets
proc decks::header_parameters {path} {
    if {![file readable $path]} {
        error "no header at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $text] {
        lappend names [string tolower $name]
    }
    return [lsort -unique $names]
}

# Deck text with every .include read in, without its .end. The deck's own values of the
# parameters that the header sets (vdd, and any swept with --at) are left out, because a
# later .param would override the header's.
proc decks::expand {path {skipped {vdd}}} {
    if {![file readable $path]} {
        error "no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name]
            && [string tolower $name] in $skipped} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> name]} {
            lappend lines [expand [file normalize [file join [file dirname $path] $name]] $skipped]
            continue
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Runs ngspice on PATH into LOG and writes its user and system CPU seconds into TIMING.
# ngspice's own analysis time is wall-clock time, which a loaded machine inflates.
proc decks::timed_ngspice {path log timing} {
    exec bash -c {TIMEFORMAT='%3U %3S'; { time ngspice -b "$0" > "$1" 2>&1; } 2> "$2"} $path $log $timing
}

# Writes TITLE, the header and netlist, the kit's standard cells, the expanded deck and
# any extra lines into FOLDER/NAME.sp, runs ngspice there and returns the log's path, with
# the CPU time in FOLDER/NAME.cpu. A run that ngspice ends in error, or whose log shows a
# failed analysis, is an error.
proc decks::run {folder name title deck header netlist {extra {}}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $cells]} {
        error "no standard-cell netlist at $cells"
    }
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $cells"
    puts $channel [expand $deck [lsort -unique [concat vdd [header_parameters $header]]]]
    foreach line $extra {
        puts $channel $line
    }
    puts $channel ".end"
    close $channel

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {timed_ngspice $path $log [file join $folder $name.cpu]} message]
    cd $here
    if {$failed} {
        error "ngspice failed in $name: $message"
    }
    readout::check_log $log
    return $log
}

# True when an ngspice log shows a stop on "timestep too small", the mark of a NaN iterate at
# a latch flip. A missing log is no such stop.
proc decks::stopped_on_step {log} {
    if {![file readable $log]} {
        return 0
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [regexp -nocase {timestep too small} $text]
}

# decks::run with the step cap as the deck's step_cap parameter. A run that stops with
# "timestep too small" runs once more: with the lines of RETRY added after the deck where
# RETRY is given (a later .option overrides the deck's), and with half the cap where it is
# not. The first log and CPU time stay as NAME.stopped.log and NAME.stopped.cpu. Returns
# the log, the cap of the run that finished and the number of reruns.
proc decks::run_capped {folder name title deck header netlist cap {extra {}} {retry {}}} {
    set retries 0
    set added {}
    while {[catch {
        run $folder $name $title $deck $header $netlist \
            [concat [list ".param step_cap=$cap"] $extra $added]
    } stop]} {
        set log [file join $folder $name.log]
        if {$retries > 0 || ![stopped_on_step $log]} {
            error $stop
        }
        file rename -force $log [file join $folder $name.stopped.log]
        file rename -force [file join $folder $name.cpu] [file join $folder $name.stopped.cpu]
        if {[llength $retry] > 0} {
            set added $retry
        } else {
            set cap [format %.3g [expr {$cap / 2}]]
        }
        incr retries
    }
    return [list [file join $folder $name.log] $cap $retries]
}

#!/usr/bin/env tclsh
# Schmitt window mismatch between the two rings, with every device outside the Schmitt stages nominal

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts window.tcl]
source [file join $root scripts decks.tcl]

proc fail {message} {
    puts stderr "window: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]

# Ring periods at 3.5 pF and 0.4, 0.5 and 0.6 V from runs of this bench without mismatch at
# each process's own corner; they set the step cap and the length of each run.
set periods {tt {37.4e-6 21.2e-6 14.7e-6} ss {69.6e-6 27.7e-6 16.2e-6} ff {35.8e-6 23.6e-6 17.8e-6}}
if {![dict exists $periods $env(SIGNOFF_PROCESS)]} {
    fail "no ring periods known for process '$env(SIGNOFF_PROCESS)'"
}
set estimates {}
foreach tag $window::tags period [dict get $periods $env(SIGNOFF_PROCESS)] {
    lappend estimates ".param period_v$tag=$period"
}

if {[catch {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cells [file join $folder nominal_cells.spice]
    set kit_cells [file join $folder nominal_kit_cells.spice]
    window::write_nominal $env(SIGNOFF_NETLIST) $cells schmitt
    window::write_nominal $kit $kit_cells {}

    set deck [file join $folder window.sp]
    set channel [open $deck w]
    puts $channel "* Schmitt window mismatch at $env(SIGNOFF_CORNER)"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $cells"
    puts $channel ".include $kit_cells"
    puts $channel [decks::expand [file join $root benches window.sp]]
    puts $channel [join $estimates "\n"]
    puts $channel ".end"
    close $channel

    set log [file join $folder window.log]
    set here [pwd]
    cd $folder
    set failed [catch {decks::timed_ngspice $deck $log [file join $folder window.cpu]} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message"
    }
    readout::check_log $log
    set figures [window::figures $log]
    set seconds [readout::cpu_seconds [file join $folder window.cpu]]
    set effort [readout::effort $log]
} message]} {
    fail $message
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
puts [format "cpu_seconds = %.1f" $seconds]
puts "iterations = [dict get $effort iterations]"
puts "accepted = [dict get $effort accepted]"
puts "rejected = [dict get $effort rejected]"

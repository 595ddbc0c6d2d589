#!/usr/bin/env tclsh
# Reading error at 2.0 and 5.0 pF after a one-point gain trim at 3.5 pF, 27 C and 0.5 V

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts reading.tcl]
source [file join $root scripts decks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "reading: $name is not set"
        exit 1
    }
}

set folder [file normalize $env(SIGNOFF_DIR)]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {the corner}}]

# one ngspice process, so that the trim and both readings share the mismatch draw
if {[catch {
    set log [decks::run $folder reading "Reading error at $corner: ring periods beside balance" \
        [file join $root benches reading.sp] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [list ".param corner_temp=$env(SIGNOFF_TEMP)"]]
    set figures [reading::figures $log]
    set minutes [reading::cpu_minutes $log]
} message]} {
    puts stderr "reading: $message"
    exit 1
}

foreach name {trim low high} {
    puts [format "%s_units = %.4f" $name [dict get $figures ${name}_units]]
    puts [format "%s_code = %d" $name [dict get $figures ${name}_code]]
    puts [format "%s_runs = %d" $name [dict get $figures ${name}_runs]]
}
puts [format "low_pf = %.4f" [dict get $figures low_pf]]
puts [format "high_pf = %.4f" [dict get $figures high_pf]]
puts [format "ring_error_pct = %.4f" [dict get $figures ring_error_pct]]
puts [format "error_pct = %.4f" [dict get $figures error_pct]]
puts [format "cpu_minutes = %.2f" $minutes]

#!/usr/bin/env tclsh
# Reading error at 2.0 and 5.0 pF after a one-point gain trim at 3.5 pF, 27 C and 0.5 V
#
# Each case runs the conversion bench on the same cells, models and seed, so the
# three runs are one die. The trim case only moves the supply and temperature.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "reading: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

# case: name, supply, temperature, sensor
set cases [list \
    [list trim 0.5 27 3.5] \
    [list low $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) 2.0] \
    [list high $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) 5.0]]

# The conversion bench with the project's own files read in
proc expand {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> name]} {
            lappend lines [expand [file normalize [file join [file dirname $path] $name]]]
            continue
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

proc run_case {name supply temperature sensor} {
    global env root folder
    set place [file join $folder $name]
    file mkdir $place
    set deck [file join $place $name.sp]
    set channel [open $deck w]
    puts $channel "* Reading case $name: $sensor pF at $supply V and $temperature C"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [expand [file join $root benches conversion.sp]]
    puts $channel ".param vdd=$supply"
    puts $channel ".param cs_value=${sensor}p"
    puts $channel ".temp $temperature"
    puts $channel ".param reading_spare0=0 reading_spare1=0 reading_spare2=0 reading_spare3=0"
    puts $channel ".end"
    close $channel

    set log [file join $place run.log]
    cd $place
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        puts stderr "reading: ngspice failed in case $name: $message"
        exit 1
    }
    readout::check_log $log
    set table [readout::load_table [file join $place conversion.dat]]
    set converted [readout::conversions $table]
    if {$converted eq {}} {
        puts stderr "reading: case $name finished no conversion"
        exit 1
    }
    return [list [dict get [lindex $converted 0] units] [readout::analysis_seconds $log]]
}

set seconds 0.0
foreach case $cases {
    lassign $case name supply temperature sensor
    lassign [run_case $name $supply $temperature $sensor] units($name) spent
    set seconds [expr {$seconds + $spent}]
}

# gain trim at 3.5 pF, then both readings
set worst [readout::trimmed_error $units(trim) 3.5 [list [list $units(low) 2.0] [list $units(high) 5.0]]]
puts [format "trim_units = %.4f" $units(trim)]
puts [format "low_units = %.4f" $units(low)]
puts [format "high_units = %.4f" $units(high)]
puts [format "error_pct = %.4f" $worst]
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]

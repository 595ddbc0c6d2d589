#!/usr/bin/env tclsh
# Reading error at 2.0 and 5.0 pF after a one-point gain trim at 3.5 pF, 27 C and 0.5 V

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts reading.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "reading: $name is not set"
        exit 1
    }
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit cells that the deck uses and the cells netlist leaves out
proc kit_cells {names netlist} {
    global env
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set defined {}
    foreach {line name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [slurp $netlist]] {
        lappend defined [string tolower $name]
    }
    set wanted {}
    foreach name $names {
        if {[string tolower $name] ni $defined} {
            lappend wanted [string tolower $name]
        }
    }
    set blocks {}
    set inside 0
    foreach line [split [slurp $library] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {[string tolower $name] in $wanted}]
            if {$inside} {
                lappend found [string tolower $name]
            }
        }
        if {$inside} {
            lappend blocks $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set inside 0
            }
        }
    }
    foreach name $wanted {
        if {![info exists found] || $name ni $found} {
            error "the kit's cell library has no $name"
        }
    }
    return [join $blocks "\n"]
}

# The bench deck without its title line, with its includes made absolute
proc deck_body {path} {
    set lines {}
    foreach line [lrange [split [slurp $path] "\n"] 1 end] {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line -> card name]} {
            set line "$card[file normalize [file join [file dirname $path] $name]]"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder
set deck [file join $folder reading.sp]
set log [file join $folder reading.log]

set channel [open $deck w]
puts $channel "* Reading error at [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {the corner}}]: ring periods beside balance"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel [kit_cells {sg13g2_buf_1 sg13g2_dfrbp_1} $env(SIGNOFF_NETLIST)]
puts $channel ".param corner_temp=$env(SIGNOFF_TEMP)"
puts $channel [deck_body [file join $root benches reading.sp]]
close $channel

# one ngspice process, so that the trim and both readings share the mismatch draw
cd $folder
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr "reading: ngspice failed: $message"
    exit 1
}
if {[catch {
    readout::check_log $log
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

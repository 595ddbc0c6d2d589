#!/usr/bin/env tclsh
# Whole-circuit runs on transistors: one conversion at Cs 3.5 pF, scored against the
# reference load as built, with the logic's power from its kit cells, or the first
# conversion after the supply ramp

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]
source [file join $root scripts decks.tcl]

proc fail {message} {
    puts stderr "conversion: $message"
    exit 1
}

set mode [expr {[llength $argv] ? [lindex $argv 0] : "conversion"}]
if {$mode ni {conversion startup}} {
    fail "mode must be conversion or startup, not '$mode'"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# Sensor period at 3.5 pF from ratio runs at each process's own corner. The period about
# doubles for every 0.1 V less supply. The step cap follows it, so that a slow corner
# costs as many points a period as a fast one.
set periods {tt {0.5 20.8e-6} ss {0.4 67.6e-6} ff {0.6 17.7e-6}}
set steps_per_period 400
if {![dict exists $periods $env(SIGNOFF_PROCESS)]} {
    fail "no ring period known for process '$env(SIGNOFF_PROCESS)'"
}
lassign [dict get $periods $env(SIGNOFF_PROCESS)] supply period
set period [expr {$period * pow(2.0, ($supply - $env(SIGNOFF_VDD)) / 0.1)}]
set cap [format %.3g [expr {$period / $steps_per_period}]]

if {[catch {
    if {$mode eq "conversion"} {
        decks::run [file join $folder probe] probe "Load probe at $env(SIGNOFF_CORNER)" \
            [file join $root benches load_probe.sp] $header $netlist
    }
    # A run that stops on a NaN iterate runs once more with half the step cap, and the
    # figures come from that run.
    lassign [decks::run_capped [file join $folder $mode] $mode \
        "Whole-circuit $mode run at $env(SIGNOFF_CORNER)" [file join $root benches $mode.sp] \
        $header $netlist $cap] log cap retries

    # The whole-circuit run holds the logic as XSPICE gates, which draw nothing; its share of
    # the power comes from the same logic in kit cells on transistors, at the same corner.
    if {$mode eq "conversion"} {
        decks::run [file join $folder logic] logic_power "Logic in kit cells at $env(SIGNOFF_CORNER)" \
            [file join $root benches logic_power.sp] $header $netlist
    }
    set figures [exec tclsh [file join $root scripts ${mode}_figures.tcl] $folder]
} message]} {
    fail $message
}
puts $figures
puts "step_cap_ns = [format %.2f [expr {$cap * 1e9}]]"
puts "retries = $retries"
set stopped [file join $folder $mode $mode.stopped.cpu]
if {$retries && ![catch {readout::cpu_seconds $stopped} seconds]} {
    puts "stopped_cpu_minutes = [format %.2f [expr {$seconds / 60.0}]]"
}

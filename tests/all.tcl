#!/usr/bin/env tclsh
# Runs every test file here and ends with a line of passed and failed counts
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Scratch files go in a folder of this run's own, so that two runs at once do not collide
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] capread-tests-[pid]]
file mkdir $scratch

foreach file [lsort [glob -directory $here *.test]] {
    set output [exec -ignorestderr [info nameofexecutable] $file -verbose e -tmpdir $scratch 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tally line"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

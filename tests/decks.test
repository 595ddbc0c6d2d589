package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readout.tcl]
source [file join $root scripts decks.tcl]
set cases [file join $root tests cases decks]

test decks-header-parameters {the header's parameters, in any case, not its comments} -body {
    decks::header_parameters [file join $cases header.spice]
} -result {cs_value vdd}

test decks-header-missing {a missing header fails} -body {
    decks::header_parameters [file join $cases none.spice]
} -returnCodes error -match glob -result {no header at *none.spice}

test decks-expand-swept {the swept parameter goes at every level, the others stay} -body {
    set text [decks::expand [file join $cases bench.sp] {vdd cs_value}]
    list [regexp -all -line {^\.param} $text] [string match {*step=1n*} $text] \
        [string match {*load=1p*} $text] [string match {*cs_value*=*} $text] \
        [string match {*vdd=*} $text] [string match {*.end*} $text] [string match {*rload a 0 1k*} $text]
} -result {2 1 1 0 0 0 1}

test decks-expand-default {without a list, only the supply goes} -body {
    set text [decks::expand [file join $cases bench.sp]]
    list [regexp -all -line {^\.param} $text] [string match {*cs_value=3.5p*} $text] \
        [string match {*cs_value = 2.5p*} $text] [string match {*vdd=*} $text]
} -result {4 1 1 0}

test decks-expand-missing-include {a missing include fails} -body {
    decks::expand [file join $cases broken.sp]
} -returnCodes error -match glob -result {no deck at *nowhere.spice}

test decks-stopped-on-step {a stop on a NaN iterate is told from a run that went through} -body {
    list [decks::stopped_on_step [file join $root tests cases aborted.log]] \
        [decks::stopped_on_step [file join $root tests cases figures_probe.log]]
} -result {1 0}

test decks-stopped-missing {a missing log is no such stop, so the caller keeps its own error} -body {
    decks::stopped_on_step [file join $cases none.log]
} -result 0

cleanupTests

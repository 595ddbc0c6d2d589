# Reading error after a one-point gain trim, from ring periods at the codes beside balance

source [file join [file dirname [file normalize [info script]]] readout.tcl]

namespace eval reading {
    # cases in the order the bench runs them: name and true Cs in pF
    variable cases {trim 3.5 low 2.0 high 5.0}

    # a conversion's result lies within this many units of the balance
    variable quantum 0.125
}

# Periods printed by benches/reading.sp as 'period CASE CODE SENSOR REFERENCE'.
# Returns a dict of case index, then code, to {sensor reference} in seconds.
proc reading::periods {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*reading_failed.*$} $text line]} {
        error "$path: the bench gave up ($line)"
    }
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*period\s+(.*)$} $line -> fields]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "$path: period line '$line' does not hold case, code and two periods"
        }
        lassign $fields index code sensor reference
        if {![string is integer -strict $index] || $index < 0} {
            error "$path: case '$index' is not a case number"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "$path: code '$code' lies outside 0..31"
        }
        foreach value [list $sensor $reference] {
            if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf} || $value <= 0} {
                error "$path: period '$value' of case $index, code $code is not a positive number"
            }
        }
        dict set found $index $code [list $sensor $reference]
    }
    if {$found eq {}} {
        error "$path prints no periods"
    }
    return $found
}

# Continuous balance from the pair of codes whose reference periods bracket the
# sensor's: N with the reference faster or equal, N+1 with it slower. Each
# reference period is taken against the sensor period of its own run.
proc reading::balance {measured} {
    set ratios {}
    foreach code [lsort -integer [dict keys $measured]] {
        lassign [dict get $measured $code] sensor reference
        dict set ratios $code [expr {double($reference) / $sensor}]
    }
    foreach code [dict keys $ratios] {
        set next [expr {$code + 1}]
        if {![dict exists $ratios $next]} {
            continue
        }
        set low [dict get $ratios $code]
        set high [dict get $ratios $next]
        if {$high <= $low} {
            error "the reference period does not grow from code $code to $next"
        }
        if {$low <= 1.0 && $high > 1.0} {
            return [expr {$code + (1.0 - $low) / ($high - $low)}]
        }
    }
    error "no pair of adjacent codes brackets the sensor period (codes [dict keys $ratios])"
}

proc reading::units {balance} {
    return [expr {$readout::fixed_units + $balance}]
}

# Worst error in percent of the readings {units true_pf} after the trim, with
# the trim and each reading moved by up to quantum units either way
proc reading::worst_error {trim_units trim_pf readings {quantum 0.125}} {
    if {![string is double -strict $quantum] || $quantum < 0} {
        error "the quantisation step must not be negative, not '$quantum'"
    }
    if {$readings eq {}} {
        error "no reading to judge after the trim"
    }
    set moved {}
    foreach reading $readings {
        if {[llength $reading] != 2} {
            error "a reading is {units true_pf}, not '$reading'"
        }
        lassign $reading units true
        lappend moved [list [expr {$units - $quantum}] $true] [list [expr {$units + $quantum}] $true]
    }
    set worst 0.0
    foreach shift [list [expr {-$quantum}] $quantum] {
        set trimmed [expr {$trim_units + $shift}]
        set worst [expr {max($worst, [readout::trimmed_error $trimmed $trim_pf $moved])}]
    }
    return $worst
}

# Figures of one run from its log: units of each case, the readings in pF,
# the error without quantisation and the worst error with it
proc reading::figures {path} {
    variable cases
    variable quantum
    set measured [periods $path]
    set index 0
    foreach {name true} $cases {
        if {![dict exists $measured $index]} {
            error "$path has no periods of case $name"
        }
        set balance [balance [dict get $measured $index]]
        dict set result ${name}_units [units $balance]
        dict set result ${name}_code [expr {int(floor($balance))}]
        dict set result ${name}_runs [dict size [dict get $measured $index]]
        incr index
    }

    set trim_units [dict get $result trim_units]
    set trim_pf [lindex $cases 1]
    set gain [expr {$trim_pf / $trim_units}]
    set readings {}
    foreach {name true} [lrange $cases 2 end] {
        set units [dict get $result ${name}_units]
        dict set result ${name}_pf [expr {$gain * $units}]
        lappend readings [list $units $true]
    }
    dict set result ring_error_pct [readout::trimmed_error $trim_units $trim_pf $readings]
    dict set result error_pct [worst_error $trim_units $trim_pf $readings $quantum]
    return $result
}

# CPU minutes of the run whose log this is, from the timing file beside it
proc reading::cpu_minutes {path} {
    return [expr {[readout::cpu_seconds "[file rootname $path].cpu"] / 60.0}]
}

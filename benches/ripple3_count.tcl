# ------------------------------------------------------------------------------
# ripple3_count.tcl    Ripple counter readings against input edges
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib waves.tcl]

namespace eval ripple {
    # read just before CLR rises, since the clear reaches MON within tens of ps
    variable read_lead 100e-12
}

# Linear interpolation of a column at one time.
proc ripple::sample {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "ripple: time $time lies outside the table"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

proc ripple::first_after {events time} {
    foreach event $events {
        if {$event > $time} { return $event }
    }
    return {}
}

# One CMOS bit at a time; a level between 20% and 80% of the supply fails.
proc ripple::bit {times values time vdd name} {
    set level [sample $times $values $time]
    if {$level < 0.2 * $vdd} { return 0 }
    if {$level > 0.8 * $vdd} { return 1 }
    error "ripple: $name is at [format %.3f $level] V at [format %.4g $time] s, not a logic level"
}

# Each counting window of a table as a dict: start, stop, read, expected,
# wraps, bits and reading.
proc ripple::windows {table} {
    variable read_lead
    set times [waves::column $table time]
    set vdd [expr {[tcl::mathop::+ {*}[waves::column $table v(vdd)]] / [llength $times]}]
    set half [expr {$vdd / 2}]

    # input edges
    set difference [lmap p [waves::column $table v(i)] n [waves::column $table v(ib)] {expr {$p - $n}}]
    set rising  [waves::crossings $times $difference 0.0 rise]
    set falling [waves::crossings $times $difference 0.0 fall]
    if {[llength $rising] < 3} {
        error "ripple: fewer than three input edges"
    }
    set periods {}
    foreach a [lrange $rising 0 end-1] b [lrange $rising 1 end] { lappend periods [expr {$b - $a}] }
    set period [lindex [lsort -real $periods] [expr {[llength $periods] / 2}]]
    set guard [expr {$period / 8}]

    # gate and clear
    set enable [waves::column $table v(en)]
    set opens  [waves::crossings $times $enable $half rise]
    set closes [waves::crossings $times $enable $half fall]
    set clears [waves::crossings $times [waves::column $table v(clr)] $half rise]
    if {[llength $opens] == 0} {
        error "ripple: no counting window (EN never rises)"
    }

    # An EN edge close to an input edge has no single right answer.
    foreach edge [concat $opens $closes] {
        foreach input [concat $rising $falling] {
            if {abs($edge - $input) < $guard} {
                error "ripple: EN edge at [format %.4g $edge] s lies within [format %.3g $guard] s of an input edge"
            }
        }
    }

    set msb_falls [waves::crossings $times [waves::column $table v(mon2)] $half fall]
    set result {}
    foreach start $opens {
        set stop [first_after $closes $start]
        if {$stop eq ""} { error "ripple: the window opened at [format %.4g $start] s never closes" }
        set clear [first_after $clears $stop]
        if {$clear eq ""} { error "ripple: no CLR after the window that closed at [format %.4g $stop] s" }
        set read [expr {$clear - $read_lead}]

        set expected [lindex [waves::counts_between [list $start $stop] $rising] 0]
        set wraps [lindex [waves::counts_between [list $start $read] $msb_falls] 0]
        set bits {}
        foreach name {v(mon2) v(mon1) v(mon0)} {
            lappend bits [bit $times [waves::column $table $name] $read $vdd $name]
        }
        lassign $bits b2 b1 b0
        set reading [expr {8 * $wraps + 4 * $b2 + 2 * $b1 + $b0}]
        lappend result [dict create start $start stop $stop read $read \
            expected $expected wraps $wraps bits $bits reading $reading]
    }
    return $result
}

# Totals over every window of every table.
proc ripple::summary {windows} {
    set miscounts 0
    set worst 0
    set edges 0
    foreach window $windows {
        set error [expr {abs([dict get $window reading] - [dict get $window expected])}]
        if {$error > 0} { incr miscounts }
        if {$error > $worst} { set worst $error }
        incr edges [dict get $window expected]
    }
    dict create windows [llength $windows] miscounts $miscounts error_max $worst edges $edges
}

proc ripple::main {paths} {
    if {[llength $paths] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set paths [lsort [glob -nocomplain -directory $::env(SIGNOFF_DIR) ripple3_*.txt]]
    }
    if {[llength $paths] == 0} {
        error "ripple: no waveform tables given"
    }
    set all {}
    foreach path $paths {
        foreach window [windows [waves::read $path]] {
            puts [format "* %s: %d edges, read %d (wraps %d, bits %s)" [file tail $path] \
                [dict get $window expected] [dict get $window reading] \
                [dict get $window wraps] [join [dict get $window bits] ""]]
            lappend all $window
        }
    }
    set totals [summary $all]
    foreach name {windows edges miscounts error_max} {
        puts "ripple_$name = [dict get $totals $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

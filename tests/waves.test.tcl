# ------------------------------------------------------------------------------
# waves.test.tcl    Tests of the waveform edge library
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib waves.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-15}} { expr {abs($a - $b) <= $tolerance} }

# sine of 1 GHz sampled every 10 ps up to 3.2 ns: rising zero crossings at 1, 2, 3 ns
proc sine {} {
    set times {}
    set values {}
    for {set step 0} {$step <= 320} {incr step} {
        set time [expr {$step * 10e-12}]
        lappend times $time
        lappend values [expr {sin(2 * acos(-1) * 1e9 * $time)}]
    }
    list $times $values
}

test crossings-rise {rising crossings of a known sine} -body {
    lassign [sine] times values
    set found [waves::crossings $times $values 0.0 rise]
    list [llength $found] [near [lindex $found 0] 1e-9 1e-13] [near [lindex $found 2] 3e-9 1e-13]
} -result {3 1 1}

test crossings-fall {falling crossings sit half a period later} -body {
    lassign [sine] times values
    set found [waves::crossings $times $values 0.0 fall]
    list [llength $found] [near [lindex $found 0] 0.5e-9 1e-13]
} -result {3 1}

test crossings-both {both edges are twice the rising ones} -body {
    lassign [sine] times values
    llength [waves::crossings $times $values 0.0 both]
} -result 6

test crossings-level {a level off zero moves the rising edge later} -body {
    set found [waves::crossings {0 1 2} {0 1 2} 0.5 rise]
    near [lindex $found 0] 0.5 1e-12
} -result 1

test crossings-edge-name {an unknown edge name is refused} -body {
    waves::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test counts {events counted between marks, factor of 2 caught} -body {
    waves::counts_between {0 10 20 30} {1 2 3 11 12 13 14 15 16 21 22}
} -result {3 6 2}

test offsets-both-orders {nearest event wins whatever the order} -body {
    list [waves::offsets {10} {9.0 10.5}] [waves::offsets {10} {10.5 9.0}]
} -result {0.5 0.5}

test offsets-sign {an event after the mark is positive, before is negative} -body {
    list [waves::offsets {10} {10.25}] [waves::offsets {10} {9.75}]
} -result {0.25 -0.25}

test read-table {a wrdata table is read by column name} -body {
    set table [waves::read [file join $cases wrdata_small.txt]]
    list [llength [waves::column $table time]] [expr {[lindex [waves::column $table v(b)] 2] == 0.02}]
} -result {3 1}

test read-garbled {a garbled row fails} -body {
    waves::read [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a short row fails} -body {
    waves::read [file join $cases wrdata_short.txt]
} -returnCodes error -match glob -result {*fields*}

test read-missing {a missing file fails} -body {
    waves::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test read-no-header {a table without its header fails} -body {
    waves::read [file join $cases wrdata_no_header.txt]
} -returnCodes error -match glob -result {*no wrdata header*}

test column-missing {an absent column fails} -body {
    waves::column [dict create time {0 1}] v(x)
} -returnCodes error -match glob -result {*no column*}

cleanupTests

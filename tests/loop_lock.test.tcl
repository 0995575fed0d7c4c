# ------------------------------------------------------------------------------
# loop_lock.test.tcl    Tests of the loop lock decision
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib lock.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-15}} { expr {abs($a - $b) <= $tolerance} }

# ------------------------------------------------------------------------------
# Synthetic edges
# ------------------------------------------------------------------------------
# Twenty REF edges 8 ns apart. DIV edge k lands at REF edge k plus its offset.
# The oscillator gives 32 evenly spaced edges a DIV period, the first a
# quarter of its period after the DIV edge, unless a period is listed in
# counts with another number.

proc edges {offsets {counts {}}} {
    set ref {}
    set div {}
    for {set k 0} {$k < 20} {incr k} {
        set time [expr {$k * 8e-9}]
        lappend ref $time
        lappend div [expr {$time + [lindex $offsets $k]}]
    }
    set osc {}
    for {set k 0} {$k < 19} {incr k} {
        set start [lindex $div $k]
        set length [expr {[lindex $div [expr {$k + 1}]] - $start}]
        set number 32
        if {[dict exists $counts $k]} { set number [dict get $counts $k] }
        for {set j 0} {$j < $number} {incr j} {
            lappend osc [expr {$start + ($j + 0.25) * $length / $number}]
        }
    }
    list $ref $div $osc
}

proc offsets {default {changes {}}} {
    set result [lrepeat 20 $default]
    foreach {index value} $changes { lset result $index $value }
    return $result
}

# ------------------------------------------------------------------------------
# Decision from edges
# ------------------------------------------------------------------------------

test locked {small offsets and 32 periods each are locked at 4 GHz} -body {
    set alternating {}
    for {set k 0} {$k < 20} {incr k} {
        lappend alternating [expr {$k % 2 ? -2e-12 : 3e-12}]
    }
    set result [lock::check {*}[edges $alternating]]
    list [dict get $result locked] [near [dict get $result worst_offset] 3e-12] \
        [lsort -unique [dict get $result counts]] [llength [dict get $result offsets]] \
        [near [dict get $result frequency] 4e9 1e3]
} -result {1 1 32 17 1}

test late-20ps {DIV 20 ps late is not locked, with a positive offset} -body {
    set result [lock::check {*}[edges [offsets 20e-12]]]
    list [dict get $result locked] [near [dict get $result worst_offset] 20e-12]
} -result {0 1}

test early-20ps {DIV 20 ps early is not locked, with a negative offset} -body {
    set result [lock::check {*}[edges [offsets -20e-12]]]
    list [dict get $result locked] [near [dict get $result worst_offset] -20e-12]
} -result {0 1}

test one-late-edge {a single edge 11 ps late in the window breaks lock} -body {
    set result [lock::check {*}[edges [offsets 1e-12 {12 11e-12}]]]
    list [dict get $result locked] [near [dict get $result worst_offset] 11e-12]
} -result {0 1}

test window-edge {an offset just inside the window is locked} -body {
    dict get [lock::check {*}[edges [offsets 9.9e-12]]] locked
} -result 1

test before-window {offsets before the last 16 cycles do not count} -body {
    dict get [lock::check {*}[edges [offsets 0 {0 40e-12 1 30e-12 2 20e-12}]]] locked
} -result 1

test count-31 {a DIV period of 31 oscillator periods is not locked} -body {
    set result [lock::check {*}[edges [offsets 0] {10 31}]]
    list [dict get $result locked] [dict get $result worst_count] \
        [lsearch -all [dict get $result counts] 31]
} -result {0 31 7}

test div-double-rate {a DIV at twice the rate matches every REF edge but fails} -body {
    lassign [edges [offsets 0]] ref div osc
    set double {}
    foreach edge $div { lappend double $edge [expr {$edge + 4e-9}] }
    set result [lock::check $ref $double $osc]
    set halved [lock::check $ref $double $osc -ratio 16]
    list [dict get $result locked] [llength [dict get $result counts]] \
        [dict get $result worst_count] [dict get $halved locked]
} -result {0 32 16 0}

test worst-offset-orders {the worst offset is the same in both orders} -body {
    set first  [lock::check {*}[edges [offsets 0 {8 8e-12 14 -9e-12}]]]
    set second [lock::check {*}[edges [offsets 0 {8 -9e-12 14 8e-12}]]]
    list [near [dict get $first worst_offset] -9e-12] [near [dict get $second worst_offset] -9e-12] \
        [dict get $first locked] [dict get $second locked]
} -result {1 1 1 1}

test worst-count-orders {the worst count is the same in both orders} -body {
    set first  [lock::check {*}[edges [offsets 0] {6 31 12 34}]]
    set second [lock::check {*}[edges [offsets 0] {6 34 12 31}]]
    list [dict get $first worst_count] [dict get $second worst_count]
} -result {34 34}

test worst-plain-orders {worst of two unequal values in both orders} -body {
    list [lock::worst {3 -5}] [lock::worst {-5 3}] [lock::worst {31 33 32} 32]
} -result {-5 -5 31}

test too-few-edges {a run shorter than the window fails} -body {
    lock::check {0 8e-9 16e-9} {0 8e-9 16e-9} {1e-9 2e-9}
} -returnCodes error -match glob -result {*REF edges, need 17*}

test no-div {a run without DIV edges fails} -body {
    lassign [edges [offsets 0]] ref div osc
    lock::check $ref {} $osc
} -returnCodes error -match glob -result {*no DIV edge*}

test bad-option {an unknown option fails} -body {
    lock::check {*}[edges [offsets 0]] -cycle 16
} -returnCodes error -match glob -result {*unknown option*}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

test settled-index {settles at the first edge after the last one outside} -body {
    lassign [edges [offsets 2e-12 {0 50e-12 3 -30e-12 6 12e-12}]] ref div
    lock::settled $ref $div
} -result 7

test settled-order {an early and a late excursion settle alike} -body {
    lassign [edges [offsets 2e-12 {2 -15e-12 5 15e-12}]] ref div
    set first [lock::settled $ref $div]
    lassign [edges [offsets 2e-12 {2 15e-12 5 -15e-12}]] ref div
    list $first [lock::settled $ref $div]
} -result {6 6}

test settled-never {a run whose last edge is outside never settles} -body {
    lassign [edges [offsets 2e-12 {19 20e-12}]] ref div
    lock::settled $ref $div
} -result -1

# ------------------------------------------------------------------------------
# Decision from a file
# ------------------------------------------------------------------------------
# lock_small.txt holds REF edges at 1, 9, 17 and 25 ns, DIV 4 ps late, and an
# oscillator at 250 MHz rising at 2 ns plus multiples of 4 ns, with its
# complement in v(oscb).

test file-known {a small table gives DIV 4 ps late and two periods each} -body {
    set result [lock::measure [file join $cases lock_small.txt] -cycles 2 -ratio 2]
    list [dict get $result locked] [near [dict get $result worst_offset] 4e-12 1e-16] \
        [dict get $result counts]
} -result {1 1 {2 2}}

test file-ratio {the same table fails at the loop ratio} -body {
    dict get [lock::measure [file join $cases lock_small.txt] -cycles 2] locked
} -result 0

test file-differential {an oscillator given as two columns is read as their difference} -body {
    set result [lock::measure [file join $cases lock_small.txt] -cycles 2 -ratio 2 \
        -osc v(osc) -oscb v(oscb)]
    list [dict get $result locked] [dict get $result counts]
} -result {1 {2 2}}

test file-missing {a missing file fails} -body {
    lock::measure [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {*no such file*}

test file-garbled {a garbled file fails} -body {
    lock::measure [file join $cases lock_garbled.txt] -cycles 2 -ratio 2
} -returnCodes error -match glob -result {*not a number*}

test file-column {a missing column fails} -body {
    lock::measure [file join $cases lock_small.txt] -osc v(lp)
} -returnCodes error -match glob -result {*no column*}

cleanupTests

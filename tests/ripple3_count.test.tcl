# ------------------------------------------------------------------------------
# ripple3_count.test.tcl    Tests of the ripple counter check
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ripple3_count.tcl]
set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Synthetic counter
# ------------------------------------------------------------------------------
# Input of 1 GHz, rising differential crossings at whole nanoseconds. Each
# window is {start stop}; CLR follows 5 ns after the window closes. The mode
# sets what the fake counter does: up (right), both (counts both input
# edges), down (counts down) or late (misses the first edge).

proc fake_table {windows mode {step 10e-12}} {
    set vdd 1.2
    set period 1e-9
    set delay 50e-12
    set last [expr {[lindex $windows end 1] + 8e-9}]
    set columns {time v(i) v(ib) v(en) v(clr) v(mon2) v(mon1) v(mon0) v(vdd)}
    foreach name $columns { set data($name) {} }
    for {set index 0} {$index * $step <= $last} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {2 * acos(-1) * $time / $period}]
        set enable 0
        set clear [expr {$time < 0.5e-9}]
        set count 0
        foreach window $windows {
            lassign $window start stop
            set cleared [expr {$stop + 5e-9}]
            if {$time >= $start && $time < $stop} { set enable 1 }
            if {$time >= $cleared && $time < $cleared + 1e-9} { set clear 1 }
            if {$time < $start || $time >= $cleared + $delay} continue
            set until [expr {min($time - $delay, $stop)}]
            set edges 0
            set spacing [expr {$mode eq "both" ? $period / 2 : $period}]
            for {set k [expr {int(ceil($start / $spacing))}]} {$k * $spacing < $until} {incr k} {
                incr edges
            }
            if {$mode eq "late" && $edges > 0} { incr edges -1 }
            set count [expr {$mode eq "down" ? (8 - $edges % 8) % 8 : $edges % 8}]
        }
        lappend data(time) $time
        lappend data(v(i))  [expr {0.9 + 0.15 * sin($phase)}]
        lappend data(v(ib)) [expr {0.9 - 0.15 * sin($phase)}]
        lappend data(v(en)) [expr {$enable * $vdd}]
        lappend data(v(clr)) [expr {$clear * $vdd}]
        lappend data(v(mon2)) [expr {(($count >> 2) & 1) * $vdd}]
        lappend data(v(mon1)) [expr {(($count >> 1) & 1) * $vdd}]
        lappend data(v(mon0)) [expr {($count & 1) * $vdd}]
        lappend data(v(vdd)) $vdd
    }
    set table [dict create]
    foreach name $columns { dict set table $name $data($name) }
    return $table
}

proc readings {windows} {
    lmap window $windows { list [dict get $window expected] [dict get $window reading] }
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test up-counter {a right counter reads every window exactly} -body {
    readings [ripple::windows [fake_table {{1.25e-9 10.25e-9} {16.25e-9 31.25e-9}} up]]
} -result {{9 9} {15 15}}

test whole-wraps {a window of 16 edges ends on a wrap and reads 16} -body {
    readings [ripple::windows [fake_table {{1.25e-9 17.25e-9}} up]]
} -result {{16 16}}

test both-edges {a counter of both input edges reads twice the edges} -body {
    readings [ripple::windows [fake_table {{1.25e-9 10.25e-9}} both]]
} -result {{9 18}}

test down-counter {a down counter is caught} -body {
    dict get [ripple::summary [ripple::windows [fake_table {{1.25e-9 10.25e-9}} down]]] miscounts
} -result 1

test missed-edge {one missed edge is an error of one} -body {
    dict get [ripple::summary [ripple::windows [fake_table {{1.25e-9 10.25e-9}} late]]] error_max
} -result 1

# ------------------------------------------------------------------------------
# Worst of several windows
# ------------------------------------------------------------------------------

test worst-either-order {the largest error wins in either order} -body {
    set a [dict create expected 9 reading 11]
    set b [dict create expected 7 reading 8]
    list [dict get [ripple::summary [list $a $b]] error_max] \
         [dict get [ripple::summary [list $b $a]] error_max] \
         [dict get [ripple::summary [list $a $b]] miscounts]
} -result {2 2 2}

test low-reading {a reading below the edge count is an error too} -body {
    dict get [ripple::summary [list [dict create expected 9 reading 6]]] error_max
} -result 3

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test enable-on-edge {an EN edge on an input edge has no single answer} -body {
    ripple::windows [fake_table {{2.02e-9 10.25e-9}} up]
} -returnCodes error -match glob -result {*within*of an input edge*}

test no-window {a table without a window fails} -body {
    set table [fake_table {{1.25e-9 4.25e-9}} up]
    dict set table v(en) [lmap value [dict get $table v(en)] {expr {0.0}}]
    ripple::windows $table
} -returnCodes error -match glob -result {*no counting window*}

test no-clear {a window with no CLR after it fails} -body {
    set table [fake_table {{1.25e-9 4.25e-9}} up]
    dict set table v(clr) [lmap value [dict get $table v(clr)] {expr {0.0}}]
    ripple::windows $table
} -returnCodes error -match glob -result {*no CLR*}

test mid-level {a bit halfway between the rails fails} -body {
    set table [fake_table {{1.25e-9 4.25e-9}} up]
    dict set table v(mon0) [lmap value [dict get $table v(mon0)] {expr {0.6}}]
    ripple::windows $table
} -returnCodes error -match glob -result {*not a logic level*}

test missing-column {a table without MON2 fails} -body {
    set table [fake_table {{1.25e-9 4.25e-9}} up]
    dict unset table v(mon2)
    ripple::windows $table
} -returnCodes error -match glob -result {*no column v(mon2)*}

test garbled-file {a garbled table fails} -body {
    ripple::main [list [file join $cases ripple3_garbled.txt]]
} -returnCodes error -match glob -result {*not a number*}

test missing-file {a missing table fails} -body {
    ripple::main [list [file join $cases no_such_ripple3.txt]]
} -returnCodes error -match glob -result {*no such file*}

test no-tables {no table at all fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {ripple::main {}} message]
    array set ::env $saved
    list $status $message
} -result {1 {ripple: no waveform tables given}}

cleanupTests

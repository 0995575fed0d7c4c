# ------------------------------------------------------------------------------
# prescaler.test.tcl    Tests of the prescaler bench figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib prescaler.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# edges every second from 0 to last
proc ticks {last} {
    set edges {}
    for {set time 0} {$time <= $last} {incr time} { lappend edges [expr {double($time)}] }
    return $edges
}

# A divider run in units of ns: 1 GHz input, quadrature at 250 MHz with Q
# late by q_late, and DIV rising at the times given.
proc run_table {q_late div_rises stop} {
    set pi [expr {acos(-1)}]
    set columns {time vin v(lp) v(i) v(ib) v(q) v(qb) v(div)}
    foreach name $columns { set data($name) {} }
    for {set step 0} {$step * 0.02e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.02e-9}]
        set phase [expr {2 * $pi * 0.25e9 * $time}]
        set lag [expr {2 * $pi * 0.25e9 * ($time - 1e-9 - $q_late)}]
        lappend data(time) $time
        lappend data(vin) [expr {sin(2 * $pi * 1e9 * $time)}]
        lappend data(v(lp)) [expr {1.2 + 0.5 * sin(2 * $pi * 1e9 * $time)}]
        lappend data(v(i)) [expr {1.0 + 0.2 * sin($phase)}]
        lappend data(v(ib)) [expr {1.0 - 0.2 * sin($phase)}]
        lappend data(v(q)) [expr {1.0 + 0.2 * sin($lag)}]
        lappend data(v(qb)) [expr {1.0 - 0.2 * sin($lag)}]
        set level 0.0
        foreach rise $div_rises {
            if {$time >= $rise && $time < $rise + 2e-9} { set level 1.2 }
        }
        lappend data(v(div)) $level
    }
    set table [dict create]
    foreach name $columns { dict set table $name $data($name) }
    return $table
}

# ------------------------------------------------------------------------------
# Count check
# ------------------------------------------------------------------------------

test count-right {periods of exactly N input periods are no miscount} -body {
    set check [prescaler::count_check [ticks 130] {0.5 32.5 64.5 96.5} 32 0 120]
    list [dict get $check periods] [dict get $check miscounts]
} -result {3 0}

test count-long {a period of N + 1 is a miscount} -body {
    dict get [prescaler::count_check [ticks 130] {0.5 32.5 65.5 97.5} 32 0 120] miscounts
} -result 1

test count-half {the wrong modulus, a factor of 2, fails every period} -body {
    dict get [prescaler::count_check [ticks 130] {0.5 32.5 64.5 96.5} 16 0 120] miscounts
} -result 4

test count-extra-edge {a glitch splits a period into two miscounts} -body {
    dict get [prescaler::count_check [ticks 130] {0.5 32.5 40.5 64.5 96.5} 32 0 120] miscounts
} -result 2

test count-stops {periods missing after the divider stops are miscounts} -body {
    set check [prescaler::count_check [ticks 200] {0.5 32.5} 32 0 200]
    list [dict get $check periods] [dict get $check miscounts]
} -result {1 5}

test count-dead {a divider that never moves is no pass} -body {
    set check [prescaler::count_check [ticks 200] {} 32 0 200]
    list [dict get $check periods] [dict get $check miscounts]
} -result {0 6}

test count-start {edges before start are not judged} -body {
    dict get [prescaler::count_check [ticks 130] {0.5 5.5 32.5 64.5 96.5} 32 20 120] periods
} -result 2

test count-no-input {a run without input edges fails} -body {
    prescaler::count_check {5.0} {0.5 32.5} 32 0 120
} -returnCodes error -match glob -result {*fewer than two input edges*}

test count-garbled {a garbled edge fails} -body {
    prescaler::count_check [ticks 130] {0.5 x32 64.5} 32 0 120
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# Quadrature skew
# ------------------------------------------------------------------------------

proc phases {q_late qb_late} {
    set i_rise {}; set q_rise {}; set i_fall {}; set q_fall {}
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set base [expr {$cycle * 4e-9}]
        lappend i_rise $base
        lappend q_rise [expr {$base + 1e-9 + $q_late}]
        lappend i_fall [expr {$base + 2e-9}]
        lappend q_fall [expr {$base + 3e-9 + $qb_late}]
    }
    list $i_rise $q_rise $i_fall $q_fall
}

test skew-ideal {ideal quadrature has no skew} -body {
    near [prescaler::quadrature_skew {*}[phases 0 0]] 0 1e-15
} -result 1

test skew-known {Q late by 2 ps gives 2 ps} -body {
    near [prescaler::quadrature_skew {*}[phases 2e-12 0]] 2e-12 1e-16
} -result 1

test skew-worst-both-orders {the larger error wins whichever phase carries it} -body {
    list [near [prescaler::quadrature_skew {*}[phases 2e-12 5e-12]] 5e-12 1e-16] \
         [near [prescaler::quadrature_skew {*}[phases 5e-12 2e-12]] 5e-12 1e-16]
} -result {1 1}

test skew-sign {an early Q counts as much as a late one} -body {
    near [prescaler::quadrature_skew {*}[phases -3e-12 0]] 3e-12 1e-16
} -result 1

test skew-missing {a phase without crossings fails} -body {
    lassign [phases 0 0] i_rise q_rise i_fall q_fall
    prescaler::quadrature_skew $i_rise {} $i_fall $q_fall
} -returnCodes error -match glob -result {*no crossing*}

test skew-short {fewer than two rising edges of I fail} -body {
    prescaler::quadrature_skew {0.0} {1e-9} {2e-9} {3e-9}
} -returnCodes error -match glob -result {*fewer than two*}

# ------------------------------------------------------------------------------
# Swing and tank
# ------------------------------------------------------------------------------

test amplitude {half the peak-to-peak} -body {
    prescaler::amplitude {0.7 1.7 1.2 0.9}
} -result 0.5

test window-empty {a window without samples fails} -body {
    prescaler::window {0 1 2} {5 6 7} 10 20
} -returnCodes error -match glob -result {*fewer than two samples*}

test tank-resistance {the coil alone gives 442 ohm at 4 GHz, Q 11} -body {
    near [expr {2 * 0.5 / [prescaler::tank_current 4e9 11 0.5]}] 442.3 0.5
} -result 1

test tank-capacitance {about 0.99 pF less 25 fF tunes the tank to 4 GHz} -body {
    near [prescaler::tank_capacitance 4e9] 964.5e-15 0.5e-15
} -result 1

# ------------------------------------------------------------------------------
# Figures of a whole run
# ------------------------------------------------------------------------------

test figures-known {a clean run with Q 10 ps late} -body {
    set table [run_table 10e-12 {0.3e-9 4.3e-9 8.3e-9 12.3e-9 16.3e-9} 18e-9]
    set figures [prescaler::divider_figures $table 1.2 4 0 18e-9]
    list [dict get $figures miscounts] [dict get $figures periods] \
         [near [dict get $figures skew] 10e-12 0.5e-12] [near [dict get $figures swing] 0.5 1e-3]
} -result {0 4 1 1}

test figures-miscount {one period of five input periods is found} -body {
    set table [run_table 0 {0.3e-9 4.3e-9 9.3e-9 13.3e-9} 16e-9]
    dict get [prescaler::divider_figures $table 1.2 4 0 16e-9] miscounts
} -result 1

test figures-missing-column {a table without DIV fails} -body {
    set table [dict remove [run_table 0 {0.3e-9} 8e-9] v(div)]
    prescaler::divider_figures $table 1.2 4 0 8e-9
} -returnCodes error -match glob -result {*no column*}

# ------------------------------------------------------------------------------
# C0 launch sweep
# ------------------------------------------------------------------------------

# F4 with the given periods in ns and a copy delayed by shift, 1 GHz input
proc launch_table {periods shift} {
    set rises {1e-9}
    foreach period $periods { lappend rises [expr {[lindex $rises end] + $period * 1e-9}] }
    set columns {time v(f4) v(f4late)}
    foreach name $columns { set data($name) {} }
    set stop [expr {[lindex $rises end] + 2e-9}]
    for {set step 0} {$step * 0.01e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.01e-9}]
        lappend data(time) $time
        foreach {name offset} [list v(f4) 0.0 v(f4late) $shift] {
            set level 0.0
            foreach rise $rises {
                if {$time >= $rise + $offset && $time < $rise + $offset + 1e-9} { set level 1.2 }
            }
            lappend data($name) $level
        }
    }
    set table [dict create]
    foreach name $columns { dict set table $name $data($name) }
    return $table
}

test launch-good {five periods of five input periods pass} -body {
    set run [prescaler::launch_run [launch_table {5 5 5 5 5 5} 0.3e-9] 1e9 1.2 0]
    list [dict get $run good] [dict get $run count] [near [dict get $run shift] 0.3e-9 0.02e-9]
} -result {1 6 1}

test launch-extra-pulse {an extra F4 edge is a miss} -body {
    dict get [prescaler::launch_run [launch_table {5 5 2 3 5 5 5} 0.3e-9] 1e9 1.2 0] good
} -result 0

test launch-slip {a period of four input periods, a lost step, is a miss} -body {
    dict get [prescaler::launch_run [launch_table {5 5 4 6 5 5} 0.3e-9] 1e9 1.2 0] good
} -result 0

test launch-short {fewer than five periods are no pass} -body {
    dict get [prescaler::launch_run [launch_table {5 5 5} 0.3e-9] 1e9 1.2 0] good
} -result 0

test window-around-zero {the passing stretch that holds the design launch} -body {
    set verdicts {}
    foreach shift {-0.03 -0.02 -0.01 0.0 0.01 0.02 0.03 0.04 0.05} good {0 1 1 1 1 1 1 0 1} {
        lappend verdicts [expr {$shift * 1e-9}] $good
    }
    lmap value [prescaler::launch_window $verdicts 1e-9 0.01e-9] { format %.0f [expr {$value * 1e12}] }
} -result {-20 30}

test window-wraps {shifts near a whole period count as early launches} -body {
    set verdicts [list 0.995e-9 1 0.985e-9 1 0.005e-9 1 0.015e-9 1 0.5e-9 1]
    lmap value [prescaler::launch_window $verdicts 1e-9 0.01e-9] { format %.0f [expr {$value * 1e12}] }
} -result {-15 15}

test window-design-misses {no stretch when the design launch itself misses} -body {
    prescaler::launch_window [list 0.0 0 0.2e-9 1 0.21e-9 1] 1e-9 0.01e-9
} -result {}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

test cells-uncomment {a top-level xschem netlist becomes a subckt} -setup {
    set saved $prescaler::root
    set prescaler::root [makeDirectory fake_root]
    file mkdir [file join $prescaler::root build cells]
    prescaler::spill [file join $prescaler::root build cells cellx.spice] \
        "** sch_path: cellx.sch\n**.subckt cellx A B\nR1 A B 1k\n**.ends\n.end\n"
} -body {
    set text [prescaler::cells cellx]
    list [regexp -line {^\.subckt cellx A B$} $text] [regexp -line {^\.ends$} $text] \
         [regexp -line {^\.end$} $text]
} -cleanup {
    set prescaler::root $saved
    removeDirectory fake_root
} -result {1 1 0}

test cells-as-subckt {a netlist already written as a subckt is kept} -setup {
    set saved $prescaler::root
    set prescaler::root [makeDirectory subckt_root]
    file mkdir [file join $prescaler::root build cells]
    prescaler::spill [file join $prescaler::root build cells celly.spice] \
        "** sch_path: celly.sch\n.subckt celly A B\nR1 A B 1k\n.ends\n"
} -body {
    set text [prescaler::cells celly]
    list [regexp -line {^\.subckt celly A B$} $text] [regexp -line {^\.ends$} $text]
} -cleanup {
    set prescaler::root $saved
    removeDirectory subckt_root
} -result {1 1}

test cells-missing {a cell without a netlist fails} -setup {
    set saved $prescaler::root
    set prescaler::root [makeDirectory empty_root]
} -body {
    prescaler::cells nosuchcell
} -cleanup {
    set prescaler::root $saved
    removeDirectory empty_root
} -returnCodes error -match glob -result {*no netlist*}

test header-unknown {an unknown corner fails} -body {
    prescaler::header fast_hot
} -returnCodes error -match glob -result {*unknown corner*}

cleanupTests

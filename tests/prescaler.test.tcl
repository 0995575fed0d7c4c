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

proc table_of {columns} {
    set table [dict create]
    foreach {name values} $columns { dict set table $name $values }
    return $table
}

# A divider run in units of ns: 1 GHz input, quadrature at 250 MHz with Q
# late by q_late, and DIV rising at the times given. F4 follows I through
# the I amplifier 0.1 ns late, and that amplifier stays selected, so the
# run holds no phase step. MC rises 0.95 ns before the F4 fall at 6.1 ns.
proc run_table {q_late div_rises stop} {
    set pi [expr {acos(-1)}]
    set columns {time vin v(lp) v(i) v(ib) v(q) v(qb) v(div) v(f4) en_i en_q out_i out_q pol_i pol_q mc}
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
        lappend data(out_i) [expr {sin($phase) > 0 ? 1.2 : 0.0}]
        lappend data(v(f4)) [expr {sin($phase - 2 * $pi * 0.25e9 * 0.1e-9) > 0 ? 1.2 : 0.0}]
        lappend data(out_q) [expr {sin($lag) > 0 ? 1.2 : 0.0}]
        lappend data(en_i) 1.2
        lappend data(en_q) 0.0
        lappend data(pol_i) 0.0
        lappend data(pol_q) 0.0
        lappend data(mc) [expr {$time > 5.15e-9 && $time < 9.15e-9 ? 1.2 : 0.0}]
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
# Oscillator band
# ------------------------------------------------------------------------------

# LP and LN of a tank at frequency with a swing a side, 1 ps steps to 4 ns
proc tank_table {frequency swing} {
    set pi [expr {acos(-1)}]
    set times {}
    set plus {}
    set minus {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-12}]
        set wave [expr {$swing * sin(2 * $pi * $frequency * $time + 0.3)}]
        lappend times $time
        lappend plus [expr {1.2 + $wave}]
        lappend minus [expr {1.2 - $wave}]
    }
    table_of [list time $times v(lp) $plus v(ln) $minus]
}

# Band frequencies of a tank whose capacitance falls linearly with the band
proc tuning {bands} {
    set pi [expr {acos(-1)}]
    set readings {}
    foreach band $bands {
        dict set readings $band [expr {1.0 / (2 * $pi * sqrt(1.6e-9 * (1.2375e-12 - $band * 0.02e-12)))}]
    }
    return $readings
}

test tank-reading-known {a 4 GHz tank with 0.45 V a side} -body {
    set reading [prescaler::tank_reading [tank_table 4e9 0.45]]
    list [near [dict get $reading frequency] 4e9 1e6] [near [dict get $reading swing] 0.45 1e-3]
} -result {1 1}

test tank-reading-dead {a tank that makes no periods fails} -body {
    prescaler::tank_reading [tank_table 0.3e9 0.45]
} -returnCodes error -match glob -result {*fewer than two periods*}

test band-below {below the lowest band the lowest is taken} -body {
    prescaler::next_band [tuning {0 15}] 3.5e9 0 15
} -result {done 0}

test band-above {above the highest band the highest is taken} -body {
    prescaler::next_band [tuning {0 15}] 4.2e9 0 15
} -result {done 15}

test band-interpolated {interpolation in 1/f^2 names band 10 for 3.9 GHz, where f alone gives 9} -body {
    prescaler::next_band [tuning {0 15}] 3.9e9 0 15
} -result {read 10}

test band-accepted {a read band within half a step is taken} -body {
    prescaler::next_band [tuning {0 10 15}] 3.9e9 0 15
} -result {done 10}

test band-nearer-both-orders {between neighbours the nearer one is taken} -body {
    set readings [tuning {0 9 10 15}]
    list [prescaler::next_band $readings 3.872e9 0 15] [prescaler::next_band $readings 3.903e9 0 15]
} -result {{done 9} {done 10}}

test band-garbled {a garbled reading fails} -body {
    prescaler::next_band {0 3.6e9 15 x4.1e9} 3.9e9 0 15
} -returnCodes error -match glob -result {*garbled*}

test band-missing-end {an end band not read fails} -body {
    prescaler::next_band {0 3.6e9 8 3.8e9} 3.9e9 0 15
} -returnCodes error -match glob -result {*not been read*}

test band-not-rising {frequencies that fall with the band fail} -body {
    prescaler::next_band {0 4.1e9 15 3.6e9} 3.9e9 0 15
} -returnCodes error -match glob -result {*do not rise*}

# ------------------------------------------------------------------------------
# Phase steps
# ------------------------------------------------------------------------------

test value-at {linear between samples} -body {
    list [waves::value_at {0 1 2} {0.0 1.0 4.0} 1.5] [waves::value_at {0 1 2} {0.0 1.0 4.0} 0.25]
} -result {2.5 0.25}

test value-at-outside {a time outside the table fails} -body {
    waves::value_at {0 1 2} {0.0 1.0 4.0} 3
} -returnCodes error -match glob -result {*outside*}

test value-at-garbled {unequal columns fail} -body {
    waves::value_at {0 1 2} {0.0 1.0} 1
} -returnCodes error -match glob -result {*one value each*}

# Enables, outputs and polarities held at the given levels over 0 to 3 ns
proc level_table {levels} {
    set columns [list time {0.0 3e-9}]
    foreach {name level} $levels { lappend columns $name [list $level $level] }
    table_of $columns
}

# The amplifier shows its own phase with the polarity high, the complement
# with it low, as the switch pairs of phasesel are wired.
test phases-each {each amplifier and polarity names its phase} -body {
    set result {}
    foreach {amplifier polarity} {i 0 q 0 i 1.2 q 1.2} {
        set other [expr {$amplifier eq "i" ? "q" : "i"}]
        set table [level_table [list en_$amplifier 1.2 out_$amplifier 1.2 pol_$amplifier $polarity \
            en_$other 0.0 out_$other 1.2 pol_$other 0.0]]
        lappend result [prescaler::phases $table {1e-9} 1.2]
    }
    set result
} -result {2 3 0 1}

test phases-ambiguous {two enabled and high amplifiers name no phase} -body {
    prescaler::phases [level_table {en_i 1.2 out_i 1.2 pol_i 0 en_q 1.2 out_q 1.2 pol_q 0}] {1e-9} 1.2
} -result {{}}

test phases-missing {a table without the enables fails} -body {
    prescaler::phases [level_table {out_i 1.2 out_q 0 pol_i 0 pol_q 0}] {1e-9} 1.2
} -returnCodes error -match glob -result {*no column*}

test steps-known {steps by one, holds and wrong turns} -body {
    prescaler::steps {0 0 1 2 0 3 0 {} 1}
} -result {1 0 2 1 5 3}

# F4 rises every 5 ns in steps, with extra ps on each step type
proc pattern_rises {extra} {
    set rises {0.0}
    set steps {}
    for {set index 0} {$index < 8} {incr index} {
        set step [expr {$index % 4}]
        lappend rises [expr {[lindex $rises end] + 5e-9 + [lindex $extra $step] * 1e-12}]
        lappend steps $index $step
    }
    list $rises $steps
}

test pattern-known {deviations from the mean over the four steps} -body {
    lassign [pattern_rises {1.0 0.0 0.0 -1.0}] rises steps
    set pattern [prescaler::step_pattern $rises $steps]
    list [lmap value [dict get $pattern deviations] { format %.2f [expr {$value * 1e12}] }] \
         [format %.2f [expr {[dict get $pattern spread] * 1e12}]]
} -result {{1.00 0.00 0.00 -1.00} 2.00}

test pattern-both-orders {the spread is the same whichever step is long} -body {
    set spreads {}
    foreach extra {{2.0 0.0 0.5 0.0} {0.0 0.5 0.0 2.0}} {
        lassign [pattern_rises $extra] rises steps
        lappend spreads [format %.2f [expr {[dict get [prescaler::step_pattern $rises $steps] spread] * 1e12}]]
    }
    set spreads
} -result {2.00 2.00}

test pattern-missing-step {a step type that never occurs fails} -body {
    lassign [pattern_rises {0 0 0 0}] rises steps
    prescaler::step_pattern $rises [lrange $steps 0 5]
} -returnCodes error -match glob -result {*no F4 period holds step 3*}

# One step from I to Q at F4 edge 1 (1 GHz input, ns): F4 rises at -2.0,
# 2.0 and 7.0. I rises at 1.8, falls at 3.8 and rises again at 5.8 at
# div2ms, and its amplifier follows 0.05 ns late when rising and 0.1 ns late
# when falling, so I leaves the gate at 3.9 and comes back at 5.85. The Q
# enable rises at make, the I enable falls at the first of breaks after it.
proc lead_edges {make breaks {make_i 0.5}} {
    dict create \
        make_i [list [expr {$make_i * 1e-9}]] \
        make_q [list [expr {$make * 1e-9}]] \
        break_i [lmap time $breaks { expr {$time * 1e-9} }] \
        break_q {-1e-9} \
        out_rise_i {-2.15e-9 1.85e-9 5.85e-9} \
        out_rise_q {-1.15e-9 2.85e-9 6.85e-9} \
        out_fall_i {-0.1e-9 3.9e-9 7.9e-9} \
        out_fall_q {0.9e-9 4.9e-9 8.9e-9} \
        rise_0 {-2.2e-9 1.8e-9 5.8e-9} \
        fall_0 {-0.2e-9 3.8e-9 7.8e-9} \
        rise_1 {-1.2e-9 2.8e-9 6.8e-9} \
        fall_1 {0.8e-9 4.8e-9 8.8e-9} \
        rise_2 {-0.2e-9 3.8e-9 7.8e-9} \
        fall_2 {1.8e-9 5.8e-9} \
        rise_3 {0.8e-9 4.8e-9} \
        fall_3 {2.8e-9 6.8e-9}
}

proc leads_ns {leads} {
    lmap pair $leads { lmap value $pair { format %.3f [expr {$value * 1e9}] } }
}

test lead-known {make at 3.0 and break at 3.5 against I leaving at 3.9 and returning at 5.85} -body {
    leads_ns [prescaler::transfer_leads {-2e-9 2e-9 7e-9} {1 0} [lead_edges 3.0 {3.5}]]
} -result {{0.900 2.350}}

test lead-late-make {a make after the old phase fell gives a negative make lead} -body {
    leads_ns [prescaler::transfer_leads {-2e-9 2e-9 7e-9} {1 0} [lead_edges 4.2 {3.5 4.5}]]
} -result {{-0.300 1.350}}

test lead-late-break {a break after the old phase returned gives a negative break lead} -body {
    leads_ns [prescaler::transfer_leads {-2e-9 2e-9 7e-9} {1 0} [lead_edges 3.0 {6.0}]]
} -result {{0.900 -0.150}}

test lead-right-amplifier {the new amplifier's make counts, not the old one's} -body {
    leads_ns [prescaler::transfer_leads {-2e-9 2e-9 7e-9} {1 0} [lead_edges 3.0 {3.5} 3.4]]
} -result {{0.900 2.350}}

test lead-no-make {a step without a make fails} -body {
    prescaler::transfer_leads {-2e-9 2e-9 7e-9} {1 0} [lead_edges 9.0 {3.5}]
} -returnCodes error -match glob -result {*no make*}

test lead-no-break {a step without a break after its make fails} -body {
    prescaler::transfer_leads {-2e-9 2e-9 7e-9} {1 0} [lead_edges 3.0 {2.5}]
} -returnCodes error -match glob -result {*no break*}

test lead-first-edge {a step at the first F4 edge fails} -body {
    prescaler::transfer_leads {2e-9 7e-9} {0 0} [lead_edges 3.0 {3.5}]
} -returnCodes error -match glob -result {*no earlier edge*}

test worst-both-orders {the smallest lead wins in either order, make or break} -body {
    set result {}
    foreach leads {{{0.9 2.3} {0.5 3.0}} {{0.5 3.0} {0.9 2.3}} {{0.9 0.2} {0.5 3.0}} {{0.5 3.0} {0.9 0.2}}} {
        lappend result [dict get [prescaler::worst_leads $leads] margin]
    }
    set result
} -result {0.5 0.5 0.2 0.2}

test worst-empty {no leads fail} -body {
    prescaler::worst_leads {}
} -returnCodes error -match glob -result {*no leads*}

# ------------------------------------------------------------------------------
# Figures of a whole run
# ------------------------------------------------------------------------------

test figures-known {a clean run with Q 10 ps late} -body {
    set table [run_table 10e-12 {0.3e-9 4.3e-9 8.3e-9 12.3e-9 16.3e-9} 18e-9]
    set figures [prescaler::divider_figures $table 1.2 4 0 18e-9]
    list [dict get $figures miscounts] [dict get $figures periods] \
         [near [dict get $figures skew] 10e-12 0.5e-12] [near [dict get $figures swing] 0.5 1e-3] \
         [dict get $figures steps] [dict get $figures unknown] [dict exists $figures margin] \
         [near [dict get $figures setup] 0.95e-9 0.02e-9]
} -result {0 4 1 1 0 0 0 1}

test figures-miscount {one period of five input periods is found} -body {
    set table [run_table 0 {0.3e-9 4.3e-9 9.3e-9 13.3e-9} 16e-9]
    dict get [prescaler::divider_figures $table 1.2 4 0 16e-9] miscounts
} -result 1

test figures-missing-column {a table without DIV fails} -body {
    set table [dict remove [run_table 0 {0.3e-9} 8e-9] v(div)]
    prescaler::divider_figures $table 1.2 4 0 8e-9
} -returnCodes error -match glob -result {*no column*}

# ------------------------------------------------------------------------------
# Launch sweep
# ------------------------------------------------------------------------------

# F4 rises after the given periods in ns, 1 GHz input, stepping its phase
# on every period of five input periods.
proc sweep_edges {periods} {
    set rises {1e-9}
    set phases {0}
    foreach period $periods {
        lappend rises [expr {[lindex $rises end] + $period * 1e-9}]
        lappend phases [expr {($period == 5 ? [lindex $phases end] + 1 : [lindex $phases end]) % 4}]
    }
    list $rises $phases
}

test sweep-good {steps of five input periods pass} -body {
    set run [prescaler::sweep_run {*}[sweep_edges {5 5 5 5 5 5 5}] 1e9 0]
    list [dict get $run good] [dict get $run steps] [format %.2f [dict get $run shortest]]
} -result {1 7 5.00}

test sweep-extra-pulse {an extra F4 edge is a miss} -body {
    dict get [prescaler::sweep_run {*}[sweep_edges {5 5 2 3 5 5 5 5}] 1e9 0] good
} -result 0

test sweep-lost-step {a period of four input periods, a step lost, is a miss} -body {
    dict get [prescaler::sweep_run {*}[sweep_edges {5 5 4 5 5 5 5}] 1e9 0] good
} -result 0

test sweep-short {fewer than six steps are no pass} -body {
    dict get [prescaler::sweep_run {*}[sweep_edges {5 5 5}] 1e9 0] good
} -result 0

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

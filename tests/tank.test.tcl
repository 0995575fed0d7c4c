# ------------------------------------------------------------------------------
# tank.test.tcl    Tests of the fine-code and oscillator readings
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib tank.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# crossings of a square-ish wave of frequency f: rising at k/f, falling half a
# period later plus skew
proc edges {frequency count {skew 0.0} {offset 0.0}} {
    set rising {}
    set falling {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rising  [expr {$offset + $k / $frequency}]
        lappend falling [expr {$offset + ($k + 0.5) / $frequency + $skew}]
    }
    list $rising $falling
}

# ------------------------------------------------------------------------------
# Code to pins
# ------------------------------------------------------------------------------

test bits-ends {codes 0 and 127} -body {
    list [tank::bits 0] [tank::bits 127]
} -result {{0 0 0 0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1 1 1 1}}

test bits-carry {T0 turns on at 16 and T6 at 112, binary part clears} -body {
    list [tank::bits 15] [tank::bits 16] [tank::bits 112]
} -result {{0 0 0 0 0 0 0 1 1 1 1} {0 0 0 0 0 0 1 0 0 0 0} {1 1 1 1 1 1 1 0 0 0 0}}

test bits-order {T6 comes first and F0 last} -body {
    list [tank::bits 97] [tank::bits 33]
} -result {{0 1 1 1 1 1 1 0 0 0 1} {0 0 0 0 0 1 1 0 0 0 1}}

test bits-range {a code outside 0 to 127 is refused} -body {
    tank::bits 128
} -returnCodes error -match glob -result {*0 to 127*}

test bits-garbled {a code that is not an integer is refused} -body {
    tank::bits 3.5
} -returnCodes error -match glob -result {*integer*}

# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

test sequence-times {switches and stop of a three-code sequence} -body {
    set plan [tank::sequence {0 5 16} 1e-9 2e-9 0.1e-9 1.2]
    list [dict get $plan switches] [dict get $plan stop]
} -result {{1e-09 3e-09} 5e-09}

test sequence-pins {F0 rises at the first switch and falls at the second, T0 rises at the second} -body {
    set plan [tank::sequence {0 5 16} 1e-9 2e-9 0.1e-9 1.2]
    list [dict get $plan pwl f0] [dict get $plan pwl t0]
} -result {{0 0.0 1e-09 0.0 1.1e-09 1.2 3e-09 1.2 3.1e-09 0.0} {0 0.0 1e-09 0.0 1.1e-09 0.0 3e-09 0.0 3.1e-09 1.2}}

test sequence-short {one code is no sequence} -body {
    tank::sequence {64} 1e-9 1e-9 1e-11 1.2
} -returnCodes error -match glob -result {*at least two codes*}

# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

test frequency-known {4 GHz edges read as 4 GHz, not 2 or 8} -body {
    lassign [edges 4e9 12] rising falling
    near [tank::frequency $rising $falling 0.1e-9 2.2e-9] 4e9 1.0
} -result 1

test frequency-half {2 GHz edges read as 2 GHz} -body {
    lassign [edges 2e9 12] rising falling
    near [tank::frequency $rising $falling 0.1e-9 4.2e-9] 2e9 1.0
} -result 1

test frequency-skew {falling edges 3 ps late do not move the reading} -body {
    lassign [edges 4e9 12 3e-12] rising falling
    near [tank::frequency $rising $falling 0.1e-9 0.7e-9] 4e9 1.0
} -result 1

test frequency-first-falling {a window that opens on a falling edge reads the same} -body {
    lassign [edges 4e9 12 3e-12] rising falling
    near [tank::frequency $rising $falling 0.2e-9 0.8e-9] 4e9 1.0
} -result 1

test frequency-sine {a 4 GHz sine with an offset, through the wrdata reader} -body {
    lassign [tank::crossings [file join $cases tank_sine.txt]] rising falling
    near [tank::frequency $rising $falling 0.5e-9 1.9e-9] 4e9 2e3
} -result 1

test frequency-few {fewer than four crossings in the window fail} -body {
    lassign [edges 4e9 12] rising falling
    tank::frequency $rising $falling 0.1e-9 0.4e-9
} -returnCodes error -match glob -result {*fewer than 4*}

test frequency-alternation {two rising edges in a row fail} -body {
    tank::frequency {1e-9 1.25e-9 1.5e-9} {1.1e-9} 0.9e-9 2e-9
} -returnCodes error -match glob -result {*alternate*}

test crossings-no-column {a table without vd fails} -body {
    set path [makeFile "time v(lp)\n0 0\n1e-12 1" tank_novd.txt]
    tank::crossings $path
} -cleanup {
    removeFile tank_novd.txt
} -returnCodes error -match glob -result {*no column vd*}

# ------------------------------------------------------------------------------
# Step ratios
# ------------------------------------------------------------------------------

test ratios-known {steps against the mean step of the range} -body {
    tank::ratios {0 1 2 126 127} {0.0 1.0 3.0 125.0 127.0}
} -result {{0 1.0} {1 2.0} {126 2.0}}

test ratios-skip {pairs that are not consecutive are no steps} -body {
    tank::ratios {0 15 16 127} {0.0 15.0 15.5 127.0}
} -result {{15 0.5}}

test ratios-fold {a falling step gives a negative ratio} -body {
    tank::ratios {0 63 64 127} {0.0 63.0 62.0 127.0}
} -result {{63 -1.0}}

test ratios-no-end {the mean step needs code 127} -body {
    tank::ratios {0 1} {0.0 1.0}
} -returnCodes error -match glob -result {*code 127*}

test ratios-falling-range {a range that does not rise is refused} -body {
    tank::ratios {0 1 127} {127.0 126.0 0.0}
} -returnCodes error -match glob -result {*does not rise*}

test ratios-garbled {a reading that is not a number is refused} -body {
    tank::ratios {0 1 127} {0.0 nan 127.0}
} -returnCodes error -match glob -result {*not a number*}

test ratios-lengths {codes and readings must pair up} -body {
    tank::ratios {0 1 127} {0.0 1.0}
} -returnCodes error -match glob -result {*against*}

test mean-step {mean step of the range} -body {
    tank::mean_step {0 64 127} {100.0 164.0 354.0}
} -result 2.0

test extremes-both-orders {the smallest and largest do not depend on order} -body {
    list [tank::extremes {{0 0.9} {1 1.2} {2 0.7}}] [tank::extremes {{2 0.7} {1 1.2} {0 0.9}}]
} -result {{2 0.7 1 1.2} {2 0.7 1 1.2}}

test extremes-empty {no steps fail} -body {
    tank::extremes {}
} -returnCodes error -match glob -result {*no steps*}

# ------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------

test overlaps-known {overlap as a share of the band step} -body {
    tank::overlaps {0.0 10.0 30.0} {20.0 25.0 40.0}
} -result {100.0 -25.0}

test overlaps-gain {a fine gain of 0.7 shortens the top of each band} -body {
    tank::overlaps {0.0 10.0} {20.0 25.0} 0.7
} -result 40.0

test overlaps-order {bands that do not rise are refused} -body {
    tank::overlaps {10.0 0.0} {20.0 15.0}
} -returnCodes error -match glob -result {*does not lie above*}

test overlaps-lengths {both ends of every band are needed} -body {
    tank::overlaps {0.0 10.0 20.0} {15.0 25.0}
} -returnCodes error -match glob -result {*same number*}

# ------------------------------------------------------------------------------
# Run lines of the osc deck
# ------------------------------------------------------------------------------

test runs-read {every run's swing and stress} -body {
    set runs [tank::read_runs [file join $cases osc_runs.txt] {settle band8 band7}]
    dict get $runs band7
} -result {0.49 0.52 1.50}

test runs-missing {a run without a line fails} -body {
    tank::read_runs [file join $cases osc_runs.txt] {settle band8 band7 band6}
} -returnCodes error -match glob -result {*no line for run band6*}

test runs-extra {a line for a run that was not made fails} -body {
    tank::read_runs [file join $cases osc_runs.txt] {settle band8}
} -returnCodes error -match glob -result {*3 runs, not 2*}

test runs-garbled {a value that is not a number fails} -body {
    tank::read_runs [file join $cases osc_runs_garbled.txt] {settle band8}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

# ------------------------------------------------------------------------------
# loop_run.test.tcl    Tests of the transistor loop bench helpers
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loop_run.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# tuning laws: 40 MHz a band and 1 (or 2) MHz a fine step from 3.62 GHz
proc law {step band fine} { expr {3.62e9 + 40e6 * $band + $step * $fine} }
proc falling {band fine} { expr {4.2e9 - 1e6 * $fine} }

test bits {code bits, most significant first} -body {
    list [loop::bits 8 4] [loop::bits 60 7] [loop::bits 1 2]
} -result {{1 0 0 0} {0 1 1 1 1 0 0} {0 1}}

test search-known {band and fine code of a known law} -body {
    set found [loop::search {law 1e6} 4e9]
    list [dict get $found band] [dict get $found fine] [near [dict get $found frequency] 4e9 1]
} -result {8 60 1}

test search-slope {a fine step twice as large moves band and code} -body {
    set found [loop::search {law 2e6} 4e9]
    list [dict get $found band] [dict get $found fine]
} -result {6 70}

test search-falling {a fine bank that lowers the frequency is refused} -body {
    loop::search falling 4e9
} -returnCodes error -match glob -result {*does not raise*}

test search-clamp {a target past the top band ends at the top fine code} -body {
    set found [loop::search {law 1e6} 5e9]
    list [dict get $found band] [dict get $found fine]
} -result {15 127}

test early-reference {the first source holds edges 0 to count-1, 50 ps ramps} -body {
    set text [loop::early_reference 2 8e-9 1.2]
    list [regexp {9\.750000e-10 0} $text] [regexp {1\.025000e-09 1.2} $text] [regexp {9\.025000e-09 1.2} $text] [regexp {1\.7025} $text]
} -result {1 1 1 0}

test straps {straps carry band, fine, gear and program, most significant first} -body {
    set text [loop::straps [dict create vdd 1.2 band 9 fine 65 gear 1 program 7 swallow 4]]
    list [regexp -line {^vpc3 pc3 0 1.2$} $text] [regexp -line {^vpc1 pc1 0 0.0$} $text] \
        [regexp -line {^vpf6 pf6 0 1.2$} $text] [regexp -line {^vpf0 pf0 0 1.2$} $text] \
        [regexp -line {^vpg0 pg0 0 1.2$} $text] [regexp -line {^vps2 ps2 0 1.2$} $text] [regexp -line {^vps0 ps0 0 0.0$} $text]
} -result {1 1 1 1 1 1 1}

test errors-found {error lines of a log are found, others are not} -body {
    llength [loop::errors "Error: no such vector x\nnote: fine\ndoAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted"]
} -result 3

test errors-clean {a clean log has no error} -body {
    loop::errors "Circuit: test\nNo. of Data Rows : 10\npower_mw = 1.0"
} -result {}

test value-found {a printed value is read} -body {
    loop::value "x\npower_mw = 1.250000e+01\n" power_mw
} -result 1.250000e+01

test value-missing {a value that was not printed fails} -body {
    loop::value "x\npower = 1\n" power_mw
} -returnCodes error -match glob -result {*no value power_mw*}

test offset-sign {a late DIV is positive, an early one negative} -body {
    list [loop::offset_at {10 20} {10.5 20.25} 1] [loop::offset_at {10 20} {9.5 19.75} 1]
} -result {0.25 -0.25}

test offset-missing-edge {an edge beyond the run fails} -body {
    loop::offset_at {10 20} {10.5} 5
} -returnCodes error -match glob -result {*not in the run*}

test power-known {a steady 10 mA from 1.2 V is 12 mW, a step halves its window} -body {
    set table [dict create time {0 1 2 3 4} i(vsupa) {-0.005 -0.005 -0.005 -0.010 -0.010} i(vsupd) {-0.005 -0.005 -0.005 -0.010 -0.010}]
    list [loop::power $table 1.2 0 2] [loop::power $table 1.2 3 4]
} -result {12.0 24.0}

test power-window {a window outside the run fails} -body {
    loop::power [dict create time {0 1} i(vsupa) {0 0} i(vsupd) {0 0}] 1.2 0 5
} -returnCodes error -match glob -result {*not inside the run*}

test corrections-right {codes that step with the decision or hold pass} -body {
    loop::corrections {8e-12 -7e-12 -6e-12 9e-12 8e-12} {64 64 62 62 66}
} -result {checked 4 wrong 0}

test corrections-wrong {a code that steps against the decision is counted} -body {
    loop::corrections {8e-12 -7e-12 -6e-12 9e-12 8e-12} {64 64 66 66 62}
} -result {checked 4 wrong 2}

test corrections-held {a reversed decision that leaves the code alone is counted} -body {
    loop::corrections {8e-12 -7e-12 -6e-12} {64 64 64}
} -result {checked 2 wrong 1}

test corrections-guard {offsets near zero are not judged} -body {
    loop::corrections {1e-12 -1e-12 2e-12 -2e-12} {64 62 66 62}
} -result {checked 0 wrong 0}

test phase-corrections-right {a late DIV that comes earlier after two late decisions passes} -body {
    loop::phase_corrections {9e-12 8e-12 7e-12 6e-12 -6e-12 -7e-12}
} -result {checked 3 wrong 0}

test phase-corrections-wrong {a late DIV that drifts later after two late decisions is counted} -body {
    loop::phase_corrections {9e-12 8e-12 9e-12 10e-12}
} -result {checked 1 wrong 1}

test phase-corrections-disagree {decisions that disagree are not judged} -body {
    loop::phase_corrections {9e-12 -8e-12 9e-12 10e-12}
} -result {checked 0 wrong 0}

test phase-corrections-guard {offsets near zero are not judged} -body {
    loop::phase_corrections {1e-12 -2e-12 3e-12 -4e-12}
} -result {checked 0 wrong 0}

test corrections-lengths {offsets and codes of different lengths fail} -body {
    loop::corrections {1e-12 2e-12} {64}
} -returnCodes error -match glob -result {*offsets against*}

test codes-after {the fine code is read half a period after an edge} -body {
    set table [waves::read [file join $cases loop_history.txt]]
    loop::codes_after $table {1e-9 9e-9} 8e-9 1.2
} -result {64 65}

test codes-after-end {an edge too near the end of the run fails} -body {
    set table [waves::read [file join $cases loop_history.txt]]
    loop::codes_after $table {14e-9} 8e-9 1.2
} -returnCodes error -match glob -result {*ends before*}

test history {each REF edge gets its offset and fine code} -body {
    set output [makeFile {} history.txt]
    set table [waves::read [file join $cases loop_history.txt]]
    loop::write_history $table {1e-9 9e-9 17e-9} {1.02e-9 8.99e-9} 8e-9 1.2 $output
    set channel [open $output]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    lrange $lines 1 end
} -result {{0 1.0000 20.000 64} {1 9.0000 -10.000 65}}

test set-params {named parameters take new values} -body {
    set text ".param vdd = 1.2\n.param kfine  = 1e6\nvx a 0 {kfine}\n"
    loop::set_params $text {kfine 0.9e6}
} -result ".param vdd = 1.2\n.param kfine = 0.9e6\nvx a 0 {kfine}\n"

test set-params-missing {a parameter the deck lacks fails} -body {
    loop::set_params ".param vdd = 1.2\n" {kfine 0.9e6}
} -returnCodes error -match glob -result {*other than once*}

cleanupTests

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

test search-final {the code found is read by the final reading} -body {
    set found [loop::search {law 1e6} 4e9 {law 1.1e6}]
    list [dict get $found band] [dict get $found fine] [near [dict get $found frequency] 4e9 1e6]
} -result {8 54 1}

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
} -result {62 65}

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
} -result {{0 1.0000 20.000 62} {1 9.0000 -10.000 65}}

test set-params {named parameters take new values} -body {
    set text ".param vdd = 1.2\n.param kfine  = 1e6\nvx a 0 {kfine}\n"
    loop::set_params $text {kfine 0.9e6}
} -result ".param vdd = 1.2\n.param kfine = 0.9e6\nvx a 0 {kfine}\n"

test set-params-missing {a parameter the deck lacks fails} -body {
    loop::set_params ".param vdd = 1.2\n" {kfine 0.9e6}
} -returnCodes error -match glob -result {*other than once*}

test fine-code {thermometer cells and binary part, T6 first} -body {
    list [loop::fine_code {0 0 0 1.2 1.2 1.2 1.2 0 0 0 1.2} 1.2] \
        [loop::fine_code {1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2} 1.2] \
        [loop::fine_code {0 0 0 0 0 0 0 0 0 0 0} 1.2]
} -result {65 127 0}

test fine-code-order {a cell set above an empty one fails} -body {
    loop::fine_code {0 0 0 1.2 0 1.2 1.2 0 0 0 0} 1.2
} -returnCodes error -match glob -result {*not a thermometer*}

test fine-code-width {a pin list of the old binary bank fails} -body {
    loop::fine_code {0 1.2 0 0 0 0 0} 1.2
} -returnCodes error -match glob -result {*7 fine pins*}

# Rising oscillator crossings of a sweep whose segment k runs at f(k) and
# approaches it from the frequency before with the time constant lag.
proc sweep_rises {frequencies starts stop lag} {
    set rises {}
    set phase 0.0
    set previous [lindex $frequencies 0]
    set bounds [concat [lrange $starts 1 end] $stop]
    foreach target $frequencies from [concat 0.0 [lrange $starts 1 end]] to $bounds {
        set goal [expr {floor($phase) + 1}]
        set time $from
        while 1 {
            # Newton on the phase of this segment
            for {set round 0} {$round < 30} {incr round} {
                set span [expr {$time - $from}]
                set value [expr {$phase + $target * $span + ($previous - $target) * $lag * (1 - exp(-$span / $lag))}]
                set rate [expr {$target + ($previous - $target) * exp(-$span / $lag)}]
                set time [expr {$time - ($value - $goal) / $rate}]
            }
            if {$time > $to} break
            lappend rises $time
            set goal [expr {$goal + 1}]
        }
        set span [expr {$to - $from}]
        set phase [expr {$phase + $target * $span + ($previous - $target) * $lag * (1 - exp(-$span / $lag))}]
        set previous [expr {$target + ($previous - $target) * exp(-$span / $lag)}]
    }
    return $rises
}

proc sweep_case {lag {buffer 40e-12} {fine 62}} {
    set segments [loop::sweep_segments $fine]
    set frequencies {}
    set starts {}
    foreach segment $segments index [lsearch -all $segments *] {
        lassign $segment code codes
        set cells [expr {[dict get $codes quarter] == 7 ? 2 : 0}]
        set units [expr {[dict get $codes prop] == 62 ? 1 : 0}]
        lappend frequencies [expr {4e9 + 1e6 * ($code - 62) + 0.25e6 * $cells + 0.3e6 * $units}]
        lappend starts [expr {$index == 0 ? 0.0 : $loop::sweep_start + $index * $loop::sweep_dwell}]
    }
    set stop [expr {$loop::sweep_start + [llength $segments] * $loop::sweep_dwell}]
    set pins [lmap start [lrange $starts 1 end-2] {expr {$start + $buffer}}]
    loop::sweep_result $segments [lrange $starts 1 end] [sweep_rises $frequencies $starts $stop $lag] $pins $stop
}

test sweep-known {readings, weights, lag and buffer delay of a known sweep} -body {
    set result [sweep_case 0.3e-9]
    list [dict keys [dict get $result table]] \
        [near [dict get [dict get $result table] 66] 4.004e9 10e3] \
        [near [dict get $result frequency] 4e9 10e3] \
        [near [dict get $result quarter] 0.25e6 10e3] [near [dict get $result unit] 0.3e6 10e3] \
        [near [dict get $result lag] 0.3e-9 0.01e-9] [near [dict get $result buffer] 40e-12 1e-15] \
        [near [dict get $result repeat] 0 10e3]
} -result {{58 59 60 61 62 63 64 65 66} 1 1 1 1 1 1 1}

test sweep-lag-double {a lag twice as long reads near twice as long} -body {
    near [dict get [sweep_case 0.6e-9] lag] 0.6e-9 0.06e-9
} -result 1

test sweep-edge-codes {codes near the end of the bank are not repeated} -body {
    lmap segment [lrange [loop::sweep_segments 125] 0 end-4] {lindex $segment 0}
} -result {121 122 123 124 125 126 127}

test sweep-short {a segment with too few periods fails} -body {
    loop::sweep_result [loop::sweep_segments 62] [lrange {0 6e-9 9e-9 12e-9 15e-9 18e-9 21e-9 24e-9 27e-9 30e-9 33e-9 36e-9 39e-9} 1 end] {3.1e-9 3.2e-9} {6.04e-9} 42e-9
} -returnCodes error -match glob -result {*too few for a line*}

test sweep-pin-missing {a sweep whose F0 pin never moved fails} -body {
    set segments [loop::sweep_segments 62]
    set starts [lmap index [lsearch -all $segments *] {expr {$index == 0 ? 0.0 : 3e-9 + $index * 3e-9}}]
    set rises {}
    for {set k 1} {$k < 194} {incr k} { lappend rises [expr {$k / 4e9}] }
    loop::sweep_result $segments [lrange $starts 1 end] $rises {} 48.5e-9
} -returnCodes error -match glob -result {*never changed*}

test change-lag-sign {a lag reads positive for steps up and down, a lead negative} -body {
    list [loop::change_lag {-0.3e-3 0.6e-3} {1e6 -2e6}] [loop::change_lag {0.3e-3} {1e6}]
} -result {3e-10 -3e-10}

test change-lag-empty {no change or a change of no size fails} -body {
    list [catch {loop::change_lag {} {}}] [catch {loop::change_lag {0.1} {0.0}}]
} -result {1 1}

test fine-table {the table runs from code 0 to 127 in MHz from the preset} -body {
    set text "x\nbfine fine VSS v = pwl(v(code), 0, -64, 127, 63)\ny\n"
    set text [loop::fine_table $text {61 3.999e9 62 4.0e9 63 4.0012e9} 4.0e9]
    regexp -line {^bfine .*$} $text line
    set line
} -result {bfine fine VSS v = pwl(v(code), 0, -68.1, 61, -1, 62, 0, 63, 1.2, 127, 71.6)}

test fine-table-falling {readings that fall with the code fail} -body {
    loop::fine_table "bfine x\n" {61 4.0e9 62 3.999e9} 4.0e9
} -returnCodes error -match glob -result {*do not rise*}

test fine-table-line {a deck without the table line fails} -body {
    loop::fine_table "bother\n" {61 3.999e9 62 4.0e9} 4.0e9
} -returnCodes error -match glob -result {*no bfine*}

test units-read {units and the pulsed unit are read half a period after each edge} -body {
    set table [dict create time {0 2e-9 6e-9 10e-9 14e-9 20e-9}]
    foreach pin $loop::prop_pins bits {{0 0 0 0 0 0} {0 0 0 1 1 1} {0 0 0 1 1 1} {1 1 1 1 1 1}
            {1 1 1 1 1 1} {1 1 1 1 1 1} {1 1 1 1 1 1} {0 0 0 1 1 1}} {
        dict set table v(xtop.$pin) [lmap bit $bits {expr {$bit * 1.2}}]
    }
    loop::units_after $table {0 8e-9} 8e-9 1.2
} -result {{4 6} {0 1}}

test units-end {an edge too near the end of the codes fails} -body {
    set table [dict create time {0 1e-9}]
    foreach pin $loop::prop_pins { dict set table v(xtop.$pin) {0 0} }
    loop::units_after $table {0} 8e-9 1.2
} -returnCodes error -match glob -result {*end before*}

test gear-three-start {gear 3 starts after the last kick of the fine code or the units} -body {
    list [loop::gear_three_start {60 62 58 60 60 60 61 61} {4 4 4 5 3 4 4 4}] \
        [loop::gear_three_start {60 62 58 60 60 60 61 61} {4 4 4 4 4 4 4 4}] \
        [loop::gear_three_start {60 60 60} {4 4 4}]
} -result {5 4 0}

test gear-three-window {the window must lie in gear 3 and see P0 both ways} -body {
    set fines {60 62 58 60 60 60 60 60}
    set units {4 4 4 5 3 4 4 4}
    list [loop::in_gear_three $fines $units {0 0 0 1 0 1 0 1} 3] \
        [loop::in_gear_three $fines $units {0 0 0 1 0 1 0 1} 4] \
        [loop::in_gear_three $fines $units {0 0 0 1 0 1 1 1} 2] \
        [loop::in_gear_three {60 62 60 62} {4 4 4 4} {0 0 0 0} 2]
} -result {1 0 0 0}

test gear-three-lengths {fine codes and units of different lengths fail} -body {
    loop::gear_three_start {60 61} {4}
} -returnCodes error -match glob -result {*against*}

cleanupTests

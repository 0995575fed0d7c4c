# ------------------------------------------------------------------------------
# ctrl.test.tcl    Runs the Icarus testbench of the control logic
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set cases {
    reset_values restart_timing registers user_reading lock_windows
    lock_sum_limit lock_reading_off fine_segments proportional_gear0
    proportional_gear1 proportional_gear2 proportional_gear3 quarter_cells
    fine_hysteresis carry_trim integral_steps clipping sigma_delta_average sigma_delta_hold
    gear_lengths gear_balance regear fallback preset_swallow
}

# Compiles and runs the testbench once. Returns the compiler and simulator
# output, or raises an error when either tool fails to run.
proc bench_output {} {
    global root bench_cache
    if {[info exists bench_cache]} {
        return $bench_cache
    }
    set folder [file join $root build tests]
    file mkdir $folder
    set image [file join $folder ctrl_tb.vvp]
    file delete -force $image
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    set compiled [exec iverilog -g2012 -Wall -Wno-timescale -s ctrl_tb -o $image \
        [file join $root tests rtl ctrl_tb.sv] {*}$sources 2>@1]
    set simulated [exec vvp -n $image 2>@1]
    set bench_cache [list $compiled $simulated]
    return $bench_cache
}

proc summary {output} {
    if {![regexp {ctrl_tb cases=(\d+) checks=(\d+) failures=(\d+) unknowns=(\d+)} \
            $output -> cases checks failures unknowns]} {
        error "no summary line in the testbench output"
    }
    dict create cases $cases checks $checks failures $failures unknowns $unknowns
}

test compile-clean {the logic and testbench compile without warnings} -body {
    lindex [bench_output] 0
} -result {}

test no-failures {every check of the testbench passes} -body {
    set output [lindex [bench_output] 1]
    list [dict get [summary $output] failures] [regexp -all -line {^FAIL } $output]
} -result {0 0}

test no-unknowns {no output is X or Z after reset} -body {
    set output [lindex [bench_output] 1]
    list [dict get [summary $output] unknowns] [regexp -all -line {^UNKNOWN } $output]
} -result {0 0}

test all-cases-ran {every case ran, with the full number of checks} -body {
    set output [lindex [bench_output] 1]
    set missing {}
    foreach name $cases {
        if {![regexp -line "^CASE $name\$" $output]} { lappend missing $name }
    }
    set totals [summary $output]
    list $missing [dict get $totals cases] [expr {[dict get $totals checks] > 5000}]
} -result [list {} [llength $cases] 1]

test summary-missing {output without a summary line fails} -body {
    summary "CASE reset_values\nFAIL reset_values: codes"
} -returnCodes error -match glob -result {*no summary line*}

cleanupTests

# ------------------------------------------------------------------------------
# monitor.test.tcl    Tests of the monitor bench's readings
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib monitor.tcl]
set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Synthetic window run
# ------------------------------------------------------------------------------
# I at 1 GHz rises at whole nanoseconds and falls half way between. EN is
# high from open to close. The fake ripple3 counts a rising edge of I when
# EN was high at the falling edge before it, less any edges it is told to
# miss. CLR rises 5 ns after the window, when DONE rises with the logic's
# reading for 1 ns.

proc fake_run {open close logic {missed 0} {step 10e-12}} {
    set vdd 1.2
    set delay 50e-12
    set clear [expr {$close + 5e-9}]
    set last [expr {$clear + 2e-9}]
    set names {time v(lp) v(ln) v(i) v(ib) v(en) v(clr) v(mon2) v(mon1) v(mon0) v(done)}
    for {set bit 13} {$bit >= 0} {incr bit -1} { lappend names v(read$bit) }
    foreach name $names { set data($name) {} }

    # falling edges of I inside the window, each passing the next rising edge
    set passed {}
    for {set k 0} {$k + 0.5 < $last * 1e9} {incr k} {
        set fall [expr {($k + 0.5) * 1e-9}]
        if {$fall > $open && $fall < $close} { lappend passed [expr {($k + 1) * 1e-9}] }
    }
    set passed [lrange $passed $missed end]

    set seen 0
    for {set index 0} {$index * $step <= $last} {incr index} {
        set time [expr {$index * $step}]
        while {$seen < [llength $passed] && [lindex $passed $seen] + $delay <= $time} { incr seen }
        set count [expr {$time < $clear + $delay ? $seen % 8 : 0}]
        set done [expr {$time >= $clear && $time < $clear + 1e-9}]
        set reading [expr {$time >= $clear + $delay ? $logic : 0}]
        set phase [expr {2 * acos(-1) * $time / 1e-9}]
        set tank [expr {2 * acos(-1) * 4e9 * $time}]
        lappend data(time) $time
        lappend data(v(lp)) [expr {1.2 + 0.4 * sin($tank)}]
        lappend data(v(ln)) [expr {1.2 - 0.4 * sin($tank)}]
        lappend data(v(i))  [expr {0.9 + 0.15 * sin($phase)}]
        lappend data(v(ib)) [expr {0.9 - 0.15 * sin($phase)}]
        lappend data(v(en)) [expr {($time >= $open && $time < $close) * $vdd}]
        lappend data(v(clr)) [expr {($time < 0.5e-9 || $time >= $clear) * $vdd}]
        lappend data(v(mon2)) [expr {(($count >> 2) & 1) * $vdd}]
        lappend data(v(mon1)) [expr {(($count >> 1) & 1) * $vdd}]
        lappend data(v(mon0)) [expr {($count & 1) * $vdd}]
        lappend data(v(done)) [expr {$done * $vdd}]
        for {set bit 13} {$bit >= 0} {incr bit -1} {
            lappend data(v(read$bit)) [expr {(($reading >> $bit) & 1) * $vdd}]
        }
    }
    set table [dict create]
    foreach name $names { dict set table $name $data($name) }
    return $table
}

proc set_column {table name value} {
    dict set table $name [lmap entry [dict get $table $name] {set value}]
}

# ------------------------------------------------------------------------------
# Gated edges of I
# ------------------------------------------------------------------------------

test gated-known {ten falling edges of I inside the window pass ten rising edges} -body {
    dict get [monitor::gated_edges [fake_run 1.25e-9 10.75e-9 10] 1.2] edges
} -result 10

test gated-latch {a rising edge counts by the falling edge before it, not by its own time} -body {
    # 2 to 10 ns holds nine rising edges but only eight falling edges
    dict get [monitor::gated_edges [fake_run 1.75e-9 10.25e-9 8] 1.2] edges
} -result 8

test gated-polarity {I and IB swapped count the other edge} -body {
    set table [fake_run 1.75e-9 10.25e-9 8]
    set i [dict get $table v(i)]
    dict set table v(i) [dict get $table v(ib)]
    dict set table v(ib) $i
    dict get [monitor::gated_edges $table 1.2] edges
} -result 9

test gated-long {a window of 512 edges reads 512} -body {
    dict get [monitor::gated_edges [fake_run 2.25e-9 514.25e-9 512 0 50e-12] 1.2] edges
} -result 512

test margin-open {the margin is the nearer EN edge when the open is nearer} -body {
    set margin [dict get [monitor::gated_edges [fake_run 1.4e-9 10.75e-9 10] 1.2] margin]
    expr {abs($margin - 0.1e-9) < 0.01e-9}
} -result 1

test margin-close {the margin is the nearer EN edge when the close is nearer} -body {
    set margin [dict get [monitor::gated_edges [fake_run 1.25e-9 10.6e-9 10] 1.2] margin]
    expr {abs($margin - 0.1e-9) < 0.01e-9}
} -result 1

# ------------------------------------------------------------------------------
# Readings of the logic and of ripple3
# ------------------------------------------------------------------------------

test logic-known {the logic's probes read back its reading} -body {
    list [monitor::logic_reading [fake_run 1.25e-9 10.75e-9 10] 1.2] \
         [monitor::logic_reading [fake_run 1.25e-9 10.75e-9 512] 1.2] \
         [monitor::logic_reading [fake_run 1.25e-9 10.75e-9 8193] 1.2]
} -result {10 512 8193}

test ripple-known {ripple3 read as eight a wrap plus its bits} -body {
    list [monitor::ripple_reading [fake_run 1.25e-9 10.75e-9 10] 1.2] \
         [monitor::ripple_reading [fake_run 1.25e-9 17.75e-9 17] 1.2]
} -result {10 17}

test ripple-missed {a ripple3 that misses an edge reads one low} -body {
    monitor::ripple_reading [fake_run 1.25e-9 10.75e-9 10 1] 1.2
} -result 9

test wrap-only {a window of exactly 16 edges is read from its wraps alone} -body {
    monitor::ripple_reading [fake_run 1.25e-9 17.25e-9 16] 1.2
} -result 16

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test no-window {a run without EN fails} -body {
    monitor::gated_edges [set_column [fake_run 1.25e-9 4.75e-9 4] v(en) 0.0] 1.2
} -returnCodes error -match glob -result {*no counting window*}

test two-windows {a run with two windows fails} -body {
    set table [fake_run 1.25e-9 4.75e-9 4]
    set times [dict get $table time]
    dict set table v(en) [lmap time $times value [dict get $table v(en)] {
        expr {$time >= 6e-9 && $time < 7e-9 ? 1.2 : $value}
    }]
    monitor::gated_edges $table 1.2
} -returnCodes error -match glob -result {*rises 2 times*}

test open-window {a window that never closes fails} -body {
    set table [fake_run 1.25e-9 4.75e-9 4]
    set times [dict get $table time]
    dict set table v(en) [lmap time $times {expr {$time >= 1.25e-9 ? 1.2 : 0.0}}]
    monitor::gated_edges $table 1.2
} -returnCodes error -match glob -result {*never closes*}

test short-table {a table that ends before the last gated edge rises fails} -body {
    set table [fake_run 1.25e-9 4.75e-9 4]
    set keep [lsearch -exact -real [dict get $table time] 4.6e-9]
    foreach name [dict keys $table] { dict set table $name [lrange [dict get $table $name] 0 $keep] }
    dict set table v(en) [lmap time [dict get $table time] {expr {$time >= 1.25e-9 && $time < 4.55e-9 ? 1.2 : 0.0}}]
    monitor::gated_edges $table 1.2
} -returnCodes error -match glob -result {*ends before*}

test no-done {a logic that never raises DONE fails} -body {
    monitor::logic_reading [set_column [fake_run 1.25e-9 4.75e-9 4] v(done) 0.0] 1.2
} -returnCodes error -match glob -result {*never raised DONE*}

test mid-level-bit {a reading bit halfway between the rails fails} -body {
    monitor::logic_reading [set_column [fake_run 1.25e-9 4.75e-9 4] v(read3) 0.6] 1.2
} -returnCodes error -match glob -result {*not a logic level*}

test missing-bit {a run without a reading bit fails} -body {
    set table [fake_run 1.25e-9 4.75e-9 4]
    dict unset table v(read13)
    monitor::logic_reading $table 1.2
} -returnCodes error -match glob -result {*no column v(read13)*}

test no-clear {ripple3 is not read without a CLR after the window} -body {
    monitor::ripple_reading [set_column [fake_run 1.25e-9 4.75e-9 4] v(clr) 0.0] 1.2
} -returnCodes error -match glob -result {*no CLR*}

test garbled-file {a garbled table fails} -body {
    waves::read [file join $cases monitor_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test missing-file {a missing table fails} -body {
    waves::read [file join $cases no_such_monitor.txt]
} -returnCodes error -match glob -result {*no such file*}

# ------------------------------------------------------------------------------
# Tone and fundamental
# ------------------------------------------------------------------------------

proc sampled {amplitude frequency steps} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time < 6e-9} {
        lappend times $time
        lappend values [expr {0.9 + $amplitude * sin(2 * acos(-1) * $frequency * $time + 0.3) \
            + 0.1 * sin(4 * acos(-1) * $frequency * $time)}]
        set time [expr {$time + [lindex $steps [expr {$index % [llength $steps]}]]}]
        incr index
    }
    list $times $values
}

test fundamental-uneven {the fit reads the amplitude through uneven coarse steps} -body {
    lassign [sampled 0.4 4e9 {31.25e-12 17e-12 29e-12 12e-12}] times values
    format %.3f [monitor::fundamental $times $values 4e9 1e-9 6e-9]
} -result 0.400

test fundamental-coarse {eight samples a period miss the peak but not the fit} -body {
    lassign [sampled 0.25 4e9 {31.25e-12}] times values
    format %.3f [monitor::fundamental $times $values 4e9 1e-9 6e-9]
} -result 0.250

test fundamental-few {too few samples fail} -body {
    lassign [sampled 0.25 4e9 {31.25e-12}] times values
    monitor::fundamental $times $values 4e9 1e-9 1.1e-9
} -returnCodes error -match glob -result {*fewer than six samples*}

test fundamental-garbled {a sample that is not a number fails} -body {
    lassign [sampled 0.25 4e9 {31.25e-12}] times values
    lset values 100 0.9x
    monitor::fundamental $times $values 4e9 1e-9 6e-9
} -returnCodes error -match glob -result {*not a number*}

test tone-known {a tone's frequency and amplitude} -body {
    lassign [sampled 0.3 3.9e9 {2e-12}] times values
    set values [lmap value $values {expr {$value - 0.9}}]
    set tone [monitor::tone $times $values 2.5e-9 6e-9]
    list [format %.4f [expr {[dict get $tone frequency] / 1e9}]] [format %.2f [dict get $tone swing]]
} -result {3.9000 0.30}

test tone-silent {a tone without crossings fails} -body {
    monitor::tone {0 1e-9 2e-9 3e-9 4e-9} {0.1 0.1 0.1 0.1 0.1} 0 4e-9
} -returnCodes error -match glob -result {*fewer than three*}

# ------------------------------------------------------------------------------
# Tank tuning
# ------------------------------------------------------------------------------

test warped-eight {eight steps a period tune the tank 5.5% high} -body {
    format %.4f [expr {[monitor::warped 4e9 31.25e-12] / 4e9}]
} -result 1.0548

test warped-fine {a fine step leaves the tuning nearly alone} -body {
    format %.5f [expr {[monitor::warped 4e9 0.1e-12] / 4e9}]
} -result 1.00000

test warped-coarse {two steps a period cannot carry the tone} -body {
    monitor::warped 4e9 125e-12
} -returnCodes error -match glob -result {*cannot carry*}

# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

proc linear_band {base step band} {
    lappend ::read $band
    dict create frequency [expr {$base + $step * $band}] swing 0.5
}

test band-even {even 40 MHz steps reach the band in one move} -body {
    set ::read {}
    set picked [monitor::pick_band {linear_band 3.6e9 40e6} 4e9]
    list [dict get $picked band] $::read
} -result {10 {8 10}}

test band-uneven {45 MHz steps overshoot and come back to the nearest band} -body {
    set ::read {}
    set picked [monitor::pick_band {linear_band 3.5e9 45e6} 4e9]
    list [dict get $picked band] $::read
} -result {11 {8 12 11}}

test band-end {a target above the top band ends at band 15} -body {
    set ::read {}
    dict get [monitor::pick_band {linear_band 3.0e9 40e6} 4e9] band
} -result 15

proc table_band {frequencies band} {
    lappend ::read $band
    dict create frequency [lindex $frequencies $band] swing 0.5
}

test band-nearer-low {between two bands read the nearer wins, lower side} -body {
    set ::read {}
    # band 8 is 15 MHz low and the next band is 30 MHz high: stay
    set frequencies [lrepeat 16 0.0]
    lset frequencies 8 3.985e9
    lset frequencies 9 4.030e9
    set picked [monitor::pick_band [list table_band $frequencies] 4e9 8 20e6]
    list [dict get $picked band] $::read
} -result {8 {8 9}}

test band-nearer-high {between two bands read the nearer wins, upper side} -body {
    set ::read {}
    # band 8 is 15 MHz high and the band below 30 MHz low: come back to 8
    set frequencies [lrepeat 16 0.0]
    lset frequencies 8 4.015e9
    lset frequencies 7 3.970e9
    set picked [monitor::pick_band [list table_band $frequencies] 4e9 8 20e6]
    list [dict get $picked band] $::read
} -result {8 {8 7}}

test band-falling {a band that lies below the one under it fails} -body {
    set frequencies [lrepeat 16 0.0]
    lset frequencies 8 3.9e9
    lset frequencies 11 3.8e9
    monitor::pick_band [list table_band $frequencies] 4e9
} -returnCodes error -match glob -result {*does not lie above*}

test band-garbled {a reading that is not a frequency fails} -body {
    monitor::pick_band {apply {{band} {dict create frequency 3.9eX swing 0.5}}} 4e9
} -returnCodes error -match glob -result {*not a frequency*}

# ------------------------------------------------------------------------------
# Fixture codes
# ------------------------------------------------------------------------------

test codes-band {band 10 at fine code 64 with the logic's start codes} -body {
    set codes [monitor::fixture_codes 10]
    list [llength [dict keys $codes]] [join [dict values $codes] ""]
} -result {28 1010000111100000110000111100}

test codes-pins {the fine code reaches T6 to T0 and F3 to F0} -body {
    set codes [monitor::fixture_codes 0]
    list [lrange [dict keys $codes] 4 14] [join [lrange [dict values $codes] 4 14] ""]
} -result {{t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0} 00011110000}

cleanupTests

# ------------------------------------------------------------------------------
# counters.test.tcl    Tests of the counters testbench figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches counters.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------
# Each signal is a start level and a rising list of switching times. Every
# switch is a 20 ps ramp, and the table is sampled every 10 ps.

proc column {start switches steps} {
    set values {}
    set level $start
    set index 0
    set count [llength $switches]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 10e-12}]
        while {$index < $count && $time >= [lindex $switches $index] + 20e-12} {
            set level [expr {1.2 - $level}]
            incr index
        }
        if {$index < $count && $time > [lindex $switches $index]} {
            set done [expr {($time - [lindex $switches $index]) / 20e-12}]
            lappend values [expr {$level + $done * (1.2 - 2 * $level)}]
        } else {
            lappend values $level
        }
    }
    return $values
}

proc write_table {path stop signals} {
    set names {f4 ref restart mc div divb pw}
    set steps [expr {int(round($stop / 10e-12))}]
    foreach name $names {
        lassign [dict get $signals $name] start switches
        set columns($name) [column $start $switches $steps]
    }
    set channel [open $path w]
    puts $channel "time [join [lmap name $names {string cat v( $name )}] { }]"
    for {set step 0} {$step <= $steps} {incr step} {
        set row [list [expr {$step * 10e-12}]]
        foreach name $names { lappend row [lindex $columns($name) $step] }
        puts $channel [join $row { }]
    }
    close $channel
}

# A divide by 32 at 4 GHz with F4 rising every 1 ns. RESTART falls at
# 2.3 ns, REF rises at 2, 10, 18 ns and so on. DIV rises at 18 ns plus the
# landing, then every 8 ns, and is high for 4.5 ns. PW is high 1 ns from each
# DIV rise. MC changes 120 ps after F4 and is high for 4 ns.
proc divider {stop {landing 0} {periods {}}} {
    set f4 {}
    for {set time 1e-9} {$time < $stop} {set time [expr {$time + 1e-9}]} {
        lappend f4 $time [expr {$time + 0.5e-9}]
    }
    set ref {}
    for {set time 2e-9} {$time < $stop} {set time [expr {$time + 8e-9}]} {
        lappend ref $time [expr {$time + 4e-9}]
    }
    set rises [list [expr {18e-9 + $landing}]]
    while {[lindex $rises end] < $stop - 10e-9} {
        set period [expr {[llength $periods] > 0 ? [lindex $periods 0] : 8e-9}]
        set periods [lrange $periods 1 end]
        lappend rises [expr {[lindex $rises end] + $period}]
    }
    set div {}
    set pw {}
    set mc {}
    foreach rise $rises {
        lappend div $rise [expr {$rise + 4.5e-9}]
        lappend pw $rise [expr {$rise + 1e-9}]
        lappend mc [expr {$rise + 0.12e-9}] [expr {$rise + 4.12e-9}]
    }
    dict create f4 [list 0 $f4] ref [list 0 $ref] restart [list 1.2 {2.3e-9}] \
        mc [list 0 $mc] div [list 0 $div] divb [list 1.2 $div] pw [list 0 $pw]
}

set scratch [makeDirectory counters_cases]

proc table_edges {name signals stop} {
    set path [file join $::scratch $name]
    write_table $path $stop $signals
    counters::edges [waves::read $path] 1.2
}

# ------------------------------------------------------------------------------
# Count pattern
# ------------------------------------------------------------------------------

test pattern-known {a clean divide by 32 gives the known figures} -body {
    set result [counters::pattern [table_edges known.txt [divider 60e-9] 60e-9] 4e9 32]
    list [dict get $result checked] [dict get $result miscounts] [dict get $result pulse_errors] \
        [near [dict get $result duty_min] 56.25 0.2] [near [dict get $result pw_min] 1e-9 2e-12] \
        [near [dict get $result setup] 0.88e-9 2e-12] [near [dict get $result hold] 0.12e-9 2e-12]
} -result {4 0 0 1 1 1 1}

test pattern-pw-error {a PW 50 ps longer than its F4 period is an error of 50 ps} -body {
    set signals [divider 60e-9]
    lassign [dict get $signals pw] start switches
    set longer {}
    foreach {rise fall} $switches { lappend longer $rise [expr {$fall + 50e-12}] }
    dict set signals pw [list $start $longer]
    set exact  [counters::pattern [table_edges pw_exact.txt [divider 60e-9] 60e-9] 4e9 32]
    set longer [counters::pattern [table_edges pw_long.txt $signals 60e-9] 4e9 32]
    list [near [dict get $exact pw_error] 0 2e-12] [near [dict get $longer pw_error] 50e-12 2e-12]
} -result {1 1}

test pattern-one-slip {one period of 33 counts as one miscount} -body {
    set signals [divider 60e-9 0 {8e-9 8.25e-9 8e-9}]
    set result [counters::pattern [table_edges slip.txt $signals 60e-9] 4e9 32]
    dict get $result miscounts
} -result 1

test pattern-halved {a divide by 64 fails every period at N = 32} -body {
    set signals [divider 70e-9 0 {16e-9 16e-9 16e-9}]
    set result [counters::pattern [table_edges halved.txt $signals 70e-9] 4e9 32]
    expr {[dict get $result miscounts] == [dict get $result checked]}
} -result 1

test pattern-wrong-modulus {the same table read at N = 31 is all miscounts} -body {
    set result [counters::pattern [table_edges known31.txt [divider 60e-9] 60e-9] 4e9 31]
    dict get $result miscounts
} -result 4

# ------------------------------------------------------------------------------
# MC margins
# ------------------------------------------------------------------------------

test margins-worst-either-order {the smallest setup is found in both orders} -body {
    set clock {1e-9 2e-9 3e-9 4e-9}
    lassign [counters::margins $clock {1.1e-9 2.7e-9}] setup_one hold_one
    lassign [counters::margins $clock {1.7e-9 2.1e-9}] setup_two hold_two
    list [near $setup_one 0.3e-9 1e-15] [near $hold_one 0.1e-9 1e-15] \
        [near $setup_two 0.3e-9 1e-15] [near $hold_two 0.1e-9 1e-15]
} -result {1 1 1 1}

test margins-no-clock {a table without F4 edges fails} -body {
    counters::margins {} {1e-9}
} -returnCodes error -match glob -result {*too few F4 edges*}

# ------------------------------------------------------------------------------
# Restart landing
# ------------------------------------------------------------------------------

test landing-sign {a late DIV lands positive, an early one negative} -body {
    set late  [counters::landings [table_edges late.txt [divider 30e-9 120e-12] 30e-9]]
    set early [counters::landings [table_edges early.txt [divider 30e-9 -80e-12] 30e-9]]
    list [near [lindex $late 0] 120e-12 2e-12] [near [lindex $early 0] -80e-12 2e-12]
} -result {1 1}

test landing-no-div {a restart with no DIV edge after it fails} -body {
    set signals [divider 30e-9]
    dict set signals div {0 {}}
    counters::landings [table_edges nodiv.txt $signals 30e-9]
} -returnCodes error -match glob -result {*no DIV rise*}

# ------------------------------------------------------------------------------
# Whole folder
# ------------------------------------------------------------------------------

proc folder_with {name landings} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_table [file join $folder pattern_4000_32.txt] 60e-9 [divider 60e-9]
    set index 0
    foreach landing $landings {
        write_table [file join $folder landing_4000_32_$index.txt] 30e-9 [divider 30e-9 $landing]
        incr index
    }
    return $folder
}

test figures-extremes-both-orders {landing extremes do not depend on the table order} -body {
    set first  [counters::figures [folder_with order1 {120e-12 -80e-12}] 1.2]
    set second [counters::figures [folder_with order2 {-80e-12 120e-12}] 1.2]
    list [near [dict get $first landing_min_ps] -80 2] [near [dict get $first landing_max_ps] 120 2] \
        [near [dict get $second landing_min_ps] -80 2] [near [dict get $second landing_max_ps] 120 2] \
        [dict get $first restarts_checked] [near [dict get $first landing_n32_max_ps] 120 2]
} -result {1 1 1 1 2 1}

test figures-empty-folder {a folder without tables fails} -body {
    set folder [file join $::scratch empty]
    file mkdir $folder
    counters::figures $folder 1.2
} -returnCodes error -match glob -result {*lacks pattern or landing tables*}

test figures-garbled {a garbled table fails} -body {
    set folder [folder_with garbled {0}]
    file copy -force [file join $cases wrdata_garbled.txt] [file join $folder pattern_4000_31.txt]
    counters::figures $folder 1.2
} -returnCodes error -match glob -result {*not a number*}

test figures-missing-column {a table without MC fails} -body {
    set folder [folder_with nomc {0}]
    set path [file join $folder pattern_4000_32.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {v(mc) v(xx)} $text]
    close $channel
    counters::figures $folder 1.2
} -returnCodes error -match glob -result {*no column v(mc)*}

removeDirectory counters_cases
cleanupTests

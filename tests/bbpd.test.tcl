# ------------------------------------------------------------------------------
# bbpd.test.tcl    Tests of the detector testbench figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bbpd.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory bbpd_cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------
# Each signal is a start level and a rising list of switching times, each a
# 20 ps ramp between 0 and 1.2 V, sampled every 10 ps. REF runs at 500 MHz
# here, since the script takes the period from the table.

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
    set names {ref div divb early refin divsrc}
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

# A slide of 20 cycles: DIV starts first ps off REF and moves by step ps a
# cycle. EARLY follows 100 ps after each falling REF edge, high while the
# offset is below threshold ps. REF comes 40 ps after its source, 3 ps later
# when the decision is early. DIV comes 50 ps after its source, 2 ps later
# when it is within 10 ps of REF.
proc slide {first step threshold} {
    set ref {}
    set div {}
    set refin {}
    set divsrc {}
    set early {}
    set level 0
    for {set cycle 0} {$cycle < 20} {incr cycle} {
        set edge   [expr {1e-9 + 2e-9 * $cycle}]
        set offset [expr {($first + $step * $cycle) * 1e-12}]
        set decide [expr {$offset < $threshold * 1e-12}]
        lappend ref $edge [expr {$edge + 1e-9}]
        lappend refin [expr {$edge - 40e-12 - 3e-12 * $decide}] [expr {$edge + 1e-9 - 40e-12}]
        set rise [expr {$edge + $offset}]
        lappend div $rise [expr {$rise + 1e-9}]
        set late [expr {abs($offset) < 10e-12 ? 2e-12 : 0}]
        lappend divsrc [expr {$rise - 50e-12 - $late}] [expr {$rise + 1e-9 - 50e-12}]
        if {$decide != $level} {
            lappend early [expr {$edge + 1.1e-9}]
            set level $decide
        }
    }
    dict create ref [list 0 $ref] div [list 0 $div] divb [list 1.2 $div] \
        early [list 0 $early] refin [list 0 $refin] divsrc [list 0 $divsrc]
}

# EARLY toggling every cycle, 150 ps after the falling REF edge.
proc alternate {} {
    set signals [slide 0 0 5]
    set early {}
    for {set cycle 0} {$cycle < 20} {incr cycle} {
        lappend early [expr {2e-9 + 2e-9 * $cycle + 150e-12}]
    }
    dict set signals early [list 0 $early]
    return $signals
}

# DIV held high from 0.5 ns, with a 30 mV dip at 12 ns.
proc held {} {
    set signals [slide 0 0 5]
    dict set signals div {0 {0.5e-9}}
    dict set signals divb {1.2 {0.5e-9}}
    return $signals
}

proc table {name signals} {
    set path [file join $::scratch $name]
    write_table $path 40e-9 $signals
    return $path
}

# ------------------------------------------------------------------------------
# Threshold and hysteresis
# ------------------------------------------------------------------------------

test threshold-later {a slide to later DIV flips at the known offset} -body {
    set found [bbpd::threshold [bbpd::decisions [waves::read [table later.txt [slide -20 2 5]]] 1.2]]
    near $found 5e-12 0.2e-12
} -result 1

test threshold-earlier {a slide to earlier DIV flips at its own offset} -body {
    set found [bbpd::threshold [bbpd::decisions [waves::read [table earlier.txt [slide 20 -2 -3]]] 1.2]]
    near $found -3e-12 0.2e-12
} -result 1

test threshold-source {against the sources, the decision-dependent delays move the threshold} -body {
    set table [waves::read [table source.txt [slide -20 2 5]]]
    near [bbpd::threshold [bbpd::decisions $table 1.2 divsrc refin]] -5.5e-12 0.2e-12
} -result 1

test threshold-none {a slide that never flips fails} -body {
    bbpd::threshold [bbpd::decisions [waves::read [table none.txt [slide -20 2 100]]] 1.2]
} -returnCodes error -match glob -result {*never changes EARLY*}

test threshold-spread {changes 4 ps apart fail} -body {
    bbpd::threshold {{-2e-12 1} {0 0} {2e-12 1} {4e-12 0}}
} -returnCodes error -match glob -result {*3 times over 4.00 ps*}

test threshold-close {changes within a picosecond give their mean and their spread} -body {
    set decisions {{1.0e-12 1} {1.1e-12 0} {1.2e-12 1} {1.3e-12 0} {1.4e-12 0}}
    list [near [bbpd::threshold $decisions] 1.15e-12 1e-16] [near [bbpd::gray_zone $decisions] 0.2e-12 1e-16]
} -result {1 1}

# ------------------------------------------------------------------------------
# Kickback and EARLY timing
# ------------------------------------------------------------------------------

test kick-spread {decision-dependent delays give the known spreads} -body {
    set table [waves::read [table spread.txt [slide -20 2 5]]]
    list [near [bbpd::delay_spread $table refin ref 1.2] 3e-12 0.2e-12] \
        [near [bbpd::delay_spread $table divsrc div 1.2] 2e-12 0.2e-12]
} -result {1 1}

test kick-spread-cut {a source edge whose response the run cuts off is left out} -body {
    # source rises at 1, 9 and 17 ns, the net 30 and 50 ps later and not after 17 ns
    set table [dict create \
        time      {0 0.99e-9 1.01e-9 1.02e-9 1.04e-9 8.99e-9 9.01e-9 9.04e-9 9.06e-9 16.99e-9 17.01e-9 17.02e-9} \
        v(divsrc) {0 0       1.2     1.2     1.2     0       1.2     1.2     1.2     0        1.2      1.2} \
        v(div)    {0 0       0       0       1.2     0       0       0       1.2     0        0        0}]
    near [bbpd::delay_spread $table divsrc div 1.2] 20e-12 1e-13
} -result 1

test early-timing {EARLY delay from the falling edge and distance to the rising edge} -body {
    lassign [bbpd::early_timing [waves::read [table alternate.txt [alternate]]] 1.2] delay quiet
    list [near $delay 150e-12 1e-12] [near $quiet 0.85e-9 1e-12]
} -result {1 1}

test kick-held {excursion of a held net} -body {
    set path [file join $::scratch dip.txt]
    set channel [open $path w]
    puts $channel "time v(div)"
    foreach {time value} {0 1.2 10e-9 1.2 11e-9 1.17 12e-9 1.2 13e-9 1.21 14e-9 1.2} {
        puts $channel "$time $value"
    }
    close $channel
    near [bbpd::kick [waves::read $path] div 10e-9] 0.03 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Whole folder
# ------------------------------------------------------------------------------

proc folder_with {name later earlier fine_later fine_earlier} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_table [file join $folder bbpd_slide_later.txt]    40e-9 $later
    write_table [file join $folder bbpd_slide_earlier.txt]  40e-9 $earlier
    write_table [file join $folder bbpd_fine_later.txt]     40e-9 $fine_later
    write_table [file join $folder bbpd_fine_earlier.txt]   40e-9 $fine_earlier
    write_table [file join $folder bbpd_alternate.txt]     40e-9 [alternate]
    write_table [file join $folder bbpd_static.txt]        40e-9 [held]
    return $folder
}

test figures-known {offset is the mean and hysteresis the gap of the two slides} -body {
    set figures [bbpd::figures [folder_with known [slide -20 2 5] [slide 20 -2 -3] \
        [slide 4 0.1 5.05] [slide -2 -0.1 -2.95]] 1.2]
    list [near [dict get $figures offset_ps] 1.05 0.02] [near [dict get $figures hysteresis_ps] 8 0.02] \
        [near [dict get $figures ref_kick_ps] 3 0.2] [near [dict get $figures early_delay_ps] 150 1] \
        [near [dict get $figures source_hysteresis_ps] 8 0.02] [near [dict get $figures gray_zone_ps] 0 0.01]
} -result {1 1 1 1 1 1}

test figures-swapped-sign {slides read the other way round change the sign of the offset} -body {
    set figures [bbpd::figures [folder_with swapped [slide -20 2 -5] [slide 20 -2 3] \
        [slide -6 0.1 -4.95] [slide 4 -0.1 3.05]] 1.2]
    list [near [dict get $figures offset_ps] -1 0.2] [near [dict get $figures hysteresis_ps] 8 0.3]
} -result {1 1}

test figures-disagree {fine and coarse slides 3 ps apart fail} -body {
    bbpd::figures [folder_with disagree [slide -20 2 5] [slide 20 -2 -3] \
        [slide 7 0.1 8.05] [slide -2 -0.1 -2.95]] 1.2
} -returnCodes error -match glob -result {*later slides disagree*}

test figures-missing {a folder without the static table fails} -body {
    set folder [folder_with missing [slide -20 2 5] [slide 20 -2 -3] [slide 4 0.1 5.05] [slide -2 -0.1 -2.95]]
    file delete [file join $folder bbpd_static.txt]
    bbpd::figures $folder 1.2
} -returnCodes error -match glob -result {*bbpd_static.txt is missing*}

test figures-garbled {a garbled table fails} -body {
    set folder [folder_with garbled [slide -20 2 5] [slide 20 -2 -3] [slide 4 0.1 5.05] [slide -2 -0.1 -2.95]]
    file copy -force [file join $cases wrdata_garbled.txt] [file join $folder bbpd_alternate.txt]
    bbpd::figures $folder 1.2
} -returnCodes error -match glob -result {*not a number*}

removeDirectory bbpd_cases
cleanupTests

# ------------------------------------------------------------------------------
# detector.test.tcl    Tests of the detector bench figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches detector.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory detector_cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Synthetic searches
# ------------------------------------------------------------------------------
# A detector that calls DIV early below threshold ps (source offset), searched
# as the deck does: nine halvings of +-12.8 ps about zero, then one trial 1 ps
# below and one 1 ps above the bracket. The pin reads shift ps more than the
# source, with a step noise of +-0.02 ps that alternates from trial to trial.
# Returns the lines of one previous decision.
proc search {previous threshold shift {vdd 1.2}} {
    set low  -12.8
    set high 12.8
    set lines {}
    set start [expr {$previous * $vdd}]
    for {set k 0} {$k < 11} {incr k} {
        if {$k < 9} {
            set test [expr {($low + $high) / 2.0}]
        } elseif {$k == 9} {
            set test [expr {$low - 1.0}]
        } else {
            set test [expr {$high + 1.0}]
        }
        set early [expr {$test < $threshold}]
        set noise [expr {$k % 2 ? 0.02 : -0.02}]
        set pin [expr {$test + $shift + $noise}]
        set held [expr {$early ? $vdd : 1e-6}]
        lappend lines [format "%d %.6e %.6e %.6g %.6g" $previous [expr {$test * 1e-12}] \
            [expr {$pin * 1e-12}] $start $held]
        if {$k < 9} {
            if {$early} { set low $test } else { set high $test }
        }
    }
    return $lines
}

proc records {after_early after_late shift} {
    join [list "# previous source_s pin_s start_v held_v" \
        {*}[search 1 $after_early $shift] {*}[search 0 $after_late $shift]] "\n"
}

# ------------------------------------------------------------------------------
# Trial records
# ------------------------------------------------------------------------------

test trials-read {records give previous, source, pin and decision} -body {
    set trials [detector::trials [write read.txt [records 1.31 1.31 0.1]] 1.2]
    lassign [lindex $trials 0] previous source pin decision
    list [llength $trials] $previous [near $source 0 1e-18] [near $pin 0.08e-12 1e-18] $decision
} -result {22 1 1 1 1}

test trials-missing {a missing record file fails} -body {
    detector::trials [file join $::scratch none.txt] 1.2
} -returnCodes error -match glob -result {*none.txt is missing*}

test trials-empty {a file without trials fails} -body {
    detector::trials [write empty.txt "# previous source_s pin_s start_v held_v\n"] 1.2
} -returnCodes error -match glob -result {*holds no trial*}

test trials-garbled {a garbled number fails} -body {
    detector::trials [file join $::cases detector_trials_garbled.txt] 1.2
} -returnCodes error -match glob -result {*line 4: '1.2#4E-12' is not a number*}

test trials-short {a line cut short fails} -body {
    detector::trials [write short.txt "1 0 1e-12 1.2\n"] 1.2
} -returnCodes error -match glob -result {*line 1 has 4 fields, not 5*}

test trials-undecided {a latch left between the rails fails} -body {
    detector::trials [write undecided.txt "1 0 0.5e-12 1.2 0.6\n"] 1.2
} -returnCodes error -match glob -result {*undecided, the SR latch holds 0.6 V at DIV - REF = 0.500 ps*}

test trials-start {a latch that does not start at the previous decision fails} -body {
    detector::trials [write start.txt "0 0 0.5e-12 1.2 1.2\n"] 1.2
} -returnCodes error -match glob -result {*starts at 1.2 V, not at the previous decision 0*}

test trials-previous {a previous decision other than 0 or 1 fails} -body {
    detector::trials [write previous.txt "2 0 0.5e-12 1.2 1.2\n"] 1.2
} -returnCodes error -match glob -result {*previous decision 2 is not 0 or 1*}

# ------------------------------------------------------------------------------
# Threshold of one direction
# ------------------------------------------------------------------------------

test threshold-known {the search closes on the threshold and adds the pin shift} -body {
    set trials [detector::trials [write known.txt [records 1.31 -2.71 0.1]] 1.2]
    set early [detector::threshold $trials 1]
    set late  [detector::threshold $trials 0]
    list [near [dict get $early threshold] 1.41e-12 0.03e-12] \
        [near [dict get $late threshold] -2.61e-12 0.03e-12] \
        [near [dict get $early bracket] 0.05e-12 1e-16] [dict get $early gray]
} -result {1 1 1 0.0}

test threshold-negative-shift {a negative pin shift moves the threshold down} -body {
    set trials [detector::trials [write shifted.txt [records 1.31 1.31 -0.6]] 1.2]
    near [dict get [detector::threshold $trials 1] threshold] 0.71e-12 0.03e-12
} -result 1

test threshold-overlap {early decisions above late ones give a gray zone} -body {
    set trials {
        {1 -1.0e-12 -1.0e-12 1} {1 -0.2e-12 -0.2e-12 0} {1 0.2e-12 0.2e-12 1}
        {1 0.6e-12 0.6e-12 0} {1 1.0e-12 1.0e-12 0}
    }
    set found [detector::threshold $trials 1]
    list [near [dict get $found gray] 0.4e-12 1e-16] [near [dict get $found threshold] 0 1e-16] \
        [dict get $found bracket]
} -result {1 1 0.0}

test threshold-swapped-sign {a detector of the wrong sign gives a gray zone as wide as the search} -body {
    set trials {
        {1 -2.0e-12 -2.0e-12 0} {1 -1.0e-12 -1.0e-12 0} {1 1.0e-12 1.0e-12 1} {1 2.0e-12 2.0e-12 1}
    }
    near [dict get [detector::threshold $trials 1] gray] 4e-12 1e-16
} -result 1

test threshold-outside {a search that never changes its decision fails} -body {
    set trials [detector::trials [write outside.txt [records 20 20 0]] 1.2]
    detector::threshold $trials 1
} -returnCodes error -match glob -result {*every trial was early, the threshold lies outside the search*}

test threshold-sparse {a threshold with one trial near it fails} -body {
    detector::threshold {{1 -5e-12 -5e-12 1} {1 5e-12 5e-12 0}} 1
} -returnCodes error -match glob -result {*fewer than two trials lie within 1 ps*}

# ------------------------------------------------------------------------------
# EARLY timing
# ------------------------------------------------------------------------------
# REF of 8 ns period rising at 1 and 9 ns, EARLY rising rise ps after the
# first falling REF edge (5 ns) and falling fall ps after the second (13 ns).

proc timing_table {rise fall} {
    set edges [list \
        ref   {1e-9 5e-9 9e-9 13e-9 17e-9} \
        early [list [expr {5e-9 + $rise * 1e-12}] [expr {13e-9 + $fall * 1e-12}]]]
    set time {}
    set columns [dict create ref {} early {}]
    for {set step 0} {$step <= 1800} {incr step} {
        set now [expr {$step * 10e-12}]
        lappend time $now
        foreach name {ref early} {
            set level 0.0
            foreach edge [dict get $edges $name] {
                if {$now >= $edge + 20e-12} {
                    set level [expr {1.2 - $level}]
                } elseif {$now > $edge} {
                    set share [expr {($now - $edge) / 20e-12}]
                    set level [expr {$level + $share * (1.2 - 2 * $level)}]
                    break
                } else {
                    break
                }
            }
            dict lappend columns $name $level
        }
    }
    dict create time $time v(ref) [dict get $columns ref] v(early) [dict get $columns early]
}

test timing-known {the later EARLY edge sets the delay, the nearer REF edge the margin} -body {
    lassign [detector::timing [timing_table 300 250] 1.2] delay margin
    list [near $delay 300e-12 1e-13] [near $margin 3.7e-9 1e-13]
} -result {1 1}

test timing-other-order {the falling EARLY edge sets the delay when it is the later} -body {
    lassign [detector::timing [timing_table 250 420] 1.2] delay margin
    list [near $delay 420e-12 1e-13] [near $margin 3.58e-9 1e-13]
} -result {1 1}

test timing-swapped {EARLY that falls and then rises has the wrong sign} -body {
    set table [timing_table 300 250]
    dict set table v(early) [lmap value [dict get $table v(early)] {expr {1.2 - $value}}]
    detector::timing $table 1.2
} -returnCodes error -match glob -result {*EARLY does not follow DIV*}

test timing-late {EARLY that moves 200 ps after the next rising REF edge leaves 200 ps} -body {
    lassign [detector::timing [timing_table 4200 250] 1.2] delay margin
    list [near $delay 4200e-12 1e-13] [near $margin 200e-12 1e-13]
} -result {1 1}

test timing-after-second {EARLY that rises only after the second falling REF edge does not follow DIV} -body {
    detector::timing [timing_table 8100 300] 1.2
} -returnCodes error -match glob -result {*EARLY does not follow DIV*}

test timing-still {EARLY that never moves fails} -body {
    set table [timing_table 300 250]
    dict set table v(early) [lmap value [dict get $table v(early)] {expr {0.0}}]
    detector::timing $table 1.2
} -returnCodes error -match glob -result {*EARLY rose 0 and fell 0 times*}

# ------------------------------------------------------------------------------
# Whole folder
# ------------------------------------------------------------------------------

proc folder_with {name after_early after_late shift rise fall} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder detector_trials.txt] w]
    puts $channel [records $after_early $after_late $shift]
    close $channel
    set table [timing_table $rise $fall]
    set channel [open [file join $folder detector_timing.txt] w]
    puts $channel "time v(ref) v(early)"
    foreach time [dict get $table time] ref [dict get $table v(ref)] early [dict get $table v(early)] {
        puts $channel "$time $ref $early"
    }
    close $channel
    set channel [open [file join $folder detector_current.txt] w]
    puts $channel "current 2.2E-05"
    close $channel
    return $folder
}

test figures-known {offset is the mean and hysteresis the gap of the two directions} -body {
    set figures [detector::figures [folder_with known 1.31 0.51 0.1 300 250] 1.2]
    list [near [dict get $figures offset_ps] 1.01 0.03] [near [dict get $figures hysteresis_ps] 0.8 0.03] \
        [near [dict get $figures after_early_ps] 1.41 0.03] [near [dict get $figures early_delay_ps] 300 0.1] \
        [near [dict get $figures supply_current_ua] 22 1e-9] [dict get $figures gray_zone_ps] \
        [near [dict get $figures bracket_ps] 0.05 1e-6] [dict get $figures trials]
} -result {1 1 1 1 1 0.0 1 22}

test figures-other-order {hysteresis keeps its size when the late direction is the higher} -body {
    set figures [detector::figures [folder_with reversed 0.51 1.31 0.1 300 250] 1.2]
    list [near [dict get $figures offset_ps] 1.01 0.03] [near [dict get $figures hysteresis_ps] 0.8 0.03]
} -result {1 1}

test figures-negative {a negative threshold gives a negative offset} -body {
    set figures [detector::figures [folder_with negative -3.31 -3.11 -0.2 300 250] 1.2]
    near [dict get $figures offset_ps] -3.41 0.03
} -result 1

test figures-missing-timing {a folder without the timing table fails} -body {
    set folder [folder_with missing 1.31 0.51 0.1 300 250]
    file delete [file join $folder detector_timing.txt]
    detector::figures $folder 1.2
} -returnCodes error -match glob -result {*detector_timing.txt is missing*}

test figures-garbled-current {a garbled current fails} -body {
    set folder [folder_with current 1.31 0.51 0.1 300 250]
    set channel [open [file join $folder detector_current.txt] w]
    puts $channel "current 2.2E-0#5"
    close $channel
    detector::figures $folder 1.2
} -returnCodes error -match glob -result {*does not hold one current*}

test figures-open-bracket {a search left wider than 0.2 ps fails} -body {
    set folder [folder_with open 1.31 0.51 0.1 300 250]
    set channel [open [file join $folder detector_trials.txt] w]
    puts $channel "1 -1e-12 -1e-12 1.2 1.2\n1 -0.5e-12 -0.5e-12 1.2 1.2\n1 0.5e-12 0.5e-12 1.2 0\n1 1e-12 1e-12 1.2 0"
    puts $channel "0 -1e-12 -1e-12 0 1.2\n0 -0.5e-12 -0.5e-12 0 1.2\n0 0.5e-12 0.5e-12 0 0\n0 1e-12 1e-12 0 0"
    close $channel
    detector::figures $folder 1.2
} -returnCodes error -match glob -result {*left a bracket of 1.000 ps*}

removeDirectory detector_cases
cleanupTests

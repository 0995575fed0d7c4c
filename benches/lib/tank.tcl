# ------------------------------------------------------------------------------
# tank.tcl    Fine code sequences and readings of the loaded oscillator
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval tank {
    variable pins {t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0}
}

# ------------------------------------------------------------------------------
# Code to pins
# ------------------------------------------------------------------------------
# Pin levels T6 to T0, then F3 to F0, for a fine code of 0 to 127. T0 is on
# from 16, T6 from 112.

proc tank::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "tank: code must be an integer from 0 to 127, not '$code'"
    }
    set cells [expr {$code / 16}]
    set result {}
    for {set cell 6} {$cell >= 0} {incr cell -1} {
        lappend result [expr {$cells > $cell ? 1 : 0}]
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend result [expr {(($code % 16) >> $bit) & 1}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------
# The first code holds from 0 to start, and each later code from its switch
# for hold. Returns a dict: pwl (pin to PWL points), switches (one time a
# code after the first) and stop.

proc tank::sequence {codes start hold edge high} {
    variable pins
    if {[llength $codes] < 2} {
        error "tank: a sequence needs at least two codes"
    }
    foreach pin $pins { set points($pin) {} }
    set time $start
    set switches {}
    set previous {}
    foreach code $codes {
        set levels [lmap bit [tank::bits $code] {expr {$bit * $high}}]
        if {$previous eq ""} {
            foreach pin $pins level $levels { lappend points($pin) 0 $level }
        } else {
            set time [format %.12g $time]
            lappend switches $time
            foreach pin $pins level $levels was $previous {
                lappend points($pin) $time $was [format %.12g [expr {$time + $edge}]] $level
            }
            set time [expr {$time + $hold}]
        }
        set previous $levels
    }
    set pwl [dict create]
    foreach pin $pins { dict set pwl $pin $points($pin) }
    dict create pwl $pwl switches $switches stop [format %.12g $time]
}

# A finite number, as a reading must be
proc tank::number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

# Frequency from the crossings within from and to. Rising and falling
# crossings alternate, k counts half periods, and a least-squares fit of
# t = a + k T/2 + d (k odd) takes the slope. The term d absorbs a waveform that
# is not symmetric about the level, which would otherwise put the falling
# crossings off the middle of each period.
proc tank::frequency {rising falling from to {least 4}} {
    set marked {}
    foreach time $rising  { if {$time >= $from && $time <= $to} { lappend marked [list $time 1] } }
    foreach time $falling { if {$time >= $from && $time <= $to} { lappend marked [list $time 0] } }
    set marked [lsort -real -index 0 $marked]
    if {[llength $marked] < $least} {
        error "tank: [llength $marked] crossings between [format %.4g $from] and [format %.4g $to] s, fewer than $least"
    }

    set first [lindex $marked 0 1]
    set sums [lrepeat 9 0.0]
    set right [lrepeat 3 0.0]
    set k 0
    foreach pair $marked {
        lassign $pair time edge
        if {$edge != ($k % 2 == 0 ? $first : 1 - $first)} {
            error "tank: crossings do not alternate near [format %.4g $time] s"
        }
        set row [list 1.0 $k [expr {$k % 2}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset sums [expr {3 * $i + $j}] [expr {[lindex $sums [expr {3 * $i + $j}]] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $time}]
        }
        incr k
    }
    set half [lindex [tank::solve3 $sums $right] 1]
    if {$half <= 0} {
        error "tank: no positive period between [format %.4g $from] and [format %.4g $to] s"
    }
    expr {0.5 / $half}
}

# Solves a 3 by 3 system, matrix given by rows in one list
proc tank::solve3 {matrix right} {
    set a {}
    for {set i 0} {$i < 3} {incr i} {
        lappend a [concat [lrange $matrix [expr {3 * $i}] [expr {3 * $i + 2}]] [lindex $right $i]]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $a $pivot $column]) < 1e-300} {
            error "tank: the fit is singular"
        }
        set swap [lindex $a $column]
        lset a $column [lindex $a $pivot]
        lset a $pivot $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $a $row $column] / [lindex $a $column $column]}]
            for {set j $column} {$j < 4} {incr j} {
                lset a $row $j [expr {[lindex $a $row $j] - $factor * [lindex $a $column $j]}]
            }
        }
    }
    lmap i {0 1 2} {expr {[lindex $a $i 3] / [lindex $a $i $i]}}
}

# Steps between consecutive codes, each against the mean step of the range,
# (f(127) - f(0)) / 127. Pairs that are not consecutive are skipped. Returns
# a list of {code ratio}, code being the lower of the two.
proc tank::ratios {codes frequencies} {
    if {[llength $codes] != [llength $frequencies]} {
        error "tank: [llength $codes] codes against [llength $frequencies] frequencies"
    }
    foreach code $codes frequency $frequencies {
        if {![tank::number $frequency]} {
            error "tank: frequency '$frequency' of code $code is not a number"
        }
        set reading($code) $frequency
    }
    foreach end {0 127} {
        if {![info exists reading($end)]} {
            error "tank: the mean step needs a reading at code $end"
        }
    }
    set mean [expr {($reading(127) - $reading(0)) / 127.0}]
    if {$mean <= 0} {
        error "tank: the frequency does not rise from code 0 to code 127"
    }
    set result {}
    foreach below [lrange $codes 0 end-1] above [lrange $codes 1 end] {
        if {$above == $below + 1} {
            lappend result [list $below [expr {($reading($above) - $reading($below)) / $mean}]]
        }
    }
    if {[llength $result] == 0} {
        error "tank: the sequence holds no consecutive codes"
    }
    return $result
}

proc tank::mean_step {codes frequencies} {
    foreach code $codes frequency $frequencies { set reading($code) $frequency }
    expr {($reading(127) - $reading(0)) / 127.0}
}

# Smallest and largest ratio, each with its code: {low_code low high_code high}
proc tank::extremes {ratios} {
    if {[llength $ratios] == 0} {
        error "tank: no steps to compare"
    }
    lassign [lindex $ratios 0] low_code low
    set high_code $low_code
    set high $low
    foreach pair [lrange $ratios 1 end] {
        lassign $pair code ratio
        if {$ratio < $low}  { set low $ratio;  set low_code $code }
        if {$ratio > $high} { set high $ratio; set high_code $code }
    }
    list $low_code $low $high_code $high
}

# ------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------
# For each pair of adjacent bands, the overlap as a share of the band step,
# 100 (f(k) + gain (F(k) - f(k)) - f(k+1)) / (f(k+1) - f(k)), f at fine code 0
# and F at 127. A gain below 1 stands for a fine bank that tunes less.

proc tank::overlaps {low high {gain 1.0}} {
    if {[llength $low] != [llength $high] || [llength $low] < 2} {
        error "tank: overlap needs the same number of readings at both ends, two bands or more"
    }
    set result {}
    for {set band 0} {$band < [llength $low] - 1} {incr band} {
        set bottom [lindex $low $band]
        set next   [lindex $low [expr {$band + 1}]]
        set top    [expr {$bottom + $gain * ([lindex $high $band] - $bottom)}]
        if {$next <= $bottom} {
            error "tank: band [expr {$band + 1}] does not lie above band $band"
        }
        lappend result [expr {100.0 * ($top - $next) / ($next - $bottom)}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc tank::setting {bench name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "$bench: SIGNOFF_$name is not set, so this is not a signoff run"
    }
    return $::env(SIGNOFF_$name)
}

# Writes name.sp, runs ngspice on it in the current folder and fails on any
# error it reports.
proc tank::simulate {name deck} {
    set channel [open $name.sp w]
    puts $channel $deck
    close $channel
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
            error "tank: ngspice on $name: [string trim $line] (see [file normalize $name.log])"
        }
    }
    if {$status != 0} {
        error "tank: ngspice on $name failed: $message (see [file normalize $name.log])"
    }
    return $log
}

# Rising and falling crossings of v(lp) - v(ln) in a wrdata table
proc tank::crossings {path} {
    set table [waves::read $path]
    set times [waves::column $table time]
    set vd    [waves::column $table vd]
    list [waves::crossings $times $vd 0.0 rise] [waves::crossings $times $vd 0.0 fall]
}

# Lines "name swing_a swing_b stress" that the osc deck echoes, one a run.
# Returns a dict of name to the three numbers, and fails unless every run in
# names has exactly one line.
proc tank::read_runs {path names} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set result [dict create]
    foreach line $lines {
        if {[llength $line] != 4} {
            error "tank: unreadable line '$line' in $path"
        }
        lassign $line name first second third
        foreach value [list $first $second $third] {
            if {![tank::number $value]} {
                error "tank: '$value' in $path is not a number"
            }
        }
        if {[dict exists $result $name]} {
            error "tank: run $name appears twice in $path"
        }
        dict set result $name [list $first $second $third]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "tank: no line for run $name in $path"
        }
    }
    if {[dict size $result] != [llength $names]} {
        error "tank: $path holds [dict size $result] runs, not [llength $names]"
    }
    return $result
}

# ------------------------------------------------------------------------------
# waves.tcl    Edge times and counts from ngspice wrdata tables
# ------------------------------------------------------------------------------

namespace eval waves {}

# Table written with wr_vecnames and wr_singlescale: a header of names, then
# one row a time point. Returns a dict of column name to list of numbers.
proc waves::read {path} {
    set channel [open $path r]
    set header [gets $channel]
    set names [string tolower $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "waves: $path has no wrdata header with a time column"
    }
    foreach name $names { set columns($name) {} }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            close $channel
            error "waves: $path line $row has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "waves: $path line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    close $channel
    if {[llength $columns(time)] < 2} {
        error "waves: $path holds fewer than two time points"
    }
    set table [dict create]
    foreach name $names { dict set table $name $columns($name) }
    return $table
}

proc waves::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "waves: no column $name (have [dict keys $table])"
    }
    return [dict get $table $key]
}

# Times at which values cross level, linearly interpolated. edge is rise,
# fall or both.
proc waves::crossings {times values level {edge rise}} {
    if {$edge ni {rise fall both}} {
        error "waves: edge must be rise, fall or both, not $edge"
    }
    if {[llength $times] != [llength $values]} {
        error "waves: [llength $times] times against [llength $values] values"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set now [expr {$value - $level}]
        set rising  [expr {$previous < 0 && $now >= 0}]
        set falling [expr {$previous > 0 && $now <= 0}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set share [expr {$previous / ($previous - $now)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $now
    }
    return $found
}

# For each interval between consecutive marks, how many events fall in it.
proc waves::counts_between {marks events} {
    set counts {}
    set index 0
    set total [llength $events]
    for {set mark 1} {$mark < [llength $marks]} {incr mark} {
        set start [lindex $marks [expr {$mark - 1}]]
        set stop  [lindex $marks $mark]
        while {$index < $total && [lindex $events $index] < $start} { incr index }
        set count 0
        while {$index < $total && [lindex $events $index] < $stop} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

# Signed time from each mark to the nearest event; positive when the event
# comes after the mark.
proc waves::offsets {marks events} {
    if {[llength $events] == 0} {
        error "waves: no events to compare with"
    }
    set result {}
    foreach mark $marks {
        set best {}
        foreach event $events {
            set offset [expr {$event - $mark}]
            if {$best eq "" || abs($offset) < abs($best)} { set best $offset }
        }
        lappend result $best
    }
    return $result
}

# Value at a time, linearly interpolated between the samples around it.
proc waves::value_at {times values time} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "waves: value_at needs two or more samples, one value each"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "waves: time $time lies outside the table"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

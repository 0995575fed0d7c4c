# ------------------------------------------------------------------------------
# bbpd.tcl    Figures of the detector testbench from its tables
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib waves.tcl]

namespace eval bbpd {}

# Value of a sampled column at a time, linearly interpolated.
proc bbpd::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "bbpd: time $time lies outside the table"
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
    if {$t1 == $t0} { return $v0 }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# ------------------------------------------------------------------------------
# Decisions of a slide
# ------------------------------------------------------------------------------
# For each REF rise, the signed time of the nearest DIV rise (positive when
# DIV is later) and EARLY three quarters of a REF period later, as 0 or 1.
# The times can be taken at the detector pins (div, ref) or at the sources
# (divsrc, refin), whose edges the detector does not disturb.
proc bbpd::decisions {table vdd {div div} {ref ref}} {
    set time  [waves::column $table time]
    set level [expr {$vdd / 2.0}]
    set pins  [waves::crossings $time [waves::column $table v(ref)] $level rise]
    set refs  [waves::crossings $time [waves::column $table v($ref)] $level rise]
    set divs  [waves::crossings $time [waves::column $table v($div)] $level rise]
    if {[llength $pins] < 3 || [llength $refs] != [llength $pins] || [llength $divs] < 3} {
        error "bbpd: too few REF or DIV edges"
    }
    set period [expr {([lindex $pins end] - [lindex $pins 0]) / ([llength $pins] - 1)}]
    set early  [waves::column $table v(early)]
    set found {}
    foreach pin $pins offset [waves::offsets $refs $divs] {
        set sample [expr {$pin + 0.75 * $period}]
        if {$sample > [lindex $time end]} break
        lappend found [list $offset [expr {[bbpd::value_at $time $early $sample] > $level}]]
    }
    return $found
}

# Offsets midway between the cycles on either side of each change of EARLY.
proc bbpd::flips {decisions} {
    set flips {}
    set previous {}
    foreach pair $decisions {
        lassign $pair offset early
        if {$previous ne "" && $early != [lindex $previous 1]} {
            lappend flips [expr {([lindex $previous 0] + $offset) / 2.0}]
        }
        set previous $pair
    }
    if {[llength $flips] == 0} {
        error "bbpd: the slide never changes EARLY"
    }
    return $flips
}

# The offset where EARLY changes. Near the threshold the decision can change
# back and forth over a picosecond or so (the gray zone), so the mean of the
# changes is taken when they lie within span, and more spread than that fails.
proc bbpd::threshold {decisions {span 2e-12}} {
    set flips [bbpd::flips $decisions]
    set low  [tcl::mathfunc::min {*}$flips]
    set high [tcl::mathfunc::max {*}$flips]
    if {$high - $low > $span} {
        error "bbpd: EARLY changes [llength $flips] times over [format %.2f [expr {1e12 * ($high - $low)}]] ps"
    }
    expr {[tcl::mathop::+ {*}$flips] / [llength $flips]}
}

proc bbpd::gray_zone {decisions} {
    set flips [bbpd::flips $decisions]
    expr {[tcl::mathfunc::max {*}$flips] - [tcl::mathfunc::min {*}$flips]}
}

# Spread of the delay from a source edge to the net that it drives, over all
# cycles, which is the part that depends on where the detector fires. Each
# source edge is paired with the first net edge after it and before the next
# source edge, so an edge cut off at the end of the run is left out.
proc bbpd::delay_spread {table source net vdd} {
    set time  [waves::column $table time]
    set level [expr {$vdd / 2.0}]
    set from  [waves::crossings $time [waves::column $table v($source)] $level rise]
    set to    [waves::crossings $time [waves::column $table v($net)] $level rise]
    if {[llength $from] < 2 || [llength $to] < 2} { error "bbpd: too few edges on $source or $net" }
    set delays {}
    set index 0
    foreach edge $from next [lrange $from 1 end] {
        while {$index < [llength $to] && [lindex $to $index] < $edge} { incr index }
        if {$index == [llength $to]} break
        set arrival [lindex $to $index]
        if {$next ne "" && $arrival >= $next} continue
        lappend delays [expr {$arrival - $edge}]
    }
    if {[llength $delays] < 2} { error "bbpd: fewer than two $source edges reach $net" }
    expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}
}

# The largest delay from a falling REF edge to the EARLY edge after it, and
# the smallest distance from any EARLY edge to a rising REF edge.
proc bbpd::early_timing {table vdd} {
    set time  [waves::column $table time]
    set level [expr {$vdd / 2.0}]
    set rises [waves::crossings $time [waves::column $table v(ref)] $level rise]
    set falls [waves::crossings $time [waves::column $table v(ref)] $level fall]
    set edges [waves::crossings $time [waves::column $table v(early)] $level both]
    if {[llength $edges] < 2} { error "bbpd: EARLY does not toggle" }
    set delays {}
    set quiet {}
    foreach edge $edges {
        set before {}
        foreach fall $falls {
            if {$fall > $edge} break
            set before $fall
        }
        if {$before ne ""} { lappend delays [expr {$edge - $before}] }
        foreach rise $rises { lappend quiet [expr {abs($edge - $rise)}] }
    }
    if {[llength $delays] == 0} { error "bbpd: no EARLY edge follows a falling REF edge" }
    list [tcl::mathfunc::max {*}$delays] [tcl::mathfunc::min {*}$quiet]
}

# Largest excursion of a net from the level that it holds.
proc bbpd::kick {table net start} {
    set time   [waves::column $table time]
    set values [waves::column $table v($net)]
    set held   [bbpd::value_at $time $values $start]
    set largest 0.0
    foreach point $time value $values {
        if {$point < $start} continue
        set largest [expr {max($largest, abs($value - $held))}]
    }
    return $largest
}

# ------------------------------------------------------------------------------
# Figures of a run folder
# ------------------------------------------------------------------------------

proc bbpd::figures {folder vdd} {
    foreach name {slide_later slide_earlier fine_later fine_earlier alternate static} {
        set path [file join $folder bbpd_$name.txt]
        if {![file exists $path]} { error "bbpd: $path is missing" }
        set tables($name) [waves::read $path]
    }

    # The fine slides give the thresholds. The coarse ones must agree within
    # 2 ps, their step plus the spread of the DIV delay near the threshold.
    foreach direction {later earlier} {
        set coarse [bbpd::threshold [bbpd::decisions $tables(slide_$direction) $vdd]]
        set found($direction) [bbpd::threshold [bbpd::decisions $tables(fine_$direction) $vdd]]
        if {abs($coarse - $found($direction)) > 2e-12} {
            error "bbpd: the $direction slides disagree, [expr {1e12 * $coarse}] against [expr {1e12 * $found($direction)}] ps"
        }
    }

    # The same thresholds against the source edges, which the kick on DIV and
    # REF does not move.
    foreach direction {later earlier} {
        set source($direction) [bbpd::threshold [bbpd::decisions $tables(fine_$direction) $vdd divsrc refin]]
    }

    set ref_kick 0.0
    set div_kick 0.0
    foreach name {slide_later slide_earlier} {
        set ref_kick [expr {max($ref_kick, [bbpd::delay_spread $tables($name) refin ref $vdd])}]
        set div_kick [expr {max($div_kick, [bbpd::delay_spread $tables($name) divsrc div $vdd])}]
    }
    lassign [bbpd::early_timing $tables(alternate) $vdd] delay quiet

    # The static run holds DIV high from 10 ns on while REF keeps firing.
    set start 10e-9

    set figures [dict create]
    dict set figures offset_ps        [expr {1e12 * ($found(later) + $found(earlier)) / 2.0}]
    dict set figures hysteresis_ps    [expr {1e12 * abs($found(later) - $found(earlier))}]
    dict set figures source_hysteresis_ps [expr {1e12 * abs($source(later) - $source(earlier))}]
    dict set figures gray_zone_ps     [expr {1e12 * max([bbpd::gray_zone [bbpd::decisions $tables(fine_later) $vdd]], \
                                                        [bbpd::gray_zone [bbpd::decisions $tables(fine_earlier) $vdd]])}]
    dict set figures ref_kick_ps      [expr {1e12 * $ref_kick}]
    dict set figures div_kick_ps      [expr {1e12 * $div_kick}]
    dict set figures div_kick_mv      [expr {1e3 * [bbpd::kick $tables(static) div $start]}]
    dict set figures divb_kick_mv     [expr {1e3 * [bbpd::kick $tables(static) divb $start]}]
    dict set figures early_delay_ps   [expr {1e12 * $delay}]
    dict set figures early_quiet_ps   [expr {1e12 * $quiet}]
    return $figures
}

# ------------------------------------------------------------------------------
# Command line: tclsh benches/bbpd.tcl [FOLDER [VDD]]
# ------------------------------------------------------------------------------
# Under signoff the folder and supply come from SIGNOFF_DIR and SIGNOFF_VDD.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder .
    set vdd {}
    if {[info exists env(SIGNOFF_DIR)]} { set folder $env(SIGNOFF_DIR) }
    if {[info exists env(SIGNOFF_VDD)]} { set vdd $env(SIGNOFF_VDD) }
    if {[llength $argv] > 0} { set folder [lindex $argv 0] }
    if {[llength $argv] > 1} { set vdd [lindex $argv 1] }
    if {![string is double -strict $vdd]} {
        puts stderr "bbpd: give the supply as an argument or in SIGNOFF_VDD"
        exit 1
    }
    if {[catch {bbpd::figures $folder $vdd} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%-20s = %.6g" $name $value]
    }
}

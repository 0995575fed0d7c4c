# ------------------------------------------------------------------------------
# lock.tcl    Lock decision of a loop run from its waveforms
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] waves.tcl]

namespace eval lock {}

proc lock::options {defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        error "lock: options come in pairs, not '$arguments'"
    }
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            error "lock: unknown option $name (have [dict keys $defaults])"
        }
        dict set options $key $value
    }
    return $options
}

# Entry of a list with the largest magnitude. The first one wins a tie, so
# the answer does not depend on which of two unequal values comes first.
proc lock::worst {values {reference 0}} {
    set best {}
    foreach value $values {
        if {$best eq "" || abs($value - $reference) > abs($best - $reference)} {
            set best $value
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Decision from edge times
# ------------------------------------------------------------------------------
# The window is the last `cycles` reference periods. Each of its REF edges
# must have a DIV edge within `window` seconds, the window must hold exactly
# `cycles` DIV periods, and each must hold exactly `ratio` oscillator edges.
# Offsets are DIV minus REF, so a late DIV is positive.
#
# The oscillator edges must not coincide with DIV edges, or a count can move
# by one between neighbouring periods. A divider delay of about a quarter of
# an oscillator period or more keeps them apart.

proc lock::check {ref_edges div_edges osc_edges args} {
    set options [lock::options {cycles 16 window 10e-12 ratio 32} $args]
    set cycles [dict get $options cycles]
    set window [dict get $options window]
    set ratio  [dict get $options ratio]

    if {[llength $ref_edges] < $cycles + 1} {
        error "lock: [llength $ref_edges] REF edges, need [expr {$cycles + 1}]"
    }
    if {[llength $div_edges] == 0} {
        error "lock: no DIV edge"
    }
    if {[llength $osc_edges] == 0} {
        error "lock: no oscillator edge"
    }

    set marks   [lrange $ref_edges end-$cycles end]
    set offsets [waves::offsets $marks $div_edges]
    set first   [expr {[lindex $marks 0] + [lindex $offsets 0]}]
    set last    [expr {[lindex $marks end] + [lindex $offsets end]}]

    # every DIV period between the first and last matched edges
    set periods {}
    foreach edge $div_edges {
        if {$edge >= $first && $edge <= $last} { lappend periods $edge }
    }
    set counts [waves::counts_between $periods $osc_edges]

    set locked [expr {[llength $counts] == $cycles}]
    foreach offset $offsets {
        if {abs($offset) > $window} { set locked 0 }
    }
    foreach count $counts {
        if {$count != $ratio} { set locked 0 }
    }

    set total [tcl::mathop::+ 0 {*}$counts]
    set frequency [expr {$last > $first ? $total / ($last - $first) : 0.0}]

    dict create \
        locked       $locked \
        offsets      $offsets \
        worst_offset [lock::worst $offsets] \
        counts       $counts \
        worst_count  [lock::worst $counts $ratio] \
        frequency    $frequency
}

# Index of the first REF edge from which every later REF edge has a DIV edge
# within the window, or -1 when the last one has not.
proc lock::settled {ref_edges div_edges {window 10e-12}} {
    if {[llength $ref_edges] == 0 || [llength $div_edges] == 0} {
        error "lock: no REF or DIV edge to settle on"
    }
    set offsets [waves::offsets $ref_edges $div_edges]
    set index [llength $offsets]
    for {set position [expr {[llength $offsets] - 1}]} {$position >= 0} {incr position -1} {
        if {abs([lindex $offsets $position]) > $window} break
        set index $position
    }
    expr {$index == [llength $offsets] ? -1 : $index}
}

# ------------------------------------------------------------------------------
# Decision from a wrdata table
# ------------------------------------------------------------------------------
# With -oscb the oscillator is the difference of two columns, and its level
# defaults to zero.

proc lock::measure {path args} {
    set defaults {
        ref v(ref) div v(div) osc v(osc) oscb {}
        ref_level 0.6 div_level 0.6 osc_level {}
        cycles 16 window 10e-12 ratio 32
    }
    set options [lock::options $defaults $args]
    set table [waves::read $path]
    set times [waves::column $table time]

    set ref [waves::column $table [dict get $options ref]]
    set div [waves::column $table [dict get $options div]]
    set osc [waves::column $table [dict get $options osc]]
    set level [dict get $options osc_level]
    if {[dict get $options oscb] ne ""} {
        set oscb [waves::column $table [dict get $options oscb]]
        set osc [lmap positive $osc negative $oscb {expr {$positive - $negative}}]
        if {$level eq ""} { set level 0.0 }
    } elseif {$level eq ""} {
        set level 0.6
    }

    set ref_edges [waves::crossings $times $ref [dict get $options ref_level] rise]
    set div_edges [waves::crossings $times $div [dict get $options div_level] rise]
    set osc_edges [waves::crossings $times $osc $level rise]

    lock::check $ref_edges $div_edges $osc_edges \
        -cycles [dict get $options cycles] \
        -window [dict get $options window] \
        -ratio  [dict get $options ratio]
}

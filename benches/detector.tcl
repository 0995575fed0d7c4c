# ------------------------------------------------------------------------------
# detector.tcl    Threshold, hysteresis and EARLY timing of the detector
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib waves.tcl]

namespace eval detector {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Hand runs only. Under signoff the corner comes from SIGNOFF_HEADER.
    # ss_cold and ff_hot cross the corner ranges, with the passives against
    # the transistors.
    variable corners {
        tt      {mos tt res typ cap typ temp 27  vdd 1.20}
        ss_hot  {mos ss res wcs cap wcs temp 105 vdd 1.14}
        ff_cold {mos ff res bcs cap bcs temp -40 vdd 1.26}
        ss_cold {mos ss res bcs cap bcs temp -40 vdd 1.14}
        ff_hot  {mos ff res wcs cap wcs temp 105 vdd 1.14}
    }

    # Decided levels of the SR latch, as shares of the supply
    variable high_share 0.9
    variable low_share  0.1

    # A search that leaves a wider bracket has not closed on the threshold
    variable widest_bracket 0.2e-12
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc detector::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc detector::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc detector::header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "detector: unknown corner $corner"
    }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    dict with corners $corner {
        return [join [list \
            "* $corner" \
            ".lib $models/cornerMOSlv.lib mos_$mos" \
            ".lib $models/cornerRES.lib res_$res" \
            ".lib $models/cornerCAP.lib cap_$cap" \
            ".temp $temp" \
            ".param vdd=$vdd"] "\n"]
    }
}

# Hand runs include the leaf netlists that make netlists wrote. xschem
# comments out .subckt and .ends of a top-level cell unless top_is_subckt is
# set, so both forms are accepted.
proc detector::cells {names} {
    variable root
    set text ""
    foreach name $names {
        set path [file join $root build cells $name.spice]
        if {![file exists $path]} {
            error "detector: no netlist $path (run make netlists)"
        }
        set netlist [detector::slurp $path]
        regsub -all -line {^\*\*(\.subckt|\.ends)} $netlist {\1} netlist
        regsub -all -line -nocase {^\.end\s*$} $netlist {} netlist
        append text $netlist "\n"
    }
    return $text
}

# The bench keeps its title line first and takes the corner, the cells and
# the kit's standard cells after it.
proc detector::deck {bench header netlist} {
    set lines [split $bench "\n"]
    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    return [join [list [lindex $lines 0] $header $netlist ".include $stdcells" \
        {*}[lrange $lines 1 end]] "\n"]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# ngspice keeps the old value of a failed measure and goes on, so a failed
# measure in the log fails the run as an error does.

proc detector::simulate {folder deck} {
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    set ::env(PDK) ihp-sg13g2
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    detector::spill [file join $folder .spiceinit] "[detector::slurp $kit]\nset num_threads=1\n"
    detector::spill [file join $folder detector.sp] $deck
    foreach name {detector_trials.txt detector_current.txt detector_timing.txt} {
        file delete -force [file join $folder $name]
    }

    set log [file join $folder detector.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b detector.sp > detector.log 2>&1} sh $folder} message]} {
        error "detector: ngspice failed ($message), see $log"
    }
    foreach line [split [detector::slurp $log] "\n"] {
        if {[regexp {^(Error|ERROR)} $line] || [regexp {failed!} $line]} {
            error "detector: [string trim $line] (see $log)"
        }
    }
}

# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------
# One line a trial: previous decision, source offset, DIV - REF at the pins,
# and the SR latch before and after the REF edge. Returns a list of
# {previous source pin decision}, decision 1 when DIV was judged early.

proc detector::trials {path vdd} {
    if {![file exists $path]} { error "detector: $path is missing" }
    set found {}
    set number 0
    foreach line [split [detector::slurp $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 5} {
            error "detector: $path line $number has [llength $line] fields, not 5"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "detector: $path line $number: '$value' is not a number"
            }
        }
        lassign $line previous source pin start end
        if {$previous ni {0 1}} {
            error "detector: $path line $number: previous decision $previous is not 0 or 1"
        }
        set was [detector::level $start $vdd]
        if {$was ne $previous} {
            error "detector: $path line $number: the SR latch starts at $start V, not at the previous decision $previous"
        }
        set decision [detector::level $end $vdd]
        if {$decision eq ""} {
            error "detector: $path line $number: undecided, the SR latch holds $end V at DIV - REF = [format %.3f [expr {1e12 * $pin}]] ps"
        }
        lappend found [list $previous $source $pin $decision]
    }
    if {[llength $found] == 0} { error "detector: $path holds no trial" }
    return $found
}

# 1 or 0 for a level near a rail, empty between.
proc detector::level {value vdd} {
    variable high_share
    variable low_share
    if {$value > $high_share * $vdd} { return 1 }
    if {$value < $low_share * $vdd} { return 0 }
    return ""
}

# Threshold of the trials that follow one previous decision. The search moves
# the DIV source, whose offset is exact, so the decisions are sorted by it.
# With every early decision below every late one the threshold lies midway
# between the closest pair and the gap is the bracket. Where they overlap,
# the overlap is the gray zone and the threshold its middle. The threshold is
# carried to the pins by the mean difference of pin and source offsets over
# the trials within 1 ps of it, because one pin reading holds a few
# hundredths of a picosecond of step noise.
proc detector::threshold {trials previous} {
    set early {}
    set late {}
    set kept {}
    foreach trial $trials {
        lassign $trial was source pin decision
        if {$was != $previous} continue
        lappend kept $trial
        if {$decision} { lappend early $source } else { lappend late $source }
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        set seen [expr {[llength $early] ? "early" : "late"}]
        error "detector: after previous decision $previous every trial was $seen, the threshold lies outside the search"
    }
    set top    [tcl::mathfunc::max {*}$early]
    set bottom [tcl::mathfunc::min {*}$late]
    set middle [expr {($top + $bottom) / 2.0}]

    set shifts {}
    foreach trial $kept {
        lassign $trial was source pin decision
        if {abs($source - $middle) <= 1e-12} { lappend shifts [expr {$pin - $source}] }
    }
    if {[llength $shifts] < 2} {
        error "detector: after previous decision $previous fewer than two trials lie within 1 ps of the threshold"
    }
    set shift [expr {[tcl::mathop::+ {*}$shifts] / double([llength $shifts])}]

    dict create threshold [expr {$middle + $shift}] \
        bracket [expr {max($bottom - $top, 0.0)}] \
        gray [expr {max($top - $bottom, 0.0)}]
}

# ------------------------------------------------------------------------------
# EARLY timing
# ------------------------------------------------------------------------------
# DIV is early in the first cycle and late in the second, so EARLY must rise
# after the first falling REF edge and fall after the second. Returns the
# longest delay from a falling REF edge to EARLY and the smallest distance
# from an EARLY edge to a rising REF edge.

proc detector::timing {table vdd} {
    set time  [waves::column $table time]
    set ref   [waves::column $table v(ref)]
    set early [waves::column $table v(early)]
    set level [expr {$vdd / 2.0}]
    set rises [waves::crossings $time $ref $level rise]
    set falls [waves::crossings $time $ref $level fall]
    set ups   [waves::crossings $time $early $level rise]
    set downs [waves::crossings $time $early $level fall]
    if {[llength $falls] < 2 || [llength $rises] < 2} {
        error "detector: the timing run holds too few REF edges"
    }
    if {[llength $ups] != 1 || [llength $downs] != 1} {
        error "detector: EARLY rose [llength $ups] and fell [llength $downs] times, not once each"
    }
    set up   [lindex $ups 0]
    set down [lindex $downs 0]
    lassign $falls first second
    if {!($first < $up && $up < $second && $second < $down)} {
        error "detector: EARLY does not follow DIV, it rises at [detector::ns $up] and falls at [detector::ns $down] ns"
    }

    set delay [expr {max($up - $first, $down - $second)}]
    set margin {}
    foreach edge [list $up $down] {
        foreach rise $rises {
            set gap [expr {abs($edge - $rise)}]
            if {$margin eq "" || $gap < $margin} { set margin $gap }
        }
    }
    list $delay $margin
}

proc detector::ns {time} { format %.3f [expr {1e9 * $time}] }

# ------------------------------------------------------------------------------
# Figures of a run folder
# ------------------------------------------------------------------------------

proc detector::figures {folder vdd} {
    variable widest_bracket
    set trials [detector::trials [file join $folder detector_trials.txt] $vdd]
    foreach previous {1 0} {
        set found($previous) [detector::threshold $trials $previous]
        set bracket [dict get $found($previous) bracket]
        if {$bracket > $widest_bracket} {
            error "detector: after previous decision $previous the search left a bracket of [format %.3f [expr {1e12 * $bracket}]] ps"
        }
    }
    set after_early [dict get $found(1) threshold]
    set after_late  [dict get $found(0) threshold]

    set path [file join $folder detector_timing.txt]
    if {![file exists $path]} { error "detector: $path is missing" }
    lassign [detector::timing [waves::read $path] $vdd] delay margin

    set current [detector::current [file join $folder detector_current.txt]]

    set figures [dict create]
    dict set figures offset_ps          [expr {1e12 * ($after_early + $after_late) / 2.0}]
    dict set figures hysteresis_ps      [expr {1e12 * abs($after_early - $after_late)}]
    dict set figures gray_zone_ps       [expr {1e12 * max([dict get $found(1) gray], [dict get $found(0) gray])}]
    dict set figures bracket_ps         [expr {1e12 * max([dict get $found(1) bracket], [dict get $found(0) bracket])}]
    dict set figures after_early_ps     [expr {1e12 * $after_early}]
    dict set figures after_late_ps      [expr {1e12 * $after_late}]
    dict set figures trials             [llength $trials]
    dict set figures early_delay_ps     [expr {1e12 * $delay}]
    dict set figures early_margin_ps    [expr {1e12 * $margin}]
    dict set figures supply_current_ua  [expr {1e6 * $current}]
    return $figures
}

# Average supply current over one reference cycle, one line "current VALUE".
proc detector::current {path} {
    if {![file exists $path]} { error "detector: $path is missing" }
    set text [string trim [detector::slurp $path]]
    if {[llength $text] != 2 || [lindex $text 0] ne "current" || ![string is double -strict [lindex $text 1]]} {
        error "detector: $path does not hold one current"
    }
    return [lindex $text 1]
}

# ------------------------------------------------------------------------------
# Command line: tclsh benches/detector.tcl [CORNER]
# ------------------------------------------------------------------------------
# Under signoff the corner, cells and folder come from its environment. By
# hand the run goes to build/detector/CORNER.

proc detector::main {argv} {
    variable root
    variable corners
    set bench [detector::slurp [file join $root benches detector.sp]]
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header  [detector::slurp $::env(SIGNOFF_HEADER)]
        set netlist ".include $::env(SIGNOFF_NETLIST)"
        set vdd     $::env(SIGNOFF_VDD)
        set folder  $::env(SIGNOFF_DIR)
    } else {
        set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
        set header  [detector::header $corner]
        set netlist [detector::cells {bbpd refbuf counters}]
        set vdd     [dict get $corners $corner vdd]
        set folder  [file join $root build detector $corner]
    }
    detector::simulate $folder [detector::deck $bench $header $netlist]
    dict for {name value} [detector::figures $folder $vdd] {
        puts [format "%-18s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {detector::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

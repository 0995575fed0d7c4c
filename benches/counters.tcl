# ------------------------------------------------------------------------------
# counters.tcl    Figures of the counters testbench from its tables
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib waves.tcl]

namespace eval counters {}

# ------------------------------------------------------------------------------
# Edges of one table
# ------------------------------------------------------------------------------

proc counters::edges {table vdd} {
    set time  [waves::column $table time]
    set level [expr {$vdd / 2.0}]
    set found [dict create]
    foreach name {f4 ref restart mc div pw} {
        set values [waves::column $table v($name)]
        dict set found $name.rise [waves::crossings $time $values $level rise]
        dict set found $name.fall [waves::crossings $time $values $level fall]
        dict set found $name.both [waves::crossings $time $values $level both]
    }
    dict set found end [lindex $time end]
    return $found
}

proc counters::after {events start} {
    set kept {}
    foreach event $events {
        if {$event > $start} { lappend kept $event }
    }
    return $kept
}

proc counters::first_after {events start} {
    foreach event $events {
        if {$event > $start} { return $event }
    }
    return {}
}

# ------------------------------------------------------------------------------
# Divided clock after a restart
# ------------------------------------------------------------------------------
# Periods start at the first DIV rise one REF period after the last fall of
# RESTART. A period is a miscount when it is more than a quarter of an
# oscillator period away from N.

proc counters::pattern {edges fosc modulus} {
    set restarts [dict get $edges restart.fall]
    if {[llength $restarts] == 0} { error "counters: RESTART never falls" }
    set first_ref [counters::first_after [dict get $edges ref.rise] [lindex $restarts end]]
    if {$first_ref eq ""} { error "counters: no REF edge after RESTART falls" }
    set rises [counters::after [dict get $edges div.rise] $first_ref]
    if {[llength $rises] < 3} { error "counters: fewer than two DIV periods after restart" }

    set checked 0
    set miscounts 0
    set duties {}
    set widths {}
    set pulse_errors 0
    set pw_rises [dict get $edges pw.rise]
    set pw_falls [dict get $edges pw.fall]
    for {set index 1} {$index < [llength $rises]} {incr index} {
        set start [lindex $rises [expr {$index - 1}]]
        set stop  [lindex $rises $index]
        set periods [expr {($stop - $start) * $fosc}]
        incr checked
        if {abs($periods - $modulus) > 0.25} { incr miscounts }

        set fall [counters::first_after [dict get $edges div.fall] $start]
        if {$fall eq "" || $fall > $stop} { error "counters: DIV does not fall between rises at $start" }
        lappend duties [expr {100.0 * ($fall - $start) / ($stop - $start)}]

        set pulses [lindex [waves::counts_between [list $start $stop] $pw_rises] 0]
        if {$pulses != 1} { incr pulse_errors }
    }

    # PW against the F4 period that launched it
    set f4 [dict get $edges f4.rise]
    set errors {}
    foreach rise [counters::after $pw_rises [lindex $rises 0]] {
        set fall [counters::first_after $pw_falls $rise]
        set launch {}
        foreach edge $f4 {
            if {$edge > $rise} break
            set launch $edge
        }
        set next [counters::first_after $f4 $rise]
        if {$fall eq "" || $launch eq "" || $next eq ""} continue
        lappend widths [expr {$fall - $rise}]
        lappend errors [expr {abs(($fall - $rise) - ($next - $launch))}]
    }
    if {[llength $widths] == 0} { error "counters: no whole PW pulse after restart" }

    set f4 [counters::after $f4 [lindex $rises 0]]
    set mc [counters::after [dict get $edges mc.both] [lindex $rises 0]]
    lassign [counters::margins $f4 $mc] setup hold

    return [dict create checked $checked miscounts $miscounts \
                duty_min [tcl::mathfunc::min {*}$duties] duty_max [tcl::mathfunc::max {*}$duties] \
                pw_min [tcl::mathfunc::min {*}$widths] pw_max [tcl::mathfunc::max {*}$widths] \
                pw_error [tcl::mathfunc::max {*}$errors] \
                pulse_errors $pulse_errors setup $setup hold $hold]
}

# Setup runs from an MC change to the next rising F4 edge, and hold from a
# rising F4 edge to the next MC change. The smallest of each is returned.
proc counters::margins {clock changes} {
    if {[llength $clock] < 2 || [llength $changes] == 0} {
        error "counters: too few F4 edges or MC changes for a margin"
    }
    set setup {}
    set hold {}
    foreach change $changes {
        set next [counters::first_after $clock $change]
        set previous {}
        foreach edge $clock {
            if {$edge >= $change} break
            set previous $edge
        }
        if {$next ne ""} {
            set value [expr {$next - $change}]
            if {$setup eq "" || $value < $setup} { set setup $value }
        }
        if {$previous ne ""} {
            set value [expr {$change - $previous}]
            if {$hold eq "" || $value < $hold} { set hold $value }
        }
    }
    if {$setup eq "" || $hold eq ""} { error "counters: MC changes lie outside the F4 edges" }
    list $setup $hold
}

# ------------------------------------------------------------------------------
# Restart landing
# ------------------------------------------------------------------------------
# For each fall of RESTART: R1 is the next REF rise and R2 the one after it.
# The landing is the first DIV rise after R1, less R2.

proc counters::landings {edges} {
    set refs [dict get $edges ref.rise]
    set found {}
    foreach fall [dict get $edges restart.fall] {
        set first  [counters::first_after $refs $fall]
        if {$first eq ""} continue
        set second [counters::first_after $refs $first]
        if {$second eq ""} continue
        set period [expr {$second - $first}]
        if {$second + $period / 2 > [dict get $edges end]} continue
        set div [counters::first_after [dict get $edges div.rise] $first]
        if {$div eq ""} { error "counters: no DIV rise after the restart at $fall" }
        lappend found [expr {$div - $second}]
    }
    if {[llength $found] == 0} { error "counters: no complete restart in the table" }
    return $found
}

# ------------------------------------------------------------------------------
# Figures of a run folder
# ------------------------------------------------------------------------------
# Tables are pattern_FFFF_NN.txt and landing_FFFF_NN_K.txt, with the
# oscillator frequency in MHz, the modulus and the run index in the name.

proc counters::figures {folder vdd} {
    set patterns [lsort [glob -nocomplain -directory $folder pattern_*.txt]]
    set landings [lsort [glob -nocomplain -directory $folder landing_*.txt]]
    if {[llength $patterns] == 0 || [llength $landings] == 0} {
        error "counters: $folder lacks pattern or landing tables"
    }

    set checked 0
    set miscounts 0
    set pulse_errors 0
    set duties {}
    set widths {}
    set pw_errors {}
    set setups {}
    set holds {}
    foreach path $patterns {
        if {![regexp {pattern_(\d+)_(\d+)\.txt$} $path -> megahertz modulus]} {
            error "counters: can't read the case from $path"
        }
        set edges [counters::edges [waves::read $path] $vdd]
        set result [counters::pattern $edges [expr {$megahertz * 1e6}] $modulus]
        incr checked      [dict get $result checked]
        incr miscounts    [dict get $result miscounts]
        incr pulse_errors [dict get $result pulse_errors]
        lappend duties [dict get $result duty_min] [dict get $result duty_max]
        lappend widths [dict get $result pw_min] [dict get $result pw_max]
        lappend pw_errors [dict get $result pw_error]
        lappend setups [dict get $result setup]
        lappend holds  [dict get $result hold]
    }

    set landed {}
    foreach path $landings {
        if {![regexp {landing_\d+_(\d+)(_\d+)?\.txt$} $path -> modulus]} {
            error "counters: can't read the case from $path"
        }
        set found [counters::landings [counters::edges [waves::read $path] $vdd]]
        lappend landed {*}$found
        lappend by_modulus($modulus) {*}$found
    }

    set figures [dict create]
    dict set figures periods_checked     $checked
    dict set figures miscounts           $miscounts
    dict set figures pw_count_errors     $pulse_errors
    dict set figures div_duty_min_pct    [tcl::mathfunc::min {*}$duties]
    dict set figures div_duty_max_pct    [tcl::mathfunc::max {*}$duties]
    dict set figures pw_width_min_ps     [expr {1e12 * [tcl::mathfunc::min {*}$widths]}]
    dict set figures pw_width_max_ps     [expr {1e12 * [tcl::mathfunc::max {*}$widths]}]
    dict set figures pw_error_max_ps     [expr {1e12 * [tcl::mathfunc::max {*}$pw_errors]}]
    dict set figures mc_setup_min_ps     [expr {1e12 * [tcl::mathfunc::min {*}$setups]}]
    dict set figures mc_hold_min_ps      [expr {1e12 * [tcl::mathfunc::min {*}$holds]}]
    dict set figures restarts_checked    [llength $landed]
    dict set figures landing_min_ps      [expr {1e12 * [tcl::mathfunc::min {*}$landed]}]
    dict set figures landing_max_ps      [expr {1e12 * [tcl::mathfunc::max {*}$landed]}]
    foreach modulus [lsort -integer [array names by_modulus]] {
        dict set figures landing_n${modulus}_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$by_modulus($modulus)]}]
        dict set figures landing_n${modulus}_max_ps [expr {1e12 * [tcl::mathfunc::max {*}$by_modulus($modulus)]}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Command line: tclsh benches/counters.tcl [FOLDER [VDD]]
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
        puts stderr "counters: give the supply as an argument or in SIGNOFF_VDD"
        exit 1
    }
    if {[catch {counters::figures $folder $vdd} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%-20s = %.6g" $name $value]
    }
}

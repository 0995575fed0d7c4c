# ------------------------------------------------------------------------------
# prescaler.tcl    Decks, runs and figures of the prescaler benches
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval prescaler {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Hand runs only. Under signoff the corner comes from SIGNOFF_HEADER.
    variable corners {
        tt      {mos tt res typ cap typ temp 27  vdd 1.20 coil_q 11}
        ss_hot  {mos ss res wcs cap wcs temp 105 vdd 1.14 coil_q 10}
        ff_cold {mos ff res bcs cap bcs temp -40 vdd 1.26 coil_q 12}
    }
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc prescaler::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc prescaler::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Without top_is_subckt xschem comments out the .subckt and .ends of a
# top-level cell and closes it with .end, which would end the deck that it is
# pasted into. Both forms are accepted.
proc prescaler::cells {names} {
    variable root
    set text ""
    foreach name $names {
        set path [file join $root build cells $name.spice]
        if {![file exists $path]} {
            error "prescaler: no netlist $path (run make netlists)"
        }
        set netlist [prescaler::slurp $path]
        regsub -all -line {^\*\*(\.subckt|\.ends)} $netlist {\1} netlist
        regsub -all -line -nocase {^\.end\s*$} $netlist {} netlist
        if {![regexp -line "^\\.subckt\\s+$name\\s" $netlist]} {
            error "prescaler: $path holds no subckt $name"
        }
        append text $netlist "\n"
    }
    return $text
}

proc prescaler::header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "prescaler: unknown corner $corner"
    }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    dict with corners $corner {
        return [join [list \
            "* $corner" \
            ".lib $models/cornerMOSlv.lib mos_$mos" \
            ".lib $models/cornerRES.lib res_$res" \
            ".lib $models/cornerCAP.lib cap_$cap" \
            ".option method=trap" \
            ".temp $temp" \
            ".param vdd=$vdd" \
            ".param coil_q=$coil_q"] "\n"]
    }
}

proc prescaler::corner_value {corner key} {
    variable corners
    return [dict get $corners $corner $key]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc prescaler::prepare {folder} {
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    set ::env(PDK) ihp-sg13g2
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    prescaler::spill [file join $folder .spiceinit] "[prescaler::slurp $kit]\nset num_threads=1\n"
}

# Starts ngspice on a deck in its folder and returns the channel. finish
# waits for it and checks its log and outputs.
proc prescaler::start {folder name deck} {
    prescaler::spill [file join $folder $name.sp] $deck
    file delete -force [file join $folder $name.txt]
    set command [list sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name]
    return [open |$command r]
}

proc prescaler::finish {channel folder name} {
    set failed [catch {close $channel} message]
    set log [file join $folder $name.log]
    if {$failed} {
        error "prescaler: ngspice failed on $name ($message), see $log"
    }
    foreach line [split [prescaler::slurp $log] "\n"] {
        if {[regexp {^(Error|ERROR)} $line]} {
            error "prescaler: $name: $line (see $log)"
        }
    }
    set table [file join $folder $name.txt]
    if {![file exists $table] || [file size $table] == 0} {
        error "prescaler: $name wrote no table, see $log"
    }
    return $table
}

proc prescaler::simulate {folder name deck} {
    set channel [prescaler::start $folder $name $deck]
    return [prescaler::finish $channel $folder $name]
}

# ------------------------------------------------------------------------------
# Tank drive
# ------------------------------------------------------------------------------
# The oscillator is represented by its own coil cell at the corner's Q, tuned
# to fin by a differential capacitor and fed by a sine current that stands for
# the fundamental of the core's commutated current. div2fast thus sees the
# tank's resistance at fin and its capacitance at the harmonics, as it does on
# chip. The banks' losses are left out, which makes the source a little
# softer than the real tank. 25 fF is taken off the capacitor for the coil's
# own capacitance and the divider's coupled gates.

proc prescaler::tank_capacitance {fin} {
    set omega [expr {2 * acos(-1) * $fin}]
    return [expr {1.0 / ($omega * $omega * 1.6e-9) - 25e-15}]
}

# Differential current for a swing a side, from the coil's loss at fin.
proc prescaler::tank_current {fin coil_q swing} {
    set series [expr {2 * 2 * acos(-1) * 4e9 * 0.8e-9 / $coil_q}]
    set reactance [expr {2 * acos(-1) * $fin * 1.6e-9}]
    set parallel [expr {$reactance * $reactance / $series}]
    return [expr {2.0 * $swing / $parallel}]
}

proc prescaler::tank {fin current} {
    set capacitance [prescaler::tank_capacitance $fin]
    return [join [list \
        "xcoil  LP LN VDDA VSS coil" \
        "ctank  LP LN [format %.5g $capacitance]" \
        "idrive LN LP sin(0 [format %.6g $current] $fin)"] "\n"]
}

proc prescaler::supplies {} {
    return "vsupa VDDA 0 {vdd}\nvsupd VDD  0 {vdd}\nvgnd  VSS  0 0"
}

# The bias cell with diode loads on the two outputs that serve other blocks.
proc prescaler::bias {} {
    return [join {
        "xbias idco IBMS IBPS icml VB VDD VSS bias"
        "xidco idco idco VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
        "xicml icml icml VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
    } "\n"]
}

# Swing a side of the loaded oscillator at mid codes: band 8, fine code 64,
# the quarter-step and proportional units at mid-scale. The fixture is kicked
# as in the osc bench and read once the swing has settled.
proc prescaler::oscillator_swing {folder common} {
    variable root
    set codes {c3 1 c2 0 c1 0 c0 0 f6 1 f5 0 f4 0 f3 0 f2 0 f1 0 f0 0
               q2 0 q1 0 q0 1 d 0 p7 0 p6 0 p5 0 p4 1 p3 1 p2 1 p1 1 p0 0 pw 0}
    set sources {}
    foreach {pin level} $codes {
        lappend sources [format "v%-3s %-3s 0 %s" $pin $pin [expr {$level ? "{vdd}" : 0}]]
    }
    set deck [join [list \
        "Oscillator swing for the prescaler benches" \
        $common \
        ".include $root/spice/dco.spice" \
        ".include $root/benches/osc_fixture.spice" \
        "vsupa VDDA 0 {vdd}" \
        "vsupd VDD  0 {vdd}" \
        {*}$sources \
        "xfix LP LN VDDA VDD 0 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 q2 q1 q0 d" \
        "+ p7 p6 p5 p4 p3 p2 p1 p0 pw osc_fixture" \
        "ikick LP LN pulse(0 8m 0 10p 10p 100p 1)" \
        ".tran 2p 4n 0 2p" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata swing.txt v(lp)" \
        ".endc" \
        ".end"] "\n"]
    set table [waves::read [prescaler::simulate $folder swing $deck]]
    return [prescaler::amplitude [prescaler::window \
        [waves::column $table time] [waves::column $table v(lp)] 2.5e-9 4e-9]]
}

# The first guess of the drive current ignores the divider's loading, so a
# short run of the tank with div2fast, div2ms and the bias scales it to give
# the oscillator's swing at LP. The tank settles with a time constant near
# 1 ns, so the swing is read from 5 ns on.
proc prescaler::drive_current {folder common fin coil_q swing} {
    set current [prescaler::tank_current $fin $coil_q $swing]
    set step [expr {1.0 / $fin / 50}]
    set deck [join [list \
        "Drive calibration for the prescaler benches" \
        $common \
        [prescaler::supplies] \
        [prescaler::tank $fin $current] \
        [prescaler::bias] \
        "xfast LP LN VB ck ckb VDDA VSS div2fast" \
        "xms   ck ckb IBMS i ib q qb VDDA VSS div2ms" \
        ".tran $step 6n 0 $step" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata calibration.txt v(lp)" \
        ".endc" \
        ".end"] "\n"]
    set table [waves::read [prescaler::simulate $folder calibration $deck]]
    set reached [prescaler::amplitude [prescaler::window \
        [waves::column $table time] [waves::column $table v(lp)] 5e-9 6e-9]]
    return [expr {$current * $swing / $reached}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc prescaler::window {times values from to} {
    set kept {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} { lappend kept $value }
    }
    if {[llength $kept] < 2} {
        error "prescaler: fewer than two samples between $from and $to"
    }
    return $kept
}

proc prescaler::amplitude {values} {
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / 2.0}]
}

# Each divider period in input periods, from the first divider edge after
# start. A period more than a quarter of an input period away from N is a
# miscount. Whole periods that the run still holds after the last divider
# edge are miscounts too, so a divider that stops never passes.
proc prescaler::count_check {inputs divs modulus start stop} {
    foreach edge [concat $inputs $divs] {
        if {![string is double -strict $edge]} {
            error "prescaler: edge time '$edge' is not a number"
        }
    }
    set kept {}
    foreach edge $inputs {
        if {$edge >= $start && $edge <= $stop} { lappend kept $edge }
    }
    if {[llength $kept] < 2} {
        error "prescaler: fewer than two input edges between $start and $stop"
    }
    set period [expr {([lindex $kept end] - [lindex $kept 0]) / ([llength $kept] - 1)}]

    set edges {}
    foreach edge $divs {
        if {$edge > $start && $edge <= $stop} { lappend edges $edge }
    }
    set lengths {}
    set miscounts 0
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set length [expr {([lindex $edges $index] - [lindex $edges [expr {$index - 1}]]) / $period}]
        lappend lengths $length
        if {abs($length - $modulus) > 0.25} { incr miscounts }
    }
    set last [expr {[llength $edges] ? [lindex $edges end] : $start}]
    incr miscounts [expr {int(($stop - $last) / ($modulus * $period))}]
    return [dict create periods [llength $lengths] miscounts $miscounts lengths $lengths]
}

# Largest departure of the spacing I to Q, Q to IB, IB to QB and QB to I
# from a quarter of the period, averaged over the whole cycles found.
proc prescaler::quadrature_skew {i_rise q_rise i_fall q_fall} {
    if {[llength $i_rise] < 2} {
        error "prescaler: fewer than two rising crossings of I"
    }
    set sums {0.0 0.0 0.0 0.0}
    set cycles 0
    for {set index 1} {$index < [llength $i_rise]} {incr index} {
        set start [lindex $i_rise [expr {$index - 1}]]
        set stop  [lindex $i_rise $index]
        set period [expr {$stop - $start}]
        set marks [list $start]
        foreach phase [list $q_rise $i_fall $q_fall] {
            set found {}
            foreach edge $phase {
                if {$edge > $start && $edge < $stop} { set found $edge; break }
            }
            if {$found eq ""} {
                error "prescaler: a phase has no crossing between [format %.4g $start] and [format %.4g $stop]"
            }
            lappend marks $found
        }
        lappend marks $stop
        set updated {}
        for {set step 0} {$step < 4} {incr step} {
            set spacing [expr {[lindex $marks [expr {$step + 1}]] - [lindex $marks $step]}]
            lappend updated [expr {[lindex $sums $step] + $spacing - $period / 4.0}]
        }
        set sums $updated
        incr cycles
    }
    set worst 0.0
    foreach sum $sums {
        set deviation [expr {abs($sum / $cycles)}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return $worst
}

# Figures of a divider run: the count check from start, and the quadrature
# skew and the swing at LP from the first divider edge after start.
proc prescaler::divider_figures {table vdd modulus start stop} {
    set time [waves::column $table time]
    set inputs [waves::crossings $time [waves::column $table vin] 0.0 rise]
    set divs [waves::crossings $time [waves::column $table v(div)] [expr {$vdd / 2.0}] rise]
    set check [prescaler::count_check $inputs $divs $modulus $start $stop]

    set from $start
    foreach edge $divs {
        if {$edge > $start} { set from $edge; break }
    }
    set phases {}
    foreach {plus minus} {v(i) v(ib) v(q) v(qb)} {
        set difference {}
        foreach a [waves::column $table $plus] b [waves::column $table $minus] {
            lappend difference [expr {$a - $b}]
        }
        foreach edge {rise fall} {
            set kept {}
            foreach crossing [waves::crossings $time $difference 0.0 $edge] {
                if {$crossing >= $from && $crossing <= $stop} { lappend kept $crossing }
            }
            lappend phases $kept
        }
    }
    lassign $phases i_rise i_fall q_rise q_fall
    set skew [prescaler::quadrature_skew $i_rise $q_rise $i_fall $q_fall]
    set swing [prescaler::amplitude [prescaler::window $time [waves::column $table v(lp)] $from $stop]]
    return [dict create miscounts [dict get $check miscounts] periods [dict get $check periods] \
        skew $skew swing $swing]
}

# ------------------------------------------------------------------------------
# C0 launch sweep
# ------------------------------------------------------------------------------

# One run of the sweep: F4 periods in input periods from 'from' on, and the
# median time from a rising F4 edge to the next rising edge of the delayed
# copy that clocks pscctrl. A run is good with at least five periods, each
# within a quarter of an input period of five.
proc prescaler::launch_run {table fin vdd from} {
    set time [waves::column $table time]
    set level [expr {$vdd / 2.0}]
    set edges {}
    foreach edge [waves::crossings $time [waves::column $table v(f4)] $level rise] {
        if {$edge >= $from} { lappend edges $edge }
    }
    set late [waves::crossings $time [waves::column $table v(f4late)] $level rise]
    set periods {}
    for {set index 1} {$index < [llength $edges]} {incr index} {
        lappend periods [expr {([lindex $edges $index] - [lindex $edges [expr {$index - 1}]]) * $fin}]
    }
    set shifts {}
    foreach edge $edges {
        foreach candidate $late {
            if {$candidate > $edge} { lappend shifts [expr {$candidate - $edge}]; break }
        }
    }
    if {[llength $shifts] == 0} {
        error "prescaler: the delayed clock never follows F4"
    }
    set good [expr {[llength $periods] >= 5}]
    foreach period $periods {
        if {abs($period - 5.0) > 0.25} { set good 0 }
    }
    set sorted [lsort -real $periods]
    set shift [lindex [lsort -real $shifts] [expr {[llength $shifts] / 2}]]
    return [dict create good $good count [llength $periods] shift $shift \
        shortest [expr {[llength $sorted] ? [lindex $sorted 0] : 0.0}] \
        longest [expr {[llength $sorted] ? [lindex $sorted end] : 0.0}]]
}

# From pairs of shift and verdict, the passing stretch of shifts around the
# design's own launch at zero, with shifts taken modulo the F4 period into
# (-period/2, period/2]. A gap wider than 1.5 steps ends the stretch. Empty
# when no passing shift lies within 1.5 steps of zero.
proc prescaler::launch_window {verdicts period step} {
    set passing {}
    foreach {shift good} $verdicts {
        if {!$good} continue
        set shift [expr {fmod($shift, $period)}]
        if {$shift < 0} { set shift [expr {$shift + $period}] }
        if {$shift > $period / 2} { set shift [expr {$shift - $period}] }
        lappend passing $shift
    }
    set passing [lsort -real $passing]
    set nearest {}
    foreach shift $passing {
        if {$nearest eq "" || abs($shift) < abs([lindex $passing $nearest])} {
            set nearest [lsearch -exact -real $passing $shift]
        }
    }
    if {$nearest eq "" || abs([lindex $passing $nearest]) > 1.5 * $step} {
        return {}
    }
    set low [lindex $passing $nearest]
    set high $low
    for {set index [expr {$nearest + 1}]} {$index < [llength $passing]} {incr index} {
        if {[lindex $passing $index] - $high > 1.5 * $step} break
        set high [lindex $passing $index]
    }
    for {set index [expr {$nearest - 1}]} {$index >= 0} {incr index -1} {
        if {$low - [lindex $passing $index] > 1.5 * $step} break
        set low [lindex $passing $index]
    }
    return [list $low $high]
}

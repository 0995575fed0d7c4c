# ------------------------------------------------------------------------------
# prescaler.tcl    Decks, runs and figures of the prescaler benches
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] waves.tcl]
source [file join [file dirname [file normalize [info script]]] probe.tcl]

namespace eval prescaler {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Hand runs only. Under signoff the corner comes from SIGNOFF_HEADER.
    variable corners {
        tt      {mos tt res typ cap typ temp 27  vdd 1.20 coil_q 11}
        ss_hot  {mos ss res wcs cap wcs temp 105 vdd 1.14 coil_q 10}
        ff_cold {mos ff res bcs cap bcs temp -40 vdd 1.26 coil_q 12}
    }

    # Code pins of the oscillator fixture after its four coarse bits, in port
    # order, with their levels: fine code 64 at mid-range (T3 to T0 on), the
    # quarter-step and proportional units at mid-scale, PW low.
    variable fine_codes  {t6 0 t5 0 t4 0 t3 1 t2 1 t1 1 t0 1 f3 0 f2 0 f1 0 f0 0}
    variable other_codes {q2 0 q1 0 q0 1 d 0 p7 0 p6 0 p5 0 p4 1 p3 1 p2 1 p1 1 p0 0 pw 0}
    variable bands 16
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

proc prescaler::finish {channel folder name {tables {}}} {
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
    if {![llength $tables]} { set tables [list $name] }
    set paths {}
    foreach table $tables {
        set path [file join $folder $table.txt]
        if {![file exists $path] || [file size $path] == 0} {
            error "prescaler: $name wrote no table $table.txt, see $log"
        }
        lappend paths $path
    }
    return [expr {[llength $paths] == 1 ? [lindex $paths 0] : $paths}]
}

proc prescaler::simulate {folder name deck {tables {}}} {
    foreach table $tables { file delete -force [file join $folder $table.txt] }
    set channel [prescaler::start $folder $name $deck]
    return [prescaler::finish $channel $folder $name $tables]
}

# ------------------------------------------------------------------------------
# Oscillator band and swing
# ------------------------------------------------------------------------------
# The loaded oscillator fixture runs one band at a time with its fine code at
# mid-range, kicked at t = 0 as in the osc bench. The frequency is read over
# the whole periods from 2 ns and the swing a side of LP from 2.5 ns, where it
# lies within 1 % of its settled value (5 ps step, 50 steps a cycle at 4 GHz).

proc prescaler::band_deck {common bands} {
    variable root
    variable fine_codes
    variable other_codes
    set sources {}
    set pins {}
    foreach {pin weight} {c3 8 c2 4 c1 2 c0 1} {
        lappend sources [format "v%-3s %-3s 0 {vdd*(floor(band/%d)-2*floor(band/%d))}" \
            $pin $pin $weight [expr {2 * $weight}]]
        lappend pins $pin
    }
    foreach {pin level} [concat $fine_codes $other_codes] {
        lappend sources [format "v%-3s %-3s 0 %s" $pin $pin [expr {$level ? "{vdd}" : 0}]]
        lappend pins $pin
    }
    set runs {}
    foreach band $bands {
        lappend runs "alterparam band=$band" "reset" "tran 5p 3.5n 0 5p" "wrdata band_$band.txt v(lp) v(ln)"
    }
    return [join [list \
        "Oscillator bands for the prescaler bench" \
        $common \
        ".include $root/spice/dco.spice" \
        ".include $root/benches/osc_fixture.spice" \
        ".param band=0" \
        "vsupa VDDA 0 {vdd}" \
        "vsupd VDD  0 {vdd}" \
        {*}$sources \
        "xfix LP LN VDDA VDD 0 $pins osc_fixture" \
        "ikick LP LN pulse(0 8m 0 10p 10p 100p 1)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        {*}$runs \
        ".endc" \
        ".end"] "\n"]
}

# Frequency and swing a side of one band's run.
proc prescaler::tank_reading {table} {
    set time [waves::column $table time]
    set lp [waves::column $table v(lp)]
    set difference [lmap a $lp b [waves::column $table v(ln)] {expr {$a - $b}}]
    set rises [lmap edge [waves::crossings $time $difference 0.0 rise] {
        if {$edge < 2e-9} continue
        set edge
    }]
    if {[llength $rises] < 3} {
        error "prescaler: the oscillator made fewer than two periods after 2 ns"
    }
    set frequency [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
    set swing [prescaler::amplitude [prescaler::window $time $lp 2.5e-9 [lindex $time end]]]
    return [dict create frequency $frequency swing $swing]
}

# From the frequencies read so far (band to Hz, the end bands among them),
# either {done BAND}, the band that gives fin with its fine code nearest
# mid-range, or {read BAND}, the band to read next. Outside the range the
# nearer end band is done. Inside, a band within half the mean band step of
# fin is done, and otherwise the bands that bracket fin are interpolated in
# 1/f^2, which is linear in the tank's capacitance.
proc prescaler::next_band {readings fin lowest highest} {
    foreach band [dict keys $readings] {
        set frequency [dict get $readings $band]
        if {![string is integer -strict $band] || ![string is double -strict $frequency]
            || $frequency <= 0} {
            error "prescaler: band reading '$band $frequency' is garbled"
        }
    }
    foreach end [list $lowest $highest] {
        if {![dict exists $readings $end]} {
            error "prescaler: end band $end has not been read"
        }
    }
    set bands [lsort -integer [dict keys $readings]]
    for {set index 1} {$index < [llength $bands]} {incr index} {
        set below [dict get $readings [lindex $bands [expr {$index - 1}]]]
        if {[dict get $readings [lindex $bands $index]] <= $below} {
            error "prescaler: band frequencies do not rise with the band"
        }
    }
    if {$fin <= [dict get $readings $lowest]} { return [list done $lowest] }
    if {$fin >= [dict get $readings $highest]} { return [list done $highest] }

    foreach band $bands {
        if {[dict get $readings $band] <= $fin} { set low $band }
    }
    set high [lindex $bands [expr {[lsearch -exact $bands $low] + 1}]]
    set f_low  [dict get $readings $low]
    set f_high [dict get $readings $high]
    set nearest [expr {$fin - $f_low <= $f_high - $fin ? $low : $high}]
    set step [expr {($f_high - $f_low) / ($high - $low)}]
    if {$high - $low == 1 || abs([dict get $readings $nearest] - $fin) <= $step / 2} {
        return [list done $nearest]
    }
    set share [expr {(1.0 / ($fin * $fin) - 1.0 / ($f_low * $f_low))
                     / (1.0 / ($f_high * $f_high) - 1.0 / ($f_low * $f_low))}]
    set guess [expr {round($low + $share * ($high - $low))}]
    set guess [expr {min(max($guess, $low + 1), $high - 1)}]
    return [list read $guess]
}

# Band, frequency and swing of the band that gives fin at this corner.
proc prescaler::oscillator_band {folder common fin} {
    variable bands
    set lowest 0
    set highest [expr {$bands - 1}]
    set readings {}
    set frequencies {}
    set pending [list $lowest $highest]
    for {set round 0} {$round < 5} {incr round} {
        set tables [lmap band $pending { string cat band_ $band }]
        set paths [prescaler::simulate $folder bands_$round [prescaler::band_deck $common $pending] $tables]
        foreach band $pending path $paths {
            set reading [prescaler::tank_reading [waves::read $path]]
            dict set readings $band $reading
            dict set frequencies $band [dict get $reading frequency]
        }
        lassign [prescaler::next_band $frequencies $fin $lowest $highest] state band
        if {$state eq "done"} {
            return [dict merge [dict get $readings $band] [dict create band $band]]
        }
        set pending [list $band]
    }
    error "prescaler: no band found for [format %.4g $fin] Hz after five rounds"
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

# Program P and swallow S as static pins through 1k, for N = 4P + S
proc prescaler::program {program swallow} {
    set lines {}
    set bits {}
    foreach value [list $program $swallow] {
        lappend bits [expr {($value >> 2) & 1}] [expr {($value >> 1) & 1}] [expr {$value & 1}]
    }
    foreach name {P2 P1 P0 S2 S1 S0} bit $bits {
        lappend lines [format "v%s %s_in 0 %s" $name $name [expr {$bit ? "{vdd}" : 0}]]
        lappend lines [format "r%s %s_in %s 1k" $name $name $name]
    }
    return [join $lines "\n"]
}

# REF as a PWL source: a first edge at 0.3 ns while RESTART is still high,
# then regular from start on, with 50 ps edges
proc prescaler::reference {start stop period} {
    set points {0 0}
    set edges [list 0.3e-9 1e-9]
    for {set rise $start} {$rise < $stop} {set rise [expr {$rise + $period}]} {
        lappend edges $rise [expr {$period / 2}]
    }
    foreach {rise width} $edges {
        foreach {time level} [list $rise 0 [expr {$rise + 50e-12}] {vdd} \
                [expr {$rise + $width}] {vdd} [expr {$rise + $width + 50e-12}] 0] {
            lappend points [format %.6e $time] $level
        }
    }
    return "pwl([join $points { }])"
}

# REF through its buffer, RESTART falling at 0.6 ns and RSTB rising at 2 ns,
# as from the logic; source is the REF source's waveform
proc prescaler::controls {source} {
    return [join [list \
        "* reference, restart and rotation hold" \
        "vref   ref_in 0 $source" \
        "rref   ref_in ref_src 100" \
        "xref   REF ref_src VDD VSS sg13g2_buf_2" \
        "xwref  REF VSS cparasitic C=20f" \
        "vrst   restart_in 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)" \
        "xrst   RESTART restart_in VDD VSS sg13g2_buf_1" \
        "vrstb  rstb_in 0 pwl(0 0 2n 0 2.05n {vdd})" \
        "xrstb  RSTB rstb_in VDD VSS sg13g2_buf_1"] "\n"]
}

# The detector's loads on DIV and DIVB and the logic's on PW
proc prescaler::detector_loads {} {
    return [join {
        "xwdiv  DIV VSS cparasitic C=10f"
        "xwdivb DIVB VSS cparasitic C=10f"
        "xldiv  div_load DIV VDD VSS sg13g2_inv_1"
        "xldivb divb_load DIVB VDD VSS sg13g2_inv_1"
        "xwpw   PW VSS cparasitic C=15f"
        "xlpw   pw_load PW VDD VSS sg13g2_inv_1"
    } "\n"]
}

# The monitor's two input stages on I, IB, Q and QB, gated off
proc prescaler::monitor_off {} {
    return [join {
        "ven    en_in 0 0"
        "ren    en_in EN 1k"
        "xmoni  I IB EN mon_ck VDD VSS rip_front"
        "xmonq  Q QB EN mon_dummy VDD VSS rip_front"
    } "\n"]
}

# The tank's load in a drive run: the prescaler core on the bias, held in
# reset with RSTB low and C0, C1, C2 and C0B at the levels that pscctrl
# gives them there, so div2ms drives the inputs of phasesel as in the
# divider.
proc prescaler::core_load {} {
    return "xcore LP LN VB IBMS IBPS VSS VDD VSS VSS VSS i ib q qb f4 VDDA VDD VSS prescaler_core"
}

# The first guess of the drive current ignores the divider's loading, so a
# short run of the tank with the prescaler core and the bias scales it to
# give the oscillator's swing at LP. The tank settles with a time constant
# near 1 ns, so the swing is read from 5 ns on.
proc prescaler::drive_current {folder common fin coil_q swing} {
    set current [prescaler::tank_current $fin $coil_q $swing]
    set step [expr {1.0 / $fin / 50}]
    set deck [join [list \
        "Drive calibration for the prescaler benches" \
        $common \
        [prescaler::supplies] \
        [prescaler::tank $fin $current] \
        [prescaler::bias] \
        [prescaler::core_load] \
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
# Count check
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
    return [dict create periods [llength $lengths] miscounts $miscounts lengths $lengths period $period]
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

# ------------------------------------------------------------------------------
# Phase steps
# ------------------------------------------------------------------------------
# Phases are numbered in the order of the rotation: I 0, Q 1, IB 2, QB 3. The
# I amplifier shows I with its latched polarity high and IB with it low, and
# the Q amplifier likewise Q or QB. A step from phase p to p + 1 adds one
# input period to its F4 period.

# Phase that makes each rising F4 edge: the amplifier that is enabled and
# high at the edge, with its polarity. Empty where no amplifier or both
# qualify.
proc prescaler::phases {table rises vdd} {
    set half [expr {$vdd / 2.0}]
    set time [waves::column $table time]
    foreach name {en_i en_q out_i out_q pol_i pol_q} {
        set column($name) [waves::column $table $name]
    }
    set result {}
    foreach rise $rises {
        set found {}
        foreach amplifier {i q} base {0 1} {
            set enabled [waves::value_at $time $column(en_$amplifier) $rise]
            set output  [waves::value_at $time $column(out_$amplifier) $rise]
            if {$enabled > $half && $output > $half} {
                set polarity [expr {[waves::value_at $time $column(pol_$amplifier) $rise] > $half}]
                lappend found [expr {$base + 2 * (1 - $polarity)}]
            }
        }
        lappend result [expr {[llength $found] == 1 ? [lindex $found 0] : ""}]
    }
    return $result
}

# Index k of every F4 period from rise k to rise k + 1 that steps its phase
# by one, as pairs of k and the phase it leaves.
proc prescaler::steps {phases} {
    set result {}
    for {set index 0} {$index + 1 < [llength $phases]} {incr index} {
        set from [lindex $phases $index]
        set to [lindex $phases [expr {$index + 1}]]
        if {$from eq "" || $to eq ""} continue
        if {($to - $from + 4) % 4 == 1} { lappend result $index $from }
    }
    return $result
}

# Mean F4 period of each of the four steps (I to Q, Q to IB, IB to QB, QB to
# I) less the mean over the four, and the largest less the smallest.
proc prescaler::step_pattern {rises steps} {
    foreach step {0 1 2 3} { set periods($step) {} }
    foreach {index from} $steps {
        set length [expr {[lindex $rises [expr {$index + 1}]] - [lindex $rises $index]}]
        lappend periods($from) $length
    }
    set means {}
    foreach step {0 1 2 3} {
        if {![llength $periods($step)]} {
            error "prescaler: no F4 period holds step $step"
        }
        lappend means [expr {[tcl::mathop::+ {*}$periods($step)] / [llength $periods($step)]}]
    }
    set average [expr {[tcl::mathop::+ {*}$means] / 4.0}]
    set sorted [lsort -real $means]
    return [dict create \
        deviations [lmap mean $means { expr {$mean - $average} }] \
        spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]]
}

# Margins of each step, taken where the phases reach the selection gates.
# The make of the new amplifier must come before the old phase falls, and
# the break of the old amplifier before that phase rises again, or the step
# is lost to its F4 period. The make is the last rise of the new enable
# before the new amplifier's F4 edge, and the break the first fall of the
# old enable after the make. The old phase falls at its next crossing at
# div2ms after the edge that it made, delayed by its amplifier's fall delay,
# taken at its previous fall, when that amplifier still showed it, and it
# rises again at the crossing after that, delayed by the rise delay taken at
# the rise that made the edge. Returns a list of {make break} leads, a step
# each; a lead at or below zero is a lost step.
#
# edges is a dict of edge lists: make_i, make_q, break_i and break_q (rises
# and falls of the enables), out_rise_i, out_rise_q, out_fall_i and
# out_fall_q (the amplifier outputs), and rise_0 to rise_3 and fall_0 to
# fall_3 (I, Q, IB and QB at div2ms).
proc prescaler::transfer_leads {rises steps edges} {
    set leads {}
    foreach {index from} $steps {
        set old [expr {$from % 2 ? "q" : "i"}]
        set new [expr {$from % 2 ? "i" : "q"}]
        if {$index < 1} {
            error "prescaler: step at the first F4 edge has no earlier edge"
        }
        set before [lindex $rises [expr {$index - 1}]]
        set edge   [lindex $rises $index]
        set after  [lindex $rises [expr {$index + 1}]]

        set make {}
        foreach time [dict get $edges make_$new] {
            if {$time > $before && $time < $after} { set make $time }
        }
        set broken {}
        if {$make ne ""} {
            foreach time [dict get $edges break_$old] {
                if {$time > $make} { set broken $time; break }
            }
        }
        set fall {}
        set previous {}
        foreach time [dict get $edges fall_$from] {
            if {$time < $edge} { set previous $time }
            if {$time > $edge} { set fall $time; break }
        }
        set again {}
        set made {}
        foreach time [dict get $edges rise_$from] {
            if {$time < $edge} { set made $time }
            if {$fall ne "" && $time > $fall} { set again $time; break }
        }
        set shown_fall {}
        if {$previous ne ""} {
            foreach time [dict get $edges out_fall_$old] {
                if {$time > $previous} { set shown_fall $time; break }
            }
        }
        set shown_rise {}
        if {$made ne ""} {
            foreach time [dict get $edges out_rise_$old] {
                if {$time > $made} { set shown_rise $time; break }
            }
        }
        foreach {name value} [list make $make break $broken fall $fall "second rise" $again \
                "amplifier fall" $shown_fall "amplifier rise" $shown_rise] {
            if {$value eq ""} {
                error "prescaler: step at F4 edge [format %.4g $edge] has no $name"
            }
        }
        if {$shown_fall - $previous > $after - $edge || $shown_rise - $made > $after - $edge} {
            error "prescaler: amplifier $old did not follow its phase before [format %.4g $edge]"
        }
        lappend leads [list \
            [expr {$fall + ($shown_fall - $previous) - $make}] \
            [expr {$again + ($shown_rise - $made) - $broken}]]
    }
    return $leads
}

# Smallest time from a change of MC to the falling F4 edge that samples it.
proc prescaler::setup_margin {changes falls} {
    set margins {}
    foreach change $changes {
        foreach fall $falls {
            if {$fall > $change} { lappend margins [expr {$fall - $change}]; break }
        }
    }
    if {![llength $margins]} {
        error "prescaler: no change of MC is followed by a falling F4 edge"
    }
    return [lindex [lsort -real $margins] 0]
}

# Smallest make lead, smallest break lead and the smaller of the two.
proc prescaler::worst_leads {leads} {
    if {![llength $leads]} {
        error "prescaler: no leads to take the worst of"
    }
    set makes [lmap pair $leads { lindex $pair 0 }]
    set breaks [lmap pair $leads { lindex $pair 1 }]
    set make [lindex [lsort -real $makes] 0]
    set break [lindex [lsort -real $breaks] 0]
    return [dict create make $make break $break margin [expr {min($make, $break)}]]
}

# Edge lists of a run for transfer_leads. crossings holds the zero
# crossings of I - IB and Q - QB as i_rise, i_fall, q_rise and q_fall.
proc prescaler::step_edges {table vdd crossings} {
    set half [expr {$vdd / 2.0}]
    set time [waves::column $table time]
    set edges [dict create \
        rise_0 [dict get $crossings i_rise] fall_0 [dict get $crossings i_fall] \
        rise_1 [dict get $crossings q_rise] fall_1 [dict get $crossings q_fall] \
        rise_2 [dict get $crossings i_fall] fall_2 [dict get $crossings i_rise] \
        rise_3 [dict get $crossings q_fall] fall_3 [dict get $crossings q_rise]]
    foreach amplifier {i q} {
        dict set edges make_$amplifier [waves::crossings $time [waves::column $table en_$amplifier] $half rise]
        dict set edges break_$amplifier [waves::crossings $time [waves::column $table en_$amplifier] $half fall]
        dict set edges out_rise_$amplifier [waves::crossings $time [waves::column $table out_$amplifier] $half rise]
        dict set edges out_fall_$amplifier [waves::crossings $time [waves::column $table out_$amplifier] $half fall]
    }
    return $edges
}

# ------------------------------------------------------------------------------
# Figures of a divider run
# ------------------------------------------------------------------------------
# The count check runs from start. The swing, the quadrature skew and the F4
# figures are taken from the first divider edge after start, over the
# periods that the count check judges. A margin or pattern that cannot be
# taken is left out with its reason under problems, so that a divider that
# miscounts still reports its miscounts.

proc prescaler::divider_figures {table vdd modulus start stop} {
    set half [expr {$vdd / 2.0}]
    set time [waves::column $table time]
    set inputs [waves::crossings $time [waves::column $table vin] 0.0 rise]
    set divs [waves::crossings $time [waves::column $table v(div)] $half rise]
    set check [prescaler::count_check $inputs $divs $modulus $start $stop]
    set figures [dict create miscounts [dict get $check miscounts] periods [dict get $check periods]]

    set from $start
    foreach edge $divs {
        if {$edge > $start} { set from $edge; break }
    }
    set differences {}
    foreach {plus minus} {v(i) v(ib) v(q) v(qb)} {
        lappend differences [lmap a [waves::column $table $plus] b [waves::column $table $minus] {
            expr {$a - $b}
        }]
    }
    lassign $differences i_difference q_difference
    set crossings {}
    foreach name {i_rise i_fall q_rise q_fall} difference [list $i_difference $i_difference $q_difference $q_difference] \
            edge {rise fall rise fall} {
        dict set crossings $name [waves::crossings $time $difference 0.0 $edge]
    }
    set kept {}
    foreach name {i_rise q_rise i_fall q_fall} {
        lappend kept [lmap crossing [dict get $crossings $name] {
            if {$crossing < $from || $crossing > $stop} continue
            set crossing
        }]
    }
    dict set figures skew [prescaler::quadrature_skew {*}$kept]
    dict set figures swing [prescaler::amplitude [prescaler::window $time [waves::column $table v(lp)] $from $stop]]

    # F4 edges from the first divider edge on, with one edge before it
    set rises {}
    foreach edge [waves::crossings $time [waves::column $table v(f4)] $half rise] {
        if {$edge <= $stop} { lappend rises $edge }
    }
    set first 0
    while {$first < [llength $rises] && [lindex $rises $first] < $from} { incr first }
    set rises [lrange $rises [expr {max(0, $first - 1)}] end]
    set falls [waves::crossings $time [waves::column $table v(f4)] $half fall]
    set changes [lmap edge [waves::crossings $time [waves::column $table mc] $half both] {
        if {$edge < $from || $edge > $stop} continue
        set edge
    }]
    if {[catch {prescaler::setup_margin $changes $falls} setup]} {
        dict lappend figures problems $setup
    } else {
        dict set figures setup $setup
    }
    set phases [prescaler::phases $table $rises $vdd]
    set steps [prescaler::steps $phases]
    dict set figures steps [expr {[llength $steps] / 2}]
    dict set figures unknown [llength [lsearch -all -exact $phases ""]]
    if {![llength $steps]} {
        return $figures
    }

    set edges [prescaler::step_edges $table $vdd $crossings]
    if {[catch {prescaler::transfer_leads $rises $steps $edges} leads]} {
        dict lappend figures problems $leads
    } else {
        set figures [dict merge $figures [prescaler::worst_leads $leads]]
    }
    if {[catch {prescaler::step_pattern $rises $steps} pattern]} {
        dict lappend figures problems $pattern
    } else {
        dict set figures pattern $pattern
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Launch sweep
# ------------------------------------------------------------------------------

# Verdict of one sweep run: every F4 period from 'from' on is four or five
# input periods as its phases say, at least six steps are seen, and none is
# lost.
proc prescaler::sweep_run {rises phases fin from} {
    set kept {}
    set kept_phases {}
    foreach rise $rises phase $phases {
        if {$rise >= $from} {
            lappend kept $rise
            lappend kept_phases $phase
        }
    }
    set steps [prescaler::steps $kept_phases]
    set good [expr {[llength $steps] / 2 >= 6}]
    set shortest {}
    set longest {}
    for {set index 1} {$index < [llength $kept]} {incr index} {
        set length [expr {([lindex $kept $index] - [lindex $kept [expr {$index - 1}]]) * $fin}]
        if {$shortest eq "" || $length < $shortest} { set shortest $length }
        if {$longest eq "" || $length > $longest} { set longest $length }
        if {abs($length - 5.0) > 0.25} { set good 0 }
    }
    if {$shortest eq ""} {
        return [dict create good 0 steps 0 shortest 0.0 longest 0.0]
    }
    return [dict create good $good steps [expr {[llength $steps] / 2}] \
        shortest $shortest longest $longest]
}

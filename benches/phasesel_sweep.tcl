# ------------------------------------------------------------------------------
# phasesel_sweep.tcl    C0 launch sweep over a whole F4 period
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib prescaler.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/phasesel_sweep.tcl OUTPUT"
    exit 2
}
set output [lindex $argv 0]
set root $prescaler::root

set cell_names {
    coil dcocore capcoarse capfine capsub capprop bias cmlbuf cml2cmos
    div2fast div2ms phasesel pscctrl counters ripple3
}
set points {ff_cold 3.6e9 ss_hot 4.3e9}
set delay_step 10e-12
set parallel 2

# ------------------------------------------------------------------------------
# Swept prescaler
# ------------------------------------------------------------------------------
# pscctrl is clocked by a copy of F4 delayed by a set time, so every launch
# of C0, and the C1 and C2 updates half a cycle later, move together against
# the phases that phasesel selects. MC is held high, so C0 steps on every F4
# cycle and each F4 period must be five input periods. The copy passes
# through XSPICE bridges and a delay, and reaches pscctrl with 40 ps edges
# through 200 ohm.

proc swept_prescaler {} {
    set text [prescaler::slurp [file join $prescaler::root spice prescaler.spice]]
    foreach {pattern replacement} {
        {\.subckt prescaler (LP LN VB IBMS IBPS MC RSTB I IB Q QB F4 VDDA VDD VSS)\n}
            ".subckt prescaler_swept \\1 F4LATE\n"
        {\nxctl(\s+)F4 MC}  "\nxctl\\1F4LATE MC"
        {\.ends prescaler\n} ".ends prescaler_swept\n"
    } {
        if {[regsub $pattern $text $replacement text] != 1} {
            error "phasesel_sweep: spice/prescaler.spice no longer matches '$pattern'"
        }
    }
    return $text
}

proc sweep_deck {common fin current delay stop} {
    set step [expr {1.0 / $fin / 50}]
    return [join [list \
        "C0 launch sweep, pscctrl clock delayed by [format %.0f [expr {$delay * 1e12}]] ps" \
        $common \
        [swept_prescaler] \
        [prescaler::supplies] \
        [prescaler::tank $fin $current] \
        [prescaler::bias] \
        "" \
        "* delayed F4 for pscctrl" \
        "abridge \[F4\] \[f4_logic\] to_logic" \
        "alate   f4_logic f4_shift launch" \
        "aback   \[f4_shift\] \[f4_level\] to_level" \
        "rlate   f4_level F4LATE 200" \
        ".model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)" \
        ".model launch   d_buffer(rise_delay=$delay fall_delay=$delay)" \
        ".model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40e-12 t_fall=40e-12)" \
        "" \
        "* MC high, rotation released at 2 ns" \
        "vmc    mc_in 0 {vdd}" \
        "rmc    mc_in MC 1k" \
        "vrstb  rstb_in 0 pwl(0 0 2n 0 2.05n {vdd})" \
        "xrstb  RSTB rstb_in VDD VSS sg13g2_buf_1" \
        "xpsc LP LN VB IBMS IBPS MC RSTB I IB Q QB F4 VDDA VDD VSS F4LATE prescaler_swept" \
        "" \
        "* counters held in restart as the F4 load, monitor gated off" \
        "vhigh  high_in 0 {vdd}" \
        "rhigh  high_in high 1k" \
        "rlow   VSS low 1k" \
        "xcnt   F4 low high high high high high low low counters_mc DIV DIVB PW VDD VSS counters" \
        "xmon   I IB Q QB low low mon2 mon1 mon0 VDD VSS ripple3" \
        "" \
        ".ic v(xpsc.xfast.master_p)={vdd} v(xpsc.xfast.master_n)={vdd-0.4}" \
        ".ic v(I)={vdd} v(IB)={vdd-0.4}" \
        ".option gminsteps=0" \
        ".tran $step $stop 0 $step" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata sweep.txt v(f4) v(f4late)" \
        ".endc" \
        ".end"] "\n"]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set results {}
set failures 0
set started [clock seconds]

foreach {corner fin} $points {
    set folder [file join $root build phasesel_sweep $corner]
    prescaler::prepare $folder
    set vdd [prescaler::corner_value $corner vdd]
    set common [join [list [prescaler::header $corner] [prescaler::cells $cell_names] \
        ".include $stdcells"] "\n"]
    set swing [prescaler::oscillator_swing $folder $common]
    set current [prescaler::drive_current $folder $common $fin \
        [prescaler::corner_value $corner coil_q] $swing]

    set period [expr {5.0 / $fin}]
    set check_from 4e-9
    set stop [expr {$check_from + 6.5 * $period}]
    set delays {}
    for {set delay 1e-12} {$delay < $period + 1e-12} {set delay [expr {$delay + $delay_step}]} {
        lappend delays $delay
    }

    set pending $delays
    set running {}
    set rows {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $parallel && [llength $pending]} {
            set delay [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set name [format "run_%04d" [expr {round($delay * 1e12)}]]
            set run_folder [file join $folder $name]
            prescaler::prepare $run_folder
            set channel [prescaler::start $run_folder sweep [sweep_deck $common $fin $current $delay $stop]]
            lappend running [list $channel $run_folder $delay]
        }
        lassign [lindex $running 0] channel run_folder delay
        set running [lrange $running 1 end]
        if {[catch {
            set table [prescaler::finish $channel $run_folder sweep]
            prescaler::launch_run [waves::read $table] $fin $vdd $check_from
        } result]} {
            incr failures
            lappend rows [list $delay error $result]
            continue
        }
        lappend rows [list $delay done $result]
    }
    dict set results $corner [dict create fin $fin swing $swing rows $rows period $period]
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

set lines {}
lappend lines "C0 launch sweep of the phase-switching prescaler"
lappend lines ""
lappend lines "1 Setup"
lappend lines ""
lappend lines "The prescaler runs with the real counters on F4 and the gated monitor on I, IB,"
lappend lines "Q and QB, driven from the tank model at the swing of the loaded oscillator of"
lappend lines "the corner. MC is held high, so C0 steps on every F4 cycle and every F4 period"
lappend lines "must be five input periods. pscctrl is clocked by a copy of F4 delayed by a set"
lappend lines "time, which moves each C0 launch, and the C1 and C2 updates that follow it,"
lappend lines "against the phases. The shift is the measured time from a rising F4 edge to the"
lappend lines "rising edge of that copy, so a shift of zero is the launch of the design. A run"
lappend lines "misses when any of its F4 periods from 4 ns on is more than a quarter of an"
lappend lines "input period away from five, or when fewer than five periods are seen."
lappend lines ""
lappend lines [format "The runs were made by make phasesel-sweep, %d at a time, in about %.0f minutes." \
    $parallel [expr {max(1, $minutes)}]]
lappend lines ""
lappend lines "2 Results"
lappend lines ""
lappend lines "The stretch of launch shifts around the design's own launch in which no run"
lappend lines "misses is given in the following table, by its early and late ends, with the"
lappend lines "count of runs and misses at each point."
lappend lines ""
lappend lines [format "%-9s %-8s %-9s %-6s %-7s %-11s %-11s" corner fin_ghz swing_v runs misses early_ps late_ps]
foreach {corner fin} $points {
    set point [dict get $results $corner]
    set rows [dict get $point rows]
    set period [dict get $point period]
    set misses 0
    foreach row $rows {
        lassign $row delay state result
        if {$state ne "done" || ![dict get $result good]} { incr misses }
    }
    set verdicts {}
    foreach row $rows {
        lassign $row delay state result
        if {$state eq "done"} {
            lappend verdicts [dict get $result shift] [dict get $result good]
        }
    }
    set window [prescaler::launch_window $verdicts $period $delay_step]
    if {[llength $window]} {
        lassign $window low high
        set early [format %.0f [expr {$low * 1e12}]]
        set late  [format %.0f [expr {$high * 1e12}]]
    } else {
        set early none
        set late  none
    }
    lappend lines [format "%-9s %-8.2f %-9.3f %-6d %-7d %-11s %-11s" $corner [expr {$fin / 1e9}] \
        [dict get $point swing] [llength $rows] $misses $early $late]
}
lappend lines ""
lappend lines "3 Runs"
lappend lines ""
lappend lines "Each run is listed in the following table: the set delay, the measured shift,"
lappend lines "the shortest and longest F4 period in input periods, and the verdict."
lappend lines ""
lappend lines [format "%-9s %-9s %-9s %-9s %-9s %s" corner delay_ps shift_ps shortest longest verdict]
foreach {corner fin} $points {
    foreach row [dict get $results $corner rows] {
        lassign $row delay state result
        if {$state ne "done"} {
            lappend lines [format "%-9s %-9.0f %-9s %-9s %-9s %s" $corner [expr {$delay * 1e12}] - - - "failed run"]
            continue
        }
        lappend lines [format "%-9s %-9.0f %-9.1f %-9.2f %-9.2f %s" $corner [expr {$delay * 1e12}] \
            [expr {[dict get $result shift] * 1e12}] [dict get $result shortest] \
            [dict get $result longest] [expr {[dict get $result good] ? "pass" : "miss"}]]
    }
}
prescaler::spill $output "[join [lmap line $lines {string trimright $line}] \n]\n"

if {$failures > 0} {
    puts stderr "phasesel_sweep: $failures runs failed, see build/phasesel_sweep"
    exit 1
}

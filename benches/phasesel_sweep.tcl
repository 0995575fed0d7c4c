# ------------------------------------------------------------------------------
# phasesel_sweep.tcl    Phase-step sweep of the launch and the break slope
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
    prescaler_core pscctrl counters ripple3
}
set points   {ff_cold 3.6e9 ff_cold 4.3e9 ss_hot 3.6e9 ss_hot 4.3e9}
set loads    {0 50 100 150 200 300}
set slopes   {1 2 5}
set parallel 3
set check_from 6e-9

# ------------------------------------------------------------------------------
# Swept prescaler
# ------------------------------------------------------------------------------
# pscctrl is clocked by F4 itself. The extra load, a kit wire capacitance on
# each of C0 and C0B, slows the rotation's request and so moves every make
# later against the phases, until the make comes after the old phase has
# fallen. The slope runs change the break ramp instead. MC is held high, so the phase steps on every F4 cycle and each F4
# period from 6 ns on must be five input periods. The steps just after RSTB
# rises are left out, since MC is already high when the rotation starts.

proc swept_prescaler {load} {
    set text [prescaler::slurp [file join $prescaler::root spice prescaler.spice]]
    foreach {pattern replacement} [list \
        {\.subckt prescaler } ".subckt prescaler_swept " \
        {\.ends prescaler\n} ".ends prescaler_swept\n" \
        {(xwire_sel0 +sel0 +VSS cparasitic C=)10f} "\\1[expr {10 + $load}]f" \
        {(xwire_sel0b +sel0b +VSS cparasitic C=)10f} "\\1[expr {10 + $load}]f"] {
        if {[regsub $pattern $text $replacement text] != 1} {
            error "phasesel_sweep: spice/prescaler.spice no longer matches '$pattern'"
        }
    }
    return $text
}

# The break ramp of phasesel is set by the slope devices, three units of
# 50 uA each. A run of the slope sweep gives them another number of units.
proc sloped_cells {common units} {
    set pattern {(X\S+ slope_[iq] IBIAS VSS VSS sg13_lv_nmos [^\n]*) m=3}
    if {[regsub -all $pattern $common "\\1 m=$units" common] != 2} {
        error "phasesel_sweep: phasesel no longer holds two slope devices of three units"
    }
    return $common
}

proc sweep_deck {common fin current load stop} {
    set step [expr {1.0 / $fin / 35}]
    foreach path {xfast.master_p xfast.master_n xsel.merged xsel.en_i xsel.en_q
        xsel.out_i xsel.out_q xsel.pol_i xsel.pol_q} {
        set inner($path) [probe::net $common prescaler_core xpsc.xcore $path]
    }
    return [join [list \
        "Phase-step launch sweep, [format %.0f $load] fF more on C0 and C0B" \
        $common \
        [swept_prescaler $load] \
        [prescaler::supplies] \
        [prescaler::tank $fin $current] \
        [prescaler::bias] \
        "" \
        "* MC high, rotation released at 2 ns" \
        "vmc    mc_in 0 {vdd}" \
        "rmc    mc_in MC 1k" \
        "vrstb  rstb_in 0 pwl(0 0 2n 0 2.05n {vdd})" \
        "xrstb  RSTB rstb_in VDD VSS sg13g2_buf_1" \
        "xpsc LP LN VB IBMS IBPS MC RSTB I IB Q QB F4 VDDA VDD VSS prescaler_swept" \
        "" \
        "* counters held in restart as the F4 load, monitor inputs gated off" \
        "vhigh  high_in 0 {vdd}" \
        "rhigh  high_in high 1k" \
        "rlow   VSS low 1k" \
        "xcnt   F4 low high high high high high low low counters_mc DIV DIVB PW VDD VSS counters" \
        "xmoni  I IB low mon_ck VDD VSS rip_front" \
        "xmonq  Q QB low mon_dummy VDD VSS rip_front" \
        "" \
        ".ic v($inner(xfast.master_p))={vdd} v($inner(xfast.master_n))={vdd-0.4}" \
        ".ic v(I)={vdd} v(IB)={vdd-0.4}" \
        ".ic v($inner(xsel.merged))={vdd} v(F4)=0" \
        ".option gminsteps=0" \
        ".tran $step $stop 0 $step" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "let en_i = v($inner(xsel.en_i))" \
        "let en_q = v($inner(xsel.en_q))" \
        "let out_i = v($inner(xsel.out_i))" \
        "let out_q = v($inner(xsel.out_q))" \
        "let pol_i = v($inner(xsel.pol_i))" \
        "let pol_q = v($inner(xsel.pol_q))" \
        "wrdata sweep.txt v(f4) v(i) v(ib) v(q) v(qb) en_i en_q out_i out_q pol_i pol_q" \
        ".endc" \
        ".end"] "\n"]
}

# Verdict and smallest lead of one run
proc judge {table fin vdd from} {
    set half [expr {$vdd / 2.0}]
    set time [waves::column $table time]
    set rises [waves::crossings $time [waves::column $table v(f4)] $half rise]
    set phases [prescaler::phases $table $rises $vdd]
    set result [prescaler::sweep_run $rises $phases $fin $from]

    set kept {}
    set kept_phases {}
    foreach rise $rises phase $phases {
        if {$rise >= $from - 2.0 / ($fin / 5)} {
            lappend kept $rise
            lappend kept_phases $phase
        }
    }
    set steps {}
    foreach {index from_phase} [prescaler::steps $kept_phases] {
        if {$index >= 1 && [lindex $kept $index] >= $from} { lappend steps $index $from_phase }
    }
    set i_difference [lmap a [waves::column $table v(i)] b [waves::column $table v(ib)] { expr {$a - $b} }]
    set q_difference [lmap a [waves::column $table v(q)] b [waves::column $table v(qb)] { expr {$a - $b} }]
    set crossings [dict create \
        i_rise [waves::crossings $time $i_difference 0.0 rise] \
        i_fall [waves::crossings $time $i_difference 0.0 fall] \
        q_rise [waves::crossings $time $q_difference 0.0 rise] \
        q_fall [waves::crossings $time $q_difference 0.0 fall]]
    set edges [prescaler::step_edges $table $vdd $crossings]
    dict set result lead {}
    if {[llength $steps] && ![catch {prescaler::transfer_leads $kept $steps $edges} leads]} {
        dict set result lead [lindex [lsort -real [concat {*}$leads]] 0]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set results {}
set failures 0
set started [clock seconds]

foreach {corner fin} $points {
    set name [format "%s_%.1f" $corner [expr {$fin / 1e9}]]
    set folder [file join $root build phasesel_sweep $name]
    prescaler::prepare $folder
    set vdd [prescaler::corner_value $corner vdd]
    set common [join [list [prescaler::header $corner] [prescaler::cells $cell_names] \
        ".include $stdcells"] "\n"]
    set oscillator [prescaler::oscillator_band $folder $common $fin]
    set current [prescaler::drive_current $folder $common $fin \
        [prescaler::corner_value $corner coil_q] [dict get $oscillator swing]]
    set stop [expr {$check_from + 8.5 * 5.0 / $fin}]

    set pending {}
    foreach load $loads { lappend pending [list 3 $load] }
    foreach units $slopes { lappend pending [list $units 0] }
    set running {}
    set rows {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $parallel && [llength $pending]} {
            lassign [lindex $pending 0] units load
            set pending [lrange $pending 1 end]
            set run_folder [file join $folder [format "slope_%d_load_%04d" $units $load]]
            prescaler::prepare $run_folder
            set cells [expr {$units == 3 ? $common : [sloped_cells $common $units]}]
            set channel [prescaler::start $run_folder sweep [sweep_deck $cells $fin $current $load $stop]]
            lappend running [list $channel $run_folder $units $load]
        }
        lassign [lindex $running 0] channel run_folder units load
        set running [lrange $running 1 end]
        if {[catch {
            set table [prescaler::finish $channel $run_folder sweep]
            judge [waves::read $table] $fin $vdd $check_from
        } result]} {
            incr failures
            lappend rows [list $units $load error $result]
            continue
        }
        lappend rows [list $units $load done $result]
    }
    dict set results $name [dict create corner $corner fin $fin oscillator $oscillator \
        rows [lsort -integer -index 0 [lsort -integer -index 1 $rows]]]
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

set lines {}
lappend lines "Phase-step sweep of the launch and the break slope"
lappend lines ""
lappend lines "1 Setup"
lappend lines ""
lappend lines "The prescaler runs with the real counters on F4 and the gated monitor on I,"
lappend lines "IB, Q and QB, driven from the tank model at the swing of the oscillator band"
lappend lines "that gives the input frequency at the corner. MC is held high, so the phase"
lappend lines "steps on every F4 cycle and every F4 period must be five input periods."
lappend lines "pscctrl is clocked by F4 itself. A run of the launch sweep adds the same kit"
lappend lines "wire capacitance to C0 and to C0B, which slows the request that pscctrl"
lappend lines "launches on the falling F4 edge and moves every make and break later"
lappend lines "against the phases. A run of the slope sweep sets the current that ramps an"
lappend lines "enable down on a break to 1, 2 or 5 units of 50 uA instead of the 3 units"
lappend lines "of the design. The lead is the transfer margin as the prescaler bench prints"
lappend lines "it, the smaller of the make lead (the new phase's enable rises before the"
lappend lines "old phase falls at the selection gates) and the break lead (the old phase's"
lappend lines "enable falls before that phase rises again), smallest over the steps of the"
lappend lines "run. A run misses when any F4 period from 6 ns on is more than a quarter of"
lappend lines "an input period away from five, or when fewer than six phase steps are"
lappend lines "seen. The first steps after RSTB rises at 2 ns are left out, because the"
lappend lines "rotation starts there with MC already high."
lappend lines ""
lappend lines [format "The runs were made by make phasesel-sweep on the schematic, %d at a time, in about %.0f minutes." \
    $parallel [expr {max(1, $minutes)}]]
lappend lines ""
lappend lines "2 Results"
lappend lines ""
lappend lines "The largest added load at which every launch run up to it passes, the"
lappend lines "smallest at which one misses, the lead without added load, and the lead of"
lappend lines "the slope runs at 1, 2 and 5 units are given in the following table for"
lappend lines "each corner and input frequency."
lappend lines ""
lappend lines [format "%-9s %-8s %-5s %-8s %-5s %-7s %-13s %-13s %-8s %-8s %-8s %s" \
    corner fin_ghz band swing_v runs misses passes_to_ff first_miss_ff lead_ps lead_1u lead_2u lead_5u]
dict for {name point} $results {
    set misses 0
    set passes_to none
    set first_miss none
    set lead_nominal -
    foreach units $slopes { set slope_lead($units) - }
    foreach row [dict get $point rows] {
        lassign $row units load state result
        set good [expr {$state eq "done" && [dict get $result good]}]
        if {!$good} { incr misses }
        set lead -
        if {$state eq "done" && [dict get $result lead] ne ""} {
            set lead [format %.0f [expr {[dict get $result lead] * 1e12}]]
        }
        if {$units != 3} {
            set slope_lead($units) [expr {$good ? $lead : "miss"}]
            continue
        }
        if {!$good} {
            if {$first_miss eq "none"} { set first_miss $load }
        } elseif {$first_miss eq "none"} {
            set passes_to $load
        }
        if {$load == 0} { set lead_nominal $lead }
    }
    set oscillator [dict get $point oscillator]
    lappend lines [format "%-9s %-8.2f %-5d %-8.3f %-5d %-7d %-13s %-13s %-8s %-8s %-8s %s" \
        [dict get $point corner] [expr {[dict get $point fin] / 1e9}] [dict get $oscillator band] \
        [dict get $oscillator swing] [llength [dict get $point rows]] $misses $passes_to $first_miss \
        $lead_nominal $slope_lead(1) $slope_lead(2) $slope_lead(5)]
}
lappend lines ""
lappend lines "3 Runs"
lappend lines ""
lappend lines "Each run is listed in the following table: the break current in units of"
lappend lines "50 uA, the added load on each of C0 and C0B, the smallest lead, the phase"
lappend lines "steps seen, the shortest and longest F4 period in input periods, and the"
lappend lines "verdict."
lappend lines ""
lappend lines [format "%-9s %-8s %-6s %-8s %-8s %-6s %-9s %-9s %s" \
    corner fin_ghz units load_ff lead_ps steps shortest longest verdict]
dict for {name point} $results {
    foreach row [dict get $point rows] {
        lassign $row units load state result
        set prefix [format "%-9s %-8.2f %-6d %-8d" [dict get $point corner] \
            [expr {[dict get $point fin] / 1e9}] $units $load]
        if {$state ne "done"} {
            lappend lines "$prefix [format "%-8s %-6s %-9s %-9s %s" - - - - "failed run"]"
            continue
        }
        set lead [dict get $result lead]
        set lead [expr {$lead eq "" ? "-" : [format %.0f [expr {$lead * 1e12}]]}]
        lappend lines "$prefix [format "%-8s %-6d %-9.2f %-9.2f %s" $lead [dict get $result steps] \
            [dict get $result shortest] [dict get $result longest] \
            [expr {[dict get $result good] ? "pass" : "miss"}]]"
    }
}
prescaler::spill $output "[join [lmap line $lines {string trimright $line}] \n]\n"

if {$failures > 0} {
    puts stderr "phasesel_sweep: $failures runs failed, see build/phasesel_sweep"
    exit 1
}

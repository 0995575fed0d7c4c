# ------------------------------------------------------------------------------
# prescaler_spread.tcl    F4 step spread of the drawn prescaler core
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib prescaler.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_COIL_Q} {
    if {![info exists ::env($name)]} {
        error "prescaler_spread: $name is not set (run it through signoff sim)"
    }
}

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

set fin        4.0e9
set modulus    31
set steps_kept 12
set folder     $::env(SIGNOFF_DIR)
set vdd        $::env(SIGNOFF_VDD)
set coil_q     $::env(SIGNOFF_COIL_Q)
set header     [prescaler::slurp $::env(SIGNOFF_HEADER)]
prescaler::prepare $folder
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# 100 steps an input period. The spread lies within a few femtoseconds of
# its limit at tt, where 35, 50, 100 and 200 steps gave 1.001, 0.997, 1.004
# and 1.002 ps (schematic), and 200 steps take about 4 minutes a corner.
set step [expr {1.0 / $fin / 100}]

# The oscillator is not part of this configuration, so its fixture runs on
# the schematic cells, loaded by the core of this run.
set fixture [join [list $header \
    ".include $::env(SIGNOFF_NETLIST)" \
    [prescaler::cells {coil dcocore capcoarse capfine capsub capprop bias cmlbuf cml2cmos}] \
    ".include $stdcells"] "\n"]
set common [join [list $header \
    ".include $::env(SIGNOFF_NETLIST)" \
    [prescaler::cells {coil bias pscctrl counters rip_front}] \
    ".include $stdcells" \
    ".include $prescaler::root/spice/prescaler.spice" \
    ".include $prescaler::root/spice/divider.spice"] "\n"]

# Opposite levels on I and IB break the symmetry of both dividers. Inner
# nets of the core are left free, because an extracted core renames them.
set start_levels ".ic v(I)={vdd} v(IB)={vdd-0.4} v(F4)=0"

# ------------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------------
set oscillator [prescaler::oscillator_band $folder $fixture $fin]
set target [dict get $oscillator swing]
set current [prescaler::drive_current $folder $common $fin $coil_q $target]

# ------------------------------------------------------------------------------
# Divider run
# ------------------------------------------------------------------------------
# The divider is the prescaler bench's, with the wires that leave the core
# estimated in the levels above it. The counters start
# on the REF edge at 3 ns and DIV lands about one REF period later. The run
# ends 1.5 ns after the fifth divider edge that should follow, which leaves
# four periods, twelve steps at N = 31. Each of the four steps then falls
# once in each of the three places of a period's run of MC, which averages
# the place out of the pattern.

set period_ref [expr {$modulus / $fin}]
set start 3e-9
set stop [expr {$start + 5 * $period_ref + 1.5e-9}]
set swallow [expr {$modulus - 28}]

set deck [join [list \
    "Prescaler F4 step spread" \
    $common \
    [prescaler::supplies] \
    [prescaler::tank $fin $current] \
    [prescaler::bias] \
    "" \
    [prescaler::controls [prescaler::reference $start $stop $period_ref]] \
    "" \
    "* program P = 7 and swallow S, static" \
    [prescaler::program 7 $swallow] \
    "" \
    "xdiv LP LN VB IBMS IBPS RSTB REF RESTART P2 P1 P0 S2 S1 S0" \
    "+ I IB Q QB F4 DIV DIVB PW VDDA VDD VSS divider" \
    "" \
    "* monitor gated off, and the detector's and logic's loads" \
    [prescaler::monitor_off] \
    [prescaler::detector_loads] \
    "" \
    $start_levels \
    ".option gminsteps=0" \
    ".tran $step $stop 0 $step" \
    ".control" \
    "run" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "let vin = v(lp) - v(ln)" \
    "wrdata divider.txt vin v(lp) v(i) v(ib) v(q) v(qb) v(div) v(f4) v(xdiv.mc)" \
    ".endc" \
    ".end"] "\n"]
set table [waves::read [prescaler::simulate $folder divider $deck]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set half [expr {$vdd / 2.0}]
set time [waves::column $table time]
set inputs [waves::crossings $time [waves::column $table vin] 0.0 rise]
set divs [waves::crossings $time [waves::column $table v(div)] $half rise]
set check [prescaler::count_check $inputs $divs $modulus $start $stop]
set period [dict get $check period]

# F4 periods from the first divider edge on, in input periods. A period of
# five holds a phase step, and one of neither four nor five is odd. Steps
# follow the rotation, so the k-th step of the window is of kind k mod 4.
set from $start
foreach edge $divs {
    if {$edge > $start} { set from $edge; break }
}
set rises [lmap edge [waves::crossings $time [waves::column $table v(f4)] $half rise] {
    if {$edge < $from || $edge > $stop} continue
    set edge
}]
set steps {}
set odd 0
for {set index 1} {$index < [llength $rises]} {incr index} {
    set length [expr {[lindex $rises $index] - [lindex $rises [expr {$index - 1}]]}]
    if {abs($length / $period - 5) <= 0.25} {
        lappend steps $length
    } elseif {abs($length / $period - 4) > 0.25} {
        incr odd
    }
}

puts [format "miscounts = %d" [dict get $check miscounts]]
puts [format "periods_checked = %d" [dict get $check periods]]
puts [format "phase_steps = %d" [llength $steps]]
puts [format "odd_periods = %d" $odd]
# A lost or added step would put the kinds out of turn, so the spread is
# left out, and its row fails, unless the count held.
if {[dict get $check miscounts] == 0 && $odd == 0 && [llength $steps] >= $steps_kept} {
    foreach kind {0 1 2 3} { set sums($kind) 0.0 }
    foreach place {0 1 2} { set places($place) 0.0 }
    for {set index 0} {$index < $steps_kept} {incr index} {
        set length [lindex $steps $index]
        set sums([expr {$index % 4}]) [expr {$sums([expr {$index % 4}]) + $length}]
        set places([expr {$index % 3}]) [expr {$places([expr {$index % 3}]) + $length}]
    }
    set means [lmap kind {0 1 2 3} { expr {$sums($kind) / ($steps_kept / 4)} }]
    set sorted [lsort -real $means]
    puts "# step means (ps) [lmap mean $means { format %.3f [expr {$mean * 1e12}] }]"
    puts "# place means (ps) [lmap place {0 1 2} { format %.3f [expr {$places($place) / ($steps_kept / 3) * 1e12}] }]"
    puts [format "f4_spread_ps = %.3f" [expr {([lindex $sorted end] - [lindex $sorted 0]) * 1e12}]]
} else {
    puts "# no spread: the count or the steps were not regular"
}
puts [format "drive_swing_v = %.4f" [prescaler::amplitude [prescaler::window $time [waves::column $table v(lp)] $from $stop]]]
puts [format "oscillator_swing_v = %.4f" $target]
puts [format "oscillator_band = %d" [dict get $oscillator band]]

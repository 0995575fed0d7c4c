# ------------------------------------------------------------------------------
# prescaler.tcl    Divider count check on the tank's real swing
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib prescaler.tcl]

set root $prescaler::root
set cell_names {
    coil dcocore capcoarse capfine capsub capprop bias cmlbuf cml2cmos
    prescaler_core pscctrl counters ripple3
}

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
# Under signoff the corner, models and cells come from its header and
# netlist. Run by hand, the corner is read from SIGNOFF_CORNER (tt if unset)
# and the cells from build/cells.

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set fin     [expr {[setting SIGNOFF_FIN_GHZ 4.3] * 1e9}]
set modulus [setting SIGNOFF_MODULUS 32]
set corner  [setting SIGNOFF_CORNER tt]
set folder  [setting SIGNOFF_DIR [file join $root build prescaler $corner]]
prescaler::prepare $folder

if {[info exists ::env(SIGNOFF_HEADER)]} {
    set header  [prescaler::slurp $::env(SIGNOFF_HEADER)]
    set netlist ".include $::env(SIGNOFF_NETLIST)"
    set vdd     $::env(SIGNOFF_VDD)
    set coil_q  $::env(SIGNOFF_COIL_Q)
} else {
    set header  [prescaler::header $corner]
    set netlist [prescaler::cells $cell_names]
    set vdd     [prescaler::corner_value $corner vdd]
    set coil_q  [prescaler::corner_value $corner coil_q]
}
if {![string is double -strict $modulus] || [expr {round($modulus)}] ni {31 32}} {
    error "prescaler: modulus must be 31 or 32, not $modulus"
}
set modulus [expr {round($modulus)}]

set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set common [join [list $header $netlist ".include $stdcells"] "\n"]
# 35 steps an input period: the figures agree with 50 within 0.03 ps (tt,
# 4.3 GHz, N = 31, schematic) for 30 % fewer time points.
set step [expr {1.0 / $fin / 35}]

# Inner nets of the core as its netlist names them, looked up before any run
foreach path {xfast.master_p xfast.master_n xsel.merged xsel.en_i xsel.en_q
    xsel.out_i xsel.out_q xsel.pol_i xsel.pol_q} {
    set inner($path) [probe::net $netlist prescaler_core xdiv.xpsc.xcore $path]
}

# ------------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------------

set oscillator [prescaler::oscillator_band $folder $common $fin]
set target [dict get $oscillator swing]
set current [prescaler::drive_current $folder $common $fin $coil_q $target]

# ------------------------------------------------------------------------------
# Divider run
# ------------------------------------------------------------------------------
# REF rises at 0.3 ns with RESTART still high, and RESTART falls 0.3 ns
# later, as from the logic. The next REF edge, at 3 ns, starts the counters,
# once RSTB (2 ns) has released the rotation and the tank has built up, and
# REF is regular from there. DIV lands about one REF period after the
# start, up to 0.8 ns late at ss_hot, and the run ends 1.5 ns after the
# ninth divider edge that should follow, so it holds eight periods after the
# landing edge. The monitor's two input stages
# load I, IB, Q and QB, gated off; its counter stages are left out, because
# their clock does not move while the gate is closed. The dividers start
# from opposite states on their outputs, because a CML divider left at its
# symmetric DC point never leaves it in simulation. The AND-OR node of
# phasesel and F4 are set to their reset levels as well, because source
# stepping failed on about half of the mismatch samples without them.

set period_ref [expr {$modulus / $fin}]
set start 3e-9
set stop [expr {$start + 9 * $period_ref + 1.5e-9}]
set swallow [expr {$modulus - 28}]

set deck [join [list \
    "Prescaler count check" \
    $common \
    ".include $root/spice/prescaler.spice" \
    ".include $root/spice/divider.spice" \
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
    ".ic v($inner(xfast.master_p))={vdd} v($inner(xfast.master_n))={vdd-0.4}" \
    ".ic v(I)={vdd} v(IB)={vdd-0.4}" \
    ".ic v($inner(xsel.merged))={vdd} v(F4)=0" \
    ".option gminsteps=0" \
    ".tran $step $stop 0 $step" \
    ".control" \
    "run" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "let vin = v(lp) - v(ln)" \
    "let en_i = v($inner(xsel.en_i))" \
    "let en_q = v($inner(xsel.en_q))" \
    "let out_i = v($inner(xsel.out_i))" \
    "let out_q = v($inner(xsel.out_q))" \
    "let pol_i = v($inner(xsel.pol_i))" \
    "let pol_q = v($inner(xsel.pol_q))" \
    "let mc = v(xdiv.mc)" \
    "wrdata divider.txt vin v(lp) v(i) v(ib) v(q) v(qb) v(div) v(f4) en_i en_q out_i out_q pol_i pol_q mc" \
    ".endc" \
    ".end"] "\n"]
set table [waves::read [prescaler::simulate $folder divider $deck]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The margin and the F4 pattern are left out, and their rows then fail, when
# the run holds no regular phase step to take them from.

set figures [prescaler::divider_figures $table $vdd $modulus $start $stop]

puts [format "miscounts = %d" [dict get $figures miscounts]]
puts [format "periods_checked = %d" [dict get $figures periods]]
puts [format "phase_steps = %d" [dict get $figures steps]]
puts [format "unknown_phases = %d" [dict get $figures unknown]]
foreach problem [expr {[dict exists $figures problems] ? [dict get $figures problems] : {}}] {
    puts "# $problem"
}
if {[dict exists $figures margin]} {
    puts [format "transfer_margin_ps = %.1f" [expr {[dict get $figures margin] * 1e12}]]
    puts [format "make_lead_ps = %.1f" [expr {[dict get $figures make] * 1e12}]]
    puts [format "break_lead_ps = %.1f" [expr {[dict get $figures break] * 1e12}]]
} else {
    puts "# no transfer margin"
}
# At N = 32 the four steps of each divider period keep their places in the
# run of MC, so the pattern repeats every period and moves no DIV edge. It is
# printed at N = 31, where the steps take turns in each place.
if {$modulus == 31} {
    if {[dict exists $figures pattern]} {
        foreach deviation [dict get $figures pattern deviations] index {0 1 2 3} {
            puts [format "f4_step%d_ps = %.3f" $index [expr {$deviation * 1e12}]]
        }
        puts [format "f4_spread_ps = %.3f" [expr {[dict get $figures pattern spread] * 1e12}]]
    } else {
        puts "# no F4 pattern"
    }
}
if {[dict exists $figures setup]} {
    puts [format "mc_setup_ps = %.1f" [expr {[dict get $figures setup] * 1e12}]]
}
puts [format "quadrature_skew_ps = %.3f" [expr {[dict get $figures skew] * 1e12}]]
puts [format "drive_swing_v = %.4f" [dict get $figures swing]]
puts [format "oscillator_swing_v = %.4f" $target]
puts [format "oscillator_band = %d" [dict get $oscillator band]]
puts [format "oscillator_ghz = %.4f" [expr {[dict get $oscillator frequency] / 1e9}]]

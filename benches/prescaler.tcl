# ------------------------------------------------------------------------------
# prescaler.tcl    Divider count check on the tank's real swing
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib prescaler.tcl]

set root $prescaler::root
set cell_names {
    coil dcocore capcoarse capfine capsub capprop bias cmlbuf cml2cmos
    div2fast div2ms phasesel pscctrl counters ripple3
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
set step [expr {1.0 / $fin / 50}]

# ------------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------------

set target [prescaler::oscillator_swing $folder $common]
set current [prescaler::drive_current $folder $common $fin $coil_q $target]

# ------------------------------------------------------------------------------
# Divider run
# ------------------------------------------------------------------------------
# REF, at fin/N, first rises at 0.3 ns and RESTART falls 0.3 ns later, as
# from the logic, so the counters start on the second REF edge and land DIV
# one REF period after it. RSTB rises at 2 ns. Both come through kit buffers.
# The run ends 0.8 ns after the ninth divider edge that should follow, so it
# holds eight periods after the landing edge. The monitor is gated off and
# its inputs load I, IB, Q and QB. The dividers start from opposite states on
# their outputs, because a CML divider left at its symmetric DC point never
# leaves it in simulation.

set period_ref [expr {$modulus / $fin}]
set first_ref 0.3e-9
set start [expr {$first_ref + $period_ref}]
set stop [expr {$start + 9 * $period_ref + 0.8e-9}]
set swallow [expr {$modulus - 28}]
set program_bits {1 1 1}
set swallow_bits [list [expr {($swallow >> 2) & 1}] [expr {($swallow >> 1) & 1}] [expr {$swallow & 1}]]

set static {}
foreach name {P2 P1 P0 S2 S1 S0} bit [concat $program_bits $swallow_bits] {
    lappend static [format "v%s %s_in 0 %s" $name $name [expr {$bit ? "{vdd}" : 0}]]
    lappend static [format "r%s %s_in %s 1k" $name $name $name]
}

set deck [join [list \
    "Prescaler count check" \
    $common \
    ".include $root/spice/prescaler.spice" \
    ".include $root/spice/divider.spice" \
    [prescaler::supplies] \
    [prescaler::tank $fin $current] \
    [prescaler::bias] \
    "" \
    "* reference, restart and rotation hold" \
    "vref   ref_in 0 pulse(0 {vdd} $first_ref 50p 50p [expr {$period_ref / 2 - 50e-12}] $period_ref)" \
    "rref   ref_in ref_src 100" \
    "xref   REF ref_src VDD VSS sg13g2_buf_2" \
    "xwref  REF VSS cparasitic C=20f" \
    "vrst   restart_in 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)" \
    "xrst   RESTART restart_in VDD VSS sg13g2_buf_1" \
    "vrstb  rstb_in 0 pwl(0 0 2n 0 2.05n {vdd})" \
    "xrstb  RSTB rstb_in VDD VSS sg13g2_buf_1" \
    "" \
    "* program P = 7 and swallow S, static" \
    {*}$static \
    "" \
    "xdiv LP LN VB IBMS IBPS RSTB REF RESTART P2 P1 P0 S2 S1 S0" \
    "+ I IB Q QB F4 DIV DIVB PW VDDA VDD VSS divider" \
    "" \
    "* monitor gated off, and the detector's and logic's loads" \
    "ven    en_in 0 0" \
    "ren    en_in EN 1k" \
    "vclr   clr_in 0 0" \
    "rclr   clr_in CLR 1k" \
    "xmon   I IB Q QB EN CLR mon2 mon1 mon0 VDD VSS ripple3" \
    "xwdiv  DIV VSS cparasitic C=10f" \
    "xwdivb DIVB VSS cparasitic C=10f" \
    "xldiv  div_load DIV VDD VSS sg13g2_inv_1" \
    "xldivb divb_load DIVB VDD VSS sg13g2_inv_1" \
    "xwpw   PW VSS cparasitic C=15f" \
    "xlpw   pw_load PW VDD VSS sg13g2_inv_1" \
    "" \
    ".ic v(xdiv.xpsc.xfast.master_p)={vdd} v(xdiv.xpsc.xfast.master_n)={vdd-0.4}" \
    ".ic v(I)={vdd} v(IB)={vdd-0.4}" \
    ".option gminsteps=0" \
    ".tran $step $stop 0 $step" \
    ".control" \
    "run" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "let vin = v(lp) - v(ln)" \
    "wrdata divider.txt vin v(lp) v(i) v(ib) v(q) v(qb) v(div)" \
    ".endc" \
    ".end"] "\n"]
set table [waves::read [prescaler::simulate $folder divider $deck]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures [prescaler::divider_figures $table $vdd $modulus $start $stop]

puts [format "miscounts = %d" [dict get $figures miscounts]]
puts [format "periods_checked = %d" [dict get $figures periods]]
puts [format "quadrature_skew_ps = %.3f" [expr {[dict get $figures skew] * 1e12}]]
puts [format "drive_swing_v = %.4f" [dict get $figures swing]]
puts [format "oscillator_swing_v = %.4f" $target]

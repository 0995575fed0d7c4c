# ------------------------------------------------------------------------------
# monitor.tcl    Monitor reading at 4.000 GHz with the logic
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib monitor.tcl]

set root $monitor::root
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

set fin      4.000e9
set program  7
set swallow  4
set window   [setting SIGNOFF_WINDOW 64]
set modulus  [expr {4 * $program + $swallow}]
set corner   [setting SIGNOFF_CORNER tt]
set folder   [setting SIGNOFF_DIR [file join $root build monitor $corner]]
prescaler::prepare $folder
monitor::link_logic $folder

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

if {![string is double -strict $window] || $window != round($window) || $window < 1 || $window > 2047} {
    error "monitor: the window must be 1 to 2047 reference cycles, not $window"
}
set window [expr {round($window)}]

set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set common [join [list $header $netlist ".include $stdcells"] "\n"]

# At most eight steps an input period. Only the counts are judged here. The
# truncation error already holds the mean step near 29 ps, and a larger limit
# gives no fewer points, only steps of uneven length that the tank's tuning
# below cannot follow.
set step [expr {1.0 / $fin / 8}]

# Inner nets of the core as its netlist names them, looked up before any run
foreach path {xfast.master_p xfast.master_n xsel.merged} {
    set inner($path) [probe::net $netlist prescaler_core xdiv.xpsc.xcore $path]
}

# ------------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------------

set oscillator [monitor::pick_band [list monitor::oscillator $folder $common] $fin]
set target [dict get $oscillator swing]
set current [monitor::drive_current $folder $common $fin $coil_q $step $target]

# ------------------------------------------------------------------------------
# Window run
# ------------------------------------------------------------------------------
# REF first rises at 0.3 ns and RESTART falls 0.3 ns later, so the counters
# start on the second REF edge and DIV lands near the third, as in lock. The
# logic is reset over the first REF edge and starts at once: CLR falls after
# the second edge, EN rises after the third and falls W edges later, and
# DONE rises with the reading two edges after that. The run stops 2 ns
# after the reading.
#
# ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices,
# which took the mean step down to 12 ps here. xtrtol restores the default.
# The dividers start from opposite states through a nodeset, not .ic as in
# the prescaler bench, because .ic on them with the XSPICE devices in the deck
# failed the operating point at ff_cold. The AND-OR node of phasesel and F4
# take their reset levels by .ic, because a nodeset there left source
# stepping without a solution at tt.

set period_ref [expr {$modulus / $fin}]
set first_ref 0.3e-9
set stop [expr {$first_ref + ($window + 4) * $period_ref + 2e-9}]

set static {}
foreach name {P2 P1 P0 S2 S1 S0} bit [concat [monitor::bits $program 3] [monitor::bits $swallow 3]] {
    lappend static [format "v%s %s_in 0 %s" $name $name [expr {$bit ? "{vdd}" : 0}]]
    lappend static [format "r%s %s_in %s 1k" $name $name $name]
}

set straps {}
set strap_nodes {}
foreach bit [monitor::bits $window 11] index {10 9 8 7 6 5 4 3 2 1 0} {
    lappend straps [format "vwin%-2d win%d 0 %s" $index $index [expr {$bit ? "{vdd}" : 0}]]
    lappend strap_nodes win$index
}
set reading_nodes {}
set probe_nodes {}
for {set bit 13} {$bit >= 0} {incr bit -1} {
    lappend reading_nodes d_read$bit
    lappend probe_nodes read$bit
}

set deck [join [list \
    "Monitor count check" \
    $common \
    ".include $root/spice/prescaler.spice" \
    ".include $root/spice/divider.spice" \
    [prescaler::supplies] \
    [monitor::tank $fin $step $current] \
    [prescaler::bias] \
    "" \
    [prescaler::controls "pulse(0 {vdd} $first_ref 50p 50p [expr {$period_ref / 2 - 50e-12}] $period_ref)"] \
    "" \
    "* program P = $program and swallow S = $swallow, static" \
    {*}$static \
    "" \
    "xdiv LP LN VB IBMS IBPS RSTB REF RESTART P2 P1 P0 S2 S1 S0" \
    "+ I IB Q QB F4 DIV DIVB PW VDDA VDD VSS divider" \
    "xmon I IB Q QB EN CLR MON2 MON1 MON0 VDD VSS ripple3" \
    "" \
    "* detector's and logic's loads" \
    [prescaler::detector_loads] \
    "" \
    "* REF and MON into the logic through kit inverters" \
    "xload_ref  ref_n  REF  VDD VSS sg13g2_inv_1" \
    "xload_mon2 mon2_n MON2 VDD VSS sg13g2_inv_1" \
    "xload_mon1 mon1_n MON1 VDD VSS sg13g2_inv_1" \
    "xload_mon0 mon0_n MON0 VDD VSS sg13g2_inv_1" \
    "asense \[ref_n mon2_n mon1_n mon0_n\] \[d_ref_n d_mon2_n d_mon1_n d_mon0_n\] to_logic" \
    "arestore_ref  d_ref_n  d_ref  restore" \
    "arestore_mon2 d_mon2_n d_mon2 restore" \
    "arestore_mon1 d_mon1_n d_mon1 restore" \
    "arestore_mon0 d_mon0_n d_mon0 restore" \
    "" \
    "* reset over the first REF edge, start and window W = $window" \
    "vrstn  rstn  0 pwl(0 0 [expr {$first_ref + $period_ref / 2}] 0 [expr {$first_ref + $period_ref / 2 + 50e-12}] {vdd})" \
    "vstart start 0 {vdd}" \
    {*}$straps \
    "astraps \[rstn start $strap_nodes\] \[d_rstn d_start [lmap node $strap_nodes {string cat d_ $node}]\] to_logic" \
    "" \
    "alogic \[d_ref d_rstn d_start [lmap node $strap_nodes {string cat d_ $node}] d_mon2 d_mon1 d_mon0\]" \
    "+      \[d_en d_clr d_busy d_done $reading_nodes\] monitor_logic" \
    "" \
    "* EN and CLR into ripple3 through kit buffers" \
    "adrive \[d_en d_clr\] \[l_en l_clr\] from_logic" \
    "xbuf_en  EN  l_en  VDD VSS sg13g2_buf_1" \
    "xbuf_clr CLR l_clr VDD VSS sg13g2_buf_1" \
    "" \
    "* probes of the reading, loaded by nothing" \
    "aprobe \[d_done $reading_nodes\] \[done $probe_nodes\] from_logic" \
    "" \
    ".model to_logic      adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p" \
    ".model restore       d_inverter rise_delay=1p fall_delay=1p" \
    ".model from_logic    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p" \
    ".model monitor_logic d_cosim simulation=\"ivlng\" sim_args=\[\"monitor_cosim.vvp\"\] delay=100p" \
    "" \
    ".nodeset v($inner(xfast.master_p))={vdd} v($inner(xfast.master_n))={vdd-0.4}" \
    ".nodeset v(I)={vdd} v(IB)={vdd-0.4}" \
    ".ic v($inner(xsel.merged))={vdd} v(F4)=0" \
    ".option gminsteps=0" \
    ".tran $step $stop 0 $step" \
    ".control" \
    "save lp ln i ib en clr mon2 mon1 mon0 done $probe_nodes" \
    "set xtrtol=7" \
    "run" \
    "rusage traniter tranpoints trantime" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata window.txt v(lp) v(ln) v(i) v(ib) v(en) v(clr) v(mon2) v(mon1) v(mon0) v(done)\
 [lmap node $probe_nodes {string cat v( $node )}]" \
    ".endc" \
    ".end"] "\n"]
set table [waves::read [prescaler::simulate $folder window $deck]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set gated [monitor::gated_edges $table $vdd]
set count [monitor::logic_reading $table $vdd]
set ripple [monitor::ripple_reading $table $vdd]
set half [lmap p [waves::column $table v(lp)] n [waves::column $table v(ln)] {expr {($p - $n) / 2}}]
set swing [monitor::fundamental [waves::column $table time] $half $fin \
    [dict get $gated open] [dict get $gated close]]

puts "count = $count"
puts "edges = [dict get $gated edges]"
puts "ripple_reading = $ripple"
puts "count_error = [expr {$count - [dict get $gated edges]}]"
puts [format "gate_margin_ps = %.1f" [expr {[dict get $gated margin] * 1e12}]]
puts "band = [dict get $oscillator band]"
puts [format "band_ghz = %.4f" [expr {[dict get $oscillator frequency] / 1e9}]]
puts [format "oscillator_swing_v = %.4f" $target]
puts [format "drive_swing_v = %.4f" $swing]

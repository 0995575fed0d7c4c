# ------------------------------------------------------------------------------
# prescaler_core.tcl    Drawn prescaler: both dividers and the phase selector
# ------------------------------------------------------------------------------
# run in build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/prescaler_core.tcl

random seed 1
set layout_parent 1
set here [file dirname [file normalize [info script]]]
foreach cell {div2fast div2ms phasesel_amp phasesel_logic} {
    source [file join $here $cell.tcl]
}

# ------------------------------------------------------------------------------
# Port positions of the cells
# ------------------------------------------------------------------------------
# Each side port is a Metal2 stub whose label spans its end at the cell's
# edge, so the label's box gives both the edge and the stub's centre.

# findlabel leaves the box where it was when it finds nothing, and refuses a
# box from the cell loaded before, so the box is set first in this cell.
proc label_box {cell net} {
    load $cell
    box -1um -1um -1um -1um
    findlabel $net
    set found [box values]
    if {$found eq {-1 -1 -1 -1}} {
        error "prescaler_core: no label $net in $cell"
    }
    return $found
}

proc at {value} {
    return [format %.3fum $value]
}

set ports [dict create]
foreach {cell nets} {
    div2fast       {LP LN Q QB VB VDDA VSS}
    div2ms         {CK CKB I IB Q QB IBIAS VDDA VSS}
    phasesel_amp   {I IB Q QB out_i VDD VSS}
    phasesel_logic {out_i out_q pol_i pol_ib pol_q pol_qb IBIAS C0 C0B C1 C2 RSTB F4 VDD VSS}
} {
    foreach net $nets {
        dict set ports $cell $net [label_box $cell $net]
    }
}

proc edge {cell net side} {
    set box [dict get $::ports $cell $net]
    return [lindex $box [expr {$side eq "left" ? 0 : 2}]]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# One row on a common VSS rail, signal flowing left to right. The gaps hold
# only the straight Metal2 runs between facing stubs and the rail joins, so
# the four quadrature runs are equally long and alike.

set gap 2.0
set x(div2fast)       0.0
set x(div2ms)         [expr {[edge div2fast Q right] + $gap - [edge div2ms CK left]}]
set x(phasesel_amp)   [expr {$x(div2ms) + [edge div2ms I right] + $gap - [edge phasesel_amp I left]}]
set x(phasesel_logic) [expr {$x(phasesel_amp) + [edge phasesel_amp out_i right] + $gap \
                            - [edge phasesel_logic out_i left]}]

file delete -force prescaler_core.mag
load prescaler_core -silent
foreach {cell instance} {div2fast xfast div2ms xms phasesel_amp xamp phasesel_logic xlogic} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [at $x($cell)] 0um
    identify $instance
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

proc metal {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# Straight Metal2 run between a right-edge stub and the facing left-edge stub
proc bridge {left from right to} {
    set a [dict get $::ports $left $from]
    set b [dict get $::ports $right $to]
    set x1 [expr {$::x($left) + [lindex $a 2] - 0.1}]
    set x2 [expr {$::x($right) + [lindex $b 0] + 0.1}]
    metal metal2 $x1 [lindex $a 1] $x2 [lindex $a 3]
    return [list $x1 [lindex $a 1] $x2 [lindex $a 3]]
}

set wire(ck)  [bridge div2fast Q  div2ms CK]
set wire(ckb) [bridge div2fast QB div2ms CKB]
foreach net {I IB Q QB} {
    set wire($net) [bridge div2ms $net phasesel_amp $net]
}

# The amplifiers' right-edge stubs follow the contract's heights, which
# phasesel_logic's left-edge labels give
foreach net {out_i out_q pol_i pol_ib pol_q pol_qb IBIAS} {
    set b [dict get $ports phasesel_logic $net]
    set x1 [expr {$x(phasesel_amp) + [edge phasesel_amp out_i right] - 0.1}]
    set x2 [expr {$x(phasesel_logic) + [lindex $b 0] + 0.1}]
    metal metal2 $x1 [lindex $b 1] $x2 [lindex $b 3]
    set wire($net) [list $x1 [lindex $b 1] $x2 [lindex $b 3]]
}

# Rails: VSS is one strip along the row. Where two top rails of one supply
# differ in height, a strap in the gap joins them. A rail's height comes from
# its label, and the cell's right edge from its right-edge signal stub.
set right_stub {div2fast Q div2ms I phasesel_amp out_i phasesel_logic F4}

proc rail_join {left right net} {
    set a [dict get $::ports $left $net]
    set b [dict get $::ports $right $net]
    set x1 [expr {$::x($left) + [edge $left [dict get $::right_stub $left] right]}]
    set x2 [expr {$::x($right)}]
    if {$net eq "VSS"} {
        metal metal1 [expr {$x1 - 0.1}] 0 [expr {$x2 + 0.1}] 1.5
        return
    }

    # Each rail enters the gap only at its own height, where its cell has no
    # other Metal1 near the edge, and the strap stays 0.3 um clear of both cells.
    metal metal1 [expr {$x1 - 0.1}] [lindex $a 1] [expr {$x2 - 0.3}] [lindex $a 3]
    metal metal1 [expr {$x1 + 0.3}] [lindex $b 1] [expr {$x2 + 0.1}] [lindex $b 3]
    set low  [expr {min([lindex $a 1], [lindex $b 1])}]
    set high [expr {max([lindex $a 3], [lindex $b 3])}]
    metal metal1 [expr {$x1 + 0.3}] $low [expr {$x2 - 0.3}] $high
}

rail_join div2fast     div2ms         VSS
rail_join div2ms       phasesel_amp   VSS
rail_join phasesel_amp phasesel_logic VSS
rail_join div2fast     div2ms         VDDA
rail_join phasesel_amp phasesel_logic VDD

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Every port is labelled on metal of this cell, drawn over the stub or rail
# that it names.

proc port_on {layer box name} {
    lassign $box x1 y1 x2 y2
    metal $layer $x1 $y1 $x2 $y2
    box [at $x1] [at $y1] [at $x2] [at $y2]
    # The short form of label gives no port to port make
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc child_port {cell net name layer} {
    lassign [dict get $::ports $cell $net] x1 y1 x2 y2
    port_on $layer [list [expr {$::x($cell) + $x1}] $y1 [expr {$::x($cell) + $x2}] $y2] $name
}

child_port div2fast       LP    LP   metal2
child_port div2fast       LN    LN   metal2
child_port div2fast       VB    VB   metal2
child_port div2ms         IBIAS IBMS metal2
child_port phasesel_logic C0    C0   metal2
child_port phasesel_logic C0B   C0B  metal2
child_port phasesel_logic C1    C1   metal2
child_port phasesel_logic C2    C2   metal2
child_port phasesel_logic RSTB  RSTB metal2
child_port phasesel_logic F4    F4   metal2
child_port div2fast       VDDA  VDDA metal1
child_port phasesel_logic VDD   VDD  metal1
child_port div2fast       VSS   VSS  metal1
port_on metal2 $wire(IBIAS) IBPS
foreach net {I IB Q QB} {
    port_on metal2 $wire($net) $net
}

select top cell
save prescaler_core
gds write prescaler_core.gds
quit -noprompt

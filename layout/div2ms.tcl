# ------------------------------------------------------------------------------
# div2ms.tcl    Drawn master-slave CML divide-by-two
# ------------------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/div2ms.tcl
# written to the current directory (the Makefile runs it in build/layout)

random seed 1                      ;# the magicrc seeds at random, so generated names would change
file delete -force div2ms.mag
load div2ms -silent

# ------------------------------------------------------------------------------
# Floorplan (um, origin at the lower-left corner)
# ------------------------------------------------------------------------------

namespace eval div2ms {
    variable W      25.0           ;# cell width, set by the tail array and two latch columns
    variable mirror 0

    variable tailY  2.05           ;# lower edge of the tail fingers' poly
    variable stripX 5.07           ;# left edge of the master's latch strips
    variable holdY  14.8           ;# hold pair, its gate bar 0.45 um clear of the QB track
    variable trackY [expr {$holdY + 4.45}]
    variable clockY [expr {$trackY + 4.6}]
    variable resY   [expr {$clockY - 0.4}]    ;# low enough to keep the resistors' pSD inside the cell
    variable H      [expr {$clockY + 4.65}]

    # Output tracks (y centre), the lowest point of every drop onto them and
    # the left end that all four share
    variable bus    {I 8.0 IB 10.0 Q 12.0 QB 14.0}
    variable busLow 7.8
    variable busX   3.8

    # Vertical wires beside the master's strips (x from, to); the slave's are
    # their mirror images
    variable channel {
        ck          {0.2 0.5}
        tail        {0.8 1.6}
        ckb         {1.9 2.2}
        hold        {2.5 2.9}
        track       {3.15 3.55}
        trackTop    {3.8 4.1}
        trackBottom {4.35 4.65}
        outerDrain  {10.35 10.75}
        spine       {11.025 11.325}
        innerDrain  {11.6 12.0}
    }
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc div2ms::mx {x} {
    variable W
    variable mirror
    if {$mirror} {return [expr {$W - $x}]}
    return $x
}

# Box over x1..x2, y1..y2, mirrored in x for the slave half
proc div2ms::span {x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    if {$a > $b} {lassign [list $b $a] a b}
    box [format %.3fum $a] [format %.3fum $y1] [format %.3fum $b] [format %.3fum $y2]
}

proc div2ms::rect {layer x1 y1 x2 y2} {
    span $x1 $y1 $x2 $y2
    paint $layer
}

proc div2ms::scrape {layer x1 y1 x2 y2} {
    span $x1 $y1 $x2 $y2
    erase $layer
}

# A via1 of the given cut area with Metal1 and Metal2 0.05 um around it
proc div2ms::via {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

proc div2ms::mid {pair} {
    expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}
}

proc div2ms::viaAt {x y} {
    via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A generated device, placed by its lower-left corner and flattened
proc div2ms::device {name x y width type args} {
    set left [mx $x]
    if {$div2ms::mirror} {set left [expr {$left - $width}]}
    box [format %.3fum $left] [format %.3fum $y] [format %.3fum $left] [format %.3fum $y]
    magic::gencell sg13g2::$type $name {*}$args doports 0
    flatten -doinplace $name
}

# ------------------------------------------------------------------------------
# One strip of eight fingers: an ABBA pair with shared sources
# ------------------------------------------------------------------------------
# The generator's w is the width of one finger, so a schematic device of w and
# ng = 4 takes four fingers of w/4 here, and its partner the other four. Outer
# fingers (0 1 6 7) take their gate from the top bar, inner fingers
# (2 to 5) from the bottom bar. Diffusions 0 2 4 6 8 are the common source,
# 1 and 7 the outer device's drain, 3 and 5 the inner device's drain, each
# strapped on Metal2 over the strip.

proc div2ms::strip {name y w straps} {
    variable stripX
    set x $stripX
    device $name $x $y 4.38 sg13_lv_nmos w $w l 0.13 nf 8 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0
    set top [expr {$y + $w + 0.51}]

    # gate contacts: outer on top, inner on the bottom
    for {set finger 0} {$finger < 8} {incr finger} {
        set gate [expr {$x + 0.405 + 0.51 * $finger}]
        if {$finger in {0 1 6 7}} {
            set cut [list [expr {$y + 0.07}] [expr {$y + 0.23}]]
        } else {
            set cut [list $top [expr {$top + 0.16}]]
        }
        scrape polycont [expr {$gate - 0.08}] [lindex $cut 0] [expr {$gate + 0.08}] [lindex $cut 1]
        rect poly [expr {$gate - 0.08}] [lindex $cut 0] [expr {$gate + 0.08}] [lindex $cut 1]
    }

    # gate bars
    rect metal1 [expr {$x + 0.02}] [expr {$y - 0.15}] [expr {$x + 4.36}] [expr {$y + 0.23}]
    rect metal1 [expr {$x + 0.02}] $top [expr {$x + 4.36}] [expr {$top + 0.38}]

    # source and drain straps
    foreach {strap columns} {0 {0 2 4 6 8} 1 {1 7} 2 {3 5}} {
        lassign [lindex $straps $strap] low high
        foreach column $columns {
            viaAt [expr {$x + 0.15 + 0.51 * $column}] [expr {($low + $high) / 2.0}]
        }
    }
}

# ------------------------------------------------------------------------------
# One latch with its clock pair, mirrored for the slave
# ------------------------------------------------------------------------------
# The slave is the master's mirror image about the cell's centre line, so the
# I and Q paths meet the same devices and wires. drops: the output track that each drop lands on, in the order track pair
# bottom bar, track pair top bar, hold pair bottom bar, outer drain, inner
# drain. risers: the riser that takes the clock pair's outer and inner drains.

proc div2ms::latch {side drops risers} {
    variable mirror [expr {$side eq "slave"}]
    variable stripX
    variable holdY
    variable trackY
    variable clockY
    variable bus
    variable busLow
    variable channel
    set x $stripX
    set right [expr {$x + 4.38}]
    lassign $drops trackBottom trackTop holdBottom outerDrain innerDrain

    # hold pair (M8 M9 or M14 M15)
    set holdStraps [list [list [expr {$holdY + 0.55}] [expr {$holdY + 0.95}]] \
                         [list [expr {$holdY + 1.45}] [expr {$holdY + 1.85}]] \
                         [list [expr {$holdY + 2.30}] [expr {$holdY + 2.70}]]]
    strip ${side}_hold $holdY 2.5 $holdStraps

    # track pair (M6 M7 or M12 M13)
    set trackStraps [list [list [expr {$trackY + 0.55}] [expr {$trackY + 0.95}]] \
                          [list [expr {$trackY + 1.45}] [expr {$trackY + 1.85}]] \
                          [list [expr {$trackY + 2.30}] [expr {$trackY + 2.70}]]]
    strip ${side}_track $trackY 2.5 $trackStraps

    # clock pair (M5 M4 or M10 M11, the CKB device outside)
    set clockStraps [list [list [expr {$clockY + 0.50}] [expr {$clockY + 0.85}]] \
                          [list [expr {$clockY + 1.15}] [expr {$clockY + 1.50}]] \
                          [list [expr {$clockY + 1.80}] [expr {$clockY + 2.15}]]]
    strip ${side}_clock $clockY 2.0 $clockStraps

    # pair drains to the drops, pair sources to the risers
    foreach {straps rise} [list $holdStraps hold $trackStraps track] {
        lassign [dict get $channel $rise] a b
        lassign [lindex $straps 0] low high
        rect metal2 $a $low [expr {$right - 0.02}] $high
        viaAt [expr {($a + $b) / 2.0}] [expr {($low + $high) / 2.0}]
        rect metal1 $a $low $b [lindex $clockStraps [expr {[lsearch $risers $rise] + 1}] 1]
        lassign [dict get $channel outerDrain] a b
        lassign [lindex $straps 1] low high
        rect metal2 [expr {$x + 0.53}] $low $b $high
        viaAt [expr {($a + $b) / 2.0}] [expr {($low + $high) / 2.0}]
        lassign [dict get $channel innerDrain] a b
        lassign [lindex $straps 2] low high
        rect metal2 [expr {$x + 1.55}] $low $b $high
        viaAt [expr {($a + $b) / 2.0}] [expr {($low + $high) / 2.0}]
    }

    # clock pair: tail strap to the tail riser, drains to the pair risers
    lassign [dict get $channel tail] a b
    lassign [lindex $clockStraps 0] low high
    rect metal2 $a $low [expr {$right - 0.02}] $high
    rect metal2 $a $low $b [expr {$high + 0.45}]
    via [expr {$a + 0.075}] [expr {$low + 0.075}] [expr {$b - 0.075}] [expr {$high + 0.375}]
    foreach strap {1 2} rise $risers reach {3.87 2.85} {
        lassign [dict get $channel $rise] a b
        lassign [lindex $clockStraps $strap] low high
        rect metal2 $a $low [expr {$x + $reach}] $high
        viaAt [expr {($a + $b) / 2.0}] [expr {($low + $high) / 2.0}]
    }

    # clock gates straight onto the clock tracks: inner bar on CK, outer on CKB
    foreach at {1.1 3.28} {
        viaAt [expr {$x + $at}] [expr {$clockY + 0.04}]
        viaAt [expr {$x + $at}] [expr {$clockY + 2.70}]
    }

    # drops onto the output tracks, all from the same low point so that every
    # output net carries the same length of vertical wire
    set trackBar [expr {$trackY + 0.23}]
    set trackTopBar [expr {$trackY + 3.01}]
    lassign [dict get $channel trackBottom] a b
    rect metal1 $a $busLow $b $trackBar
    rect metal1 $a [expr {$trackY - 0.15}] [expr {$x + 0.1}] $trackBar
    viaAt [expr {($a + $b) / 2.0}] [dict get $bus $trackBottom]
    lassign [dict get $channel trackTop] a b
    rect metal1 $a $busLow $b [expr {$trackTopBar + 0.38}]
    rect metal1 $a $trackTopBar [expr {$x + 0.1}] [expr {$trackTopBar + 0.38}]
    viaAt [expr {($a + $b) / 2.0}] [dict get $bus $trackTop]

    set centre [expr {$x + 2.19}]
    rect metal1 [expr {$centre - 0.15}] $busLow [expr {$centre + 0.15}] $holdY
    viaAt $centre [dict get $bus $holdBottom]

    set resTop [expr {$div2ms::resY + 0.23}]
    foreach drop {outerDrain innerDrain} {
        lassign [dict get $channel $drop] a b
        rect metal1 $a $busLow $b $resTop
        viaAt [expr {($a + $b) / 2.0}] [dict get $bus [set $drop]]
    }

    # hold pair top bar over the outer drop to the inner drain
    lassign [dict get $channel innerDrain] a b
    set holdTopBar [expr {$holdY + 3.01}]
    viaAt [expr {$right - 0.2}] [expr {$holdTopBar + 0.19}]
    rect metal2 [expr {$right - 0.3}] [expr {$holdTopBar - 0.01}] $b [expr {$holdTopBar + 0.39}]
    viaAt [expr {($a + $b) / 2.0}] [expr {$holdTopBar + 0.19}]

    # VSS spine between the two drain drops, so that both see it alike, fed
    # from the last source column of the tail half below; it feeds a tap row
    # between every two strips, within 0.9 um of each pair
    lassign [dict get $channel spine] a b
    set column [expr {$div2ms::W / 2.0 - 10.09 + 0.15 + 0.88 * 9}]
    rect metal1 [expr {$column - 0.13}] [expr {$div2ms::tailY + 4.11}] [expr {$column + 0.13}] [expr {$div2ms::tailY + 4.85}]
    rect metal1 [expr {$column - 0.13}] [expr {$div2ms::tailY + 4.55}] $b [expr {$div2ms::tailY + 4.85}]
    rect metal1 $a [expr {$div2ms::tailY + 4.55}] $b [expr {$trackY + 4.01}]
    foreach {low high} [list [expr {$holdY + 3.60}] [expr {$holdY + 4.10}] \
                             [expr {$trackY + 3.61}] [expr {$trackY + 4.11}]] {
        rect psubdiff [expr {$x + 0.13}] $low [expr {$right - 0.13}] $high
        rect psubdiffcont [expr {$x + 0.23}] [expr {$low + 0.1}] [expr {$right - 0.23}] [expr {$high - 0.1}]
        rect metal1 [expr {$x + 0.13}] [expr {$low + 0.05}] [expr {$right - 0.13}] [expr {$high - 0.05}]
        rect metal2 [expr {$x + 0.13}] [expr {$low + 0.05}] $b [expr {$high - 0.05}]
        rect via1 [expr {$x + 0.23}] [expr {$low + 0.15}] [expr {$right - 0.23}] [expr {$high - 0.15}]
        viaAt [expr {($a + $b) / 2.0}] [expr {($low + $high) / 2.0}]
    }

    set mirror 0
}

# ------------------------------------------------------------------------------
# Tail mirror
# ------------------------------------------------------------------------------
# M2 and M3 (m = 10 each) are ten fingers of 4 um each, in two mirrored halves
# of ABBAABBAAB around the diode M1, so both tails share one centroid with the
# diode. M1 sits on its own diffusion, since no finger may share its drain.

proc div2ms::tail {} {
    variable W
    variable tailY
    set a [expr {$W / 2.0}]
    set left   [expr {$a - 10.09}]
    set diode  [expr {$a - 0.59}]
    set rightH [expr {$a + 0.99}]
    set y $tailY
    set fet {sg13_lv_nmos w 4 l 0.5 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}

    device tail_left  $left   $y 9.10 {*}[linsert $fet 5 nf 10]
    device tail_diode $diode  $y 1.18 {*}[linsert $fet 5 nf 1]
    device tail_right $rightH $y 9.10 {*}[linsert $fet 5 nf 10]

    # gates tied by one poly bar below the fingers, with poly dummies at both
    # ends so that the end fingers see the same poly neighbours
    rect poly [expr {$left - 0.75}] [expr {$y - 0.30}] [expr {$W - $left + 0.75}] $y
    rect poly [expr {$left - 0.75}] $y [expr {$left - 0.25}] [expr {$y + 4.36}]
    rect poly [expr {$W - $left + 0.25}] $y [expr {$W - $left + 0.75}] [expr {$y + 4.36}]

    # columns: A is master_tail (M2), B slave_tail (M3), S the source
    set aStrap [list [expr {$y + 0.95}] [expr {$y + 1.55}]]
    set bStrap [list [expr {$y + 2.45}] [expr {$y + 3.05}]]
    foreach {x0 nets} [list $left {A S B S A S B S A S B} $rightH {B S A S B S A S B S A}] {
        set column 0
        foreach net $nets {
            set xc [expr {$x0 + 0.15 + 0.88 * $column}]
            switch $net {
                S {rect metal1 [expr {$xc - 0.13}] 1.4 [expr {$xc + 0.13}] [expr {$y + 0.25}]}
                A {viaAt $xc [mid $aStrap]}
                B {viaAt $xc [mid $bStrap]}
            }
            incr column
        }
    }
    rect metal2 0.8 [lindex $aStrap 0] [expr {$W - $left}] [lindex $aStrap 1]
    rect metal2 $left [lindex $bStrap 0] [expr {$W - 0.8}] [lindex $bStrap 1]

    # tail risers to the clock pairs, 0.8 um wide with four cuts at each end
    # for the 0.4 mA tail current
    variable mirror
    foreach strap [list $aStrap $bStrap] side {0 1} {
        set mirror $side
        lassign $strap low high
        rect metal2 0.8 [expr {$low - 0.1}] 1.6 [expr {$high + 0.1}]
        via 0.875 [expr {$low - 0.025}] 1.525 [expr {$high + 0.025}]
        rect metal1 0.8 [expr {$low - 0.1}] 1.6 [expr {$div2ms::clockY + 1.1}]
    }
    set mirror 0

    # diode: drain to the gate bar and to the IBIAS stub at the bottom edge
    set drain [expr {$diode + 0.15}]
    rect metal1 [expr {$drain - 0.13}] [expr {$y - 0.28}] [expr {$drain + 0.13}] [expr {$y + 0.25}]
    rect polycont [expr {$drain - 0.08}] [expr {$y - 0.23}] [expr {$drain + 0.08}] [expr {$y - 0.07}]
    rect metal2 [expr {$drain - 0.2}] 0 [expr {$drain + 0.2}] [expr {$y + 0.65}]
    viaAt $drain [expr {$y + 0.45}]
    set source [expr {$diode + 1.03}]
    rect metal1 [expr {$source - 0.13}] 1.4 [expr {$source + 0.13}] [expr {$y + 0.25}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

namespace eval div2ms {
    tail
    latch master {Q QB IB IB I} {hold track}
    latch slave  {IB I QB QB Q} {track hold}

    # load resistors R2 R1 R3 R4 side by side, 0.3 um apart so that their
    # salicide blocks merge, each bottom contact right over its drain drop
    set a [expr {$W / 2.0}]
    foreach {name x} [list R2 [expr {$a - 2.45}] R1 [expr {$a - 1.15}] \
                           R3 [expr {$a + 0.15}] R4 [expr {$a + 1.45}]] {
        device $name $x $resY 1.0 rppd w 1 l 4 bar 0 guard 0 vias 0
    }

    # output tracks from the master's outer drop to the right edge, all of
    # one length
    foreach {name y} $bus {
        rect metal2 $busX [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    }

    # clock tracks: CK under the inner gate bars, CKB over the outer ones,
    # 2.3 um apart so that the two clocks hardly couple
    set ckY  [list [expr {$clockY - 0.15}] [expr {$clockY + 0.25}]]
    set ckbY [list [expr {$clockY + 2.50}] [expr {$clockY + 2.90}]]
    lassign [dict get $channel ck] a b
    set ckEnd [expr {$W - $stripX - 0.8}]
    rect metal2 $a [lindex $ckY 0] $ckEnd [lindex $ckY 1]
    rect metal2 0 7.8 $b 8.2
    rect metal1 $a 7.8 $b [lindex $ckY 1]
    viaAt [expr {($a + $b) / 2.0}] 8.0
    viaAt [expr {($a + $b) / 2.0}] [mid $ckY]
    lassign [dict get $channel ckb] a b
    rect metal2 $a [lindex $ckbY 0] $ckEnd [lindex $ckbY 1]
    rect metal2 0 9.8 $b 10.2
    rect metal1 $a 9.8 $b [lindex $ckbY 1]
    viaAt [expr {($a + $b) / 2.0}] 10.0
    viaAt [expr {($a + $b) / 2.0}] [mid $ckbY]

    # rails: 1.5 um of Metal1 carries the cell's 0.85 mA at under 1 mA/um
    rect metal1 0 0 $W 1.5
    rect psubdiff 0.3 0.35 [expr {$W - 0.3}] 1.15
    rect psubdiffcont 0.45 0.45 [expr {$W - 0.45}] 1.05
    rect metal1 0 [expr {$H - 1.5}] $W $H
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc div2ms::pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

namespace eval div2ms {
    pin CK    metal2 0 7.8 0.4 8.2
    pin CKB   metal2 0 9.8 0.4 10.2
    set ibias [expr {$W / 2.0 - 0.44}]
    pin IBIAS metal2 [expr {$ibias - 0.2}] 0 [expr {$ibias + 0.2}] 0.4
    foreach {name y} $bus {
        pin $name metal2 [expr {$W - 0.4}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    }
    pin VDDA  metal1 0 [expr {$H - 1.5}] $W $H
    pin VSS   metal1 0 0 $W 1.5
}

select top cell
save div2ms
# A parent that writes its own GDS later in this session loses the rppd
# implants of a cell written before, so only a run alone writes it.
if {![info exists layout_parent]} {
    gds write div2ms.gds
    quit -noprompt
}

# ------------------------------------------------------------------------------
# div2fast.tcl    Layout of the tail-less CML divide-by-two
# ------------------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/div2fast.tcl
# written to the current directory (the Makefile runs it in build/layout)

random seed 1                          ;# the magicrc seeds at random, so generated names would change
load div2fast -silent                  ;# a fresh cell (delete any old build/layout/div2fast.mag first)

namespace eval div2fast {

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via1 with landing pads, its Metal1 no wider than a source or drain column
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Stacked vias from Metal2 up to Metal5, pads 0.4 um square for M3.d and M4.d
proc stack25 {x y} {
    foreach metal {metal3 metal4 metal5} {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Substrate tap row
proc taprow {x1 x2 y} {
    hwire psd $x1 $x2 $y 0.30
    hwire metal1 $x1 $x2 $y 0.30
    hwire psc [expr {$x1 + 0.07}] [expr {$x2 - 0.07}] $y 0.16
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A part is one NMOS of two fingers, w per finger. The generator puts its
# diffusion 0.18 um above the corner given when the gate contact is on top,
# 0.37 um when it is below.

variable pitch 1.02

proc part {name w x ydiff top} {
    set offset [expr {$top ? 0.18 : 0.37}]
    set y [expr {$ydiff - $offset}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 2 \
        conn_gates 1 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0
    flatten -doinplace $name
}

# Four parts in a row, ABBA, sharing their outer source diffusion. The outer
# parts take their gates on the top line, the inner ones on the bottom line.
proc strip {tag w x0 ydiff} {
    variable pitch
    part ${tag}_a1 $w $x0 $ydiff 1
    part ${tag}_b1 $w [expr {$x0 + $pitch}] $ydiff 0
    part ${tag}_b2 $w [expr {$x0 + 2 * $pitch}] $ydiff 0
    part ${tag}_a2 $w [expr {$x0 + 3 * $pitch}] $ydiff 1
    set right [expr {$x0 + 4 * $pitch + 0.15}]
    hwire metal1 [expr {$x0 + 0.15}] $right [expr {$ydiff + $w + 0.29}]
    hwire metal1 [expr {$x0 + 0.15}] $right [expr {$ydiff - 0.29}]
}

# Metal1 column centres of a strip: sources, outer drains, inner drains
proc sources {x0} {
    variable pitch
    set list {}
    foreach k {0 1 2 3 4} { lappend list [expr {$x0 + 0.15 + $k * $pitch}] }
    return $list
}
proc outer {x0} { list [expr {$x0 + 0.66}] [expr {$x0 + 3.72}] }
proc inner {x0} { list [expr {$x0 + 1.68}] [expr {$x0 + 2.70}] }

# Metal2 track over a strip, joined to the given columns
proc track {columns y x1 x2} {
    hwire metal2 $x1 $x2 $y
    foreach x $columns { via1 $x $y }
}

proc rppd {name w l x y rotated} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0 doports 0
    if {$rotated} {
        select cell $name
        rotate 90
        move to [um $x] [um $y]
    }
    flatten -doinplace $name
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The couplers are stacked at the left, the master and slave latches stand
# side by side to their right, each with its clock pair at the bottom.

variable width   33.2
variable height  23.2

variable capx    1.6                   ;# both MIMs share their left edge
variable caplow  0.1                   ;# bottom plates 11.2 um square, 0.6 um apart (M5.f),
variable caphigh 11.9                  ;# each 1.4 um over its rail

# LP and LN fold away from y = 9 by the same 4.52 um, mirror images of each
# other. LN's TopMetal1 strap ends flush with C2's top plate (TM1.a).
variable inx     1.0
variable lpy     4.48
variable lny     13.52

# Bias resistors under the MIMs, their gate ends at the right edge
variable resx    1.45
variable gatepy  9.86                  ;# 3.58 um apart, as the two clock lines are,
variable gateny  13.44                 ;# so both clock risers are 7.95 um long

variable tapx    14.85                 ;# tap column 0.33 um clear of the resistors' EXTBlock (EXTB.c)
variable riserp  15.6
variable risern  16.2

# Master and slave columns
variable master  18.9
variable slave   26.3

# Strip diffusions and the gate lines below and above them
variable clocky  2.2
variable lowy    6.82
variable highy   10.44
variable lineclockp [expr {$clocky - 0.29}]
variable lineclockn [expr {$clocky + 3.29}]
variable linelowb   [expr {$lowy - 0.29}]
variable linelowt   [expr {$lowy + 2.29}]
variable linehighb  [expr {$highy - 0.29}]
variable linehight  [expr {$highy + 2.29}]

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
# The cell draws 2.1 mA on average at ff_cold with 0.63 V a side (1.6 mA at
# tt), more than the 1.5 mA that a 1.5 um Metal1 rail may carry, so each rail
# has a Metal2 strap of the same size on top (3 mA more). Taps run the whole
# length of the VSS rail. The VDDA strap stops short of the VB stub.

rect metal1 0 0 $width 1.5
rect metal2 0 0 $width 1.5
rect via1 0.1 0.75 [expr {$width - 0.1}] 1.4
hwire psd 0.2 [expr {$width - 0.2}] 0.35 0.40
hwire psc 0.27 [expr {$width - 0.27}] 0.35 0.26

rect metal1 0 [expr {$height - 1.5}] $width $height
rect metal2 2.05 [expr {$height - 1.5}] $width $height
rect via1 2.15 [expr {$height - 1.4}] [expr {$width - 0.1}] [expr {$height - 0.1}]

# ------------------------------------------------------------------------------
# Input couplers
# ------------------------------------------------------------------------------

# Both MIMs overlap the rails, which are Metal1 and Metal2 only, and each
# plate then lies over one rail by the same area.
foreach {name y} [list c1 $caplow c2 $caphigh] {
    box [um $capx] [um $y] [um $capx] [um $y]
    magic::gencell sg13g2::cap_cmim $name w 10 l 10 doports 0
    flatten -doinplace $name
}

# LP and LN to their top plates
foreach {y fold} [list 8.0 $lpy 10.0 $lny] {
    hwire metal2 0 [expr {$inx + 0.2}] $y 0.4
    vwire metal2 $inx [expr {min($y, $fold) - 0.2}] [expr {max($y, $fold) + 0.2}] 0.4
    stack25 $inx $fold
    rect metal5 [expr {$inx - 0.31}] [expr {$fold - 0.31}] [expr {$inx + 0.31}] [expr {$fold + 0.31}]
    rect via5   [expr {$inx - 0.31}] [expr {$fold - 0.31}] [expr {$inx + 0.31}] [expr {$fold + 0.31}]
    rect metal6 0.18 [expr {$fold - 0.82}] [expr {$capx + 1.2}] [expr {$fold + 0.82}]
}

# ------------------------------------------------------------------------------
# Bias resistors
# ------------------------------------------------------------------------------

rppd r1 0.5 12 $resx [expr {$gatepy - 0.25}] 1
rppd r2 0.5 12 $resx [expr {$gateny - 0.25}] 1
variable resend [expr {$resx + 12.86}]
variable resgate [expr {$resend - 0.15}]

# VB joins the left ends and rises to its stub on the top edge. It reaches
# down beside LP as far as it runs beside LN, so both inputs see it alike.
variable vbx [expr {$resx + 0.15}]
vwire metal1 $vbx [expr {$lpy - 0.2}] [expr {$height - 1.72}]
via1 $vbx [expr {$height - 1.87}]
vwire metal2 $vbx [expr {$height - 2.02}] $height 0.4

# Gate ends up to the bottom plates and across to the clock risers
foreach {y riser line} [list $gatepy $riserp $lineclockp $gateny $risern $lineclockn] {
    via1 $resgate $y
    stack25 $resgate $y
    hwire metal5 [expr {$capx + 10.9}] [expr {$resend}] $y
    hwire metal2 [expr {$resgate - 0.15}] [expr {$riser + 0.15}] $y
    vwire metal2 $riser $line $y
    via1 $riser $line
}

# Tap column at the gate ends of the resistors, rising from the VSS rail
rect psd [expr {$tapx}] 0.35 [expr {$tapx + 0.3}] 14.0
rect metal1 [expr {$tapx}] 0.35 [expr {$tapx + 0.3}] 14.0
rect psc [expr {$tapx + 0.07}] 1.6 [expr {$tapx + 0.23}] 13.9

# ------------------------------------------------------------------------------
# Latch columns
# ------------------------------------------------------------------------------
# Every pair is split into four parts of two fingers, ABBA, so both devices of
# a pair share one centroid. Metal1 lines below and above each strip carry the
# gates straight across both columns, and Metal2 tracks over the strips join
# sources and drains. The master stacks clock, latch and data pairs, the slave
# clock, data and latch pairs, which puts every gate line of one latch level
# with the drains that drive it in the other. master_n, master_p, Q and QB then
# cross between the latches as straight lines of equal length. Each pair's
# source track runs between its two drain tracks, so both sides of a latch
# have the same neighbours. A tap row lies between every two strips.

variable shieldx 16.8                  ;# VSS beside the gate_n riser, as the tap column is beside gate_p
variable mnx  17.4                     ;# master_n, data drains to latch gates
variable mtx  18.3                     ;# master_track riser
variable mhx  23.9                     ;# master_hold riser, and master_n to its load above
variable mpx  24.5                     ;# master_p to its load
variable shx  25.1                     ;# slave_hold riser
variable stx  25.7                     ;# slave_track riser
variable qx   31.9                     ;# Q to its load and port
variable qbx  32.5                     ;# QB to its load and port

strip mc 3 $master $clocky
strip ml 2 $master $lowy
strip md 2 $master $highy
strip sc 3 $slave $clocky
strip sd 2 $slave $lowy
strip sl 2 $slave $highy

# Gate lines carried across
variable slaveend [expr {$slave + 4.23}]
hwire metal1 [expr {$riserp - 0.15}] $slaveend $lineclockp
hwire metal1 [expr {$risern - 0.15}] $slaveend $lineclockn
hwire metal1 [expr {$mnx - 0.15}] $slaveend $linelowb
hwire metal1 [expr {$master + 0.15}] $slaveend $linelowt
hwire metal1 [expr {$master + 0.15}] [expr {$qbx + 0.15}] $linehighb
hwire metal1 [expr {$master + 0.15}] [expr {$qx + 0.15}] $linehight

# Clock pairs: sources to the VSS strap, drains to their risers
foreach x0 [list $master $slave] {
    track [sources $x0] 2.55 $x0 [expr {$x0 + 4.38}]
    foreach x [sources $x0] { vwire metal2 $x 1.4 2.7 }
}
track [outer $master] 3.55 [expr {$master + 0.51}] [expr {$mhx + 0.15}]
track [inner $master] 4.55 [expr {$mtx - 0.15}] [expr {$master + 2.85}]
track [inner $slave] 3.55 [expr {$shx - 0.15}] [expr {$slave + 2.85}]
track [outer $slave] 4.55 [expr {$stx - 0.15}] [expr {$slave + 3.87}]
vwire metal2 $mhx 3.4 7.95
vwire metal2 $mtx 4.4 11.55
vwire metal2 $stx 4.4 7.95
vwire metal2 $shx 3.4 11.55

# Master latch pair M5/M6
track [outer $master] 7.15 [expr {$master + 0.51}] [expr {$master + 3.87}]
track [sources $master] 7.8 $master [expr {$mhx + 0.15}]
track [inner $master] 8.45 [expr {$master + 1.53}] [expr {$master + 2.85}]
foreach x [outer $master] {
    vwire metal2 $x [expr {$linelowb - 0.15}] 7.3
    via1 $x $linelowb
}
foreach x [inner $master] {
    vwire metal2 $x 8.3 [expr {$linelowt + 0.15}]
    via1 $x $linelowt
}

# Master data pair M3/M4. The source track runs between the drain tracks, so
# master_n and master_p see the same neighbours.
track [outer $master] 10.75 [expr {$master + 0.51}] [expr {$mpx + 0.15}]
track [sources $master] 11.4 [expr {$mtx - 0.15}] [expr {$master + 4.38}]
track [inner $master] 12.05 [expr {$mnx - 0.15}] [expr {$mhx + 0.15}]
foreach x [outer $master] {
    vwire metal2 $x [expr {$linelowt - 0.15}] 10.9
    via1 $x $linelowt
}
vwire metal2 $mnx [expr {$linelowb - 0.15}] 12.2
via1 $mnx $linelowb

# Slave data pair M9/M10, its source track between Q and QB as in the master
track [inner $slave] 7.15 [expr {$slave + 1.53}] [expr {$qx + 0.15}]
track [sources $slave] 7.8 [expr {$stx - 0.15}] [expr {$slave + 4.38}]
track [outer $slave] 8.45 [expr {$slave + 0.51}] [expr {$slave + 3.87}]
foreach x [outer $slave] {
    vwire metal2 $x 8.3 10.9
    via1 $x $linehighb
}

# Slave latch pair M11/M12
track [outer $slave] 10.75 [expr {$slave + 0.51}] [expr {$slave + 3.87}]
track [sources $slave] 11.4 [expr {$shx - 0.15}] [expr {$slave + 4.38}]
track [inner $slave] 12.05 [expr {$slave + 1.53}] [expr {$slave + 2.85}]
foreach x [inner $slave] {
    vwire metal2 $x 11.9 [expr {$linehight + 0.15}]
    via1 $x $linehight
}

# Tap rows, fed from the tap column, and the shield riser. Without the shield
# gate_n coupled 0.43 fF into master_n and gate_p none, which put 0.4 ps of
# duty-cycle error on Q at tt.
vwire metal2 $shieldx [expr {$lineclockn - 0.15}] [expr {$gateny + 0.15}]
foreach y [list 6.01 9.63 13.25] {
    taprow [expr {$tapx + 0.07}] [expr {$slave + 4.6}] $y
    hwire metal1 $tapx [expr {$tapx + 0.3}] $y
    via1 $shieldx $y
}

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
# Each load lies along its own row, with its signal end on the riser that
# feeds it and its VDDA end at the left, so the four share one orientation.

variable loadlow  14.6
variable loadhigh 16.4

# Two vias at each signal end and a 0.5 um VDDA feed keep the load current
# (0.52 mA on average at ff_cold) within the Via1 and Metal1 limits.
foreach {low high} [list r4 r3 r5 r6] {lowriser highriser} [list $mhx $mpx $qx $qbx] {
    set lowleft [expr {$lowriser + 0.19 - 4.86}]
    set highleft [expr {$highriser + 0.19 - 4.86}]
    rppd $low 1 4 $lowleft [expr {$loadlow - 0.5}] 1
    rppd $high 1 4 $highleft [expr {$loadhigh - 0.5}] 1
    foreach {riser y} [list $lowriser $loadlow $highriser $loadhigh] {
        via1 $riser [expr {$y - 0.24}]
        via1 $riser [expr {$y + 0.24}]
    }
    set feed [expr {$lowleft + 0.19}]
    rect metal1 [expr {$feed - 0.36}] [expr {$loadlow - 0.48}] [expr {$feed + 0.14}] [expr {$height - 1.5}]
    rect metal1 [expr {$feed - 0.36}] [expr {$loadhigh - 0.48}] [expr {$highleft + 0.33}] [expr {$height - 1.5}]
}
vwire metal2 $mhx 11.9 [expr {$loadlow + 0.39}]
vwire metal2 $mpx 10.6 [expr {$loadhigh + 0.39}]
vwire metal2 $qx 7.0 [expr {$loadlow + 0.39}]
vwire metal2 $qbx 9.8 [expr {$loadhigh + 0.39}]
via1 $qx $linehight
via1 $qbx $linehighb

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

hwire metal2 [expr {$qx - 0.2}] $width 8.0 0.4
hwire metal2 [expr {$qbx - 0.2}] $width 10.0 0.4

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin LP   metal2 0 7.8 0.4 8.2
pin LN   metal2 0 9.8 0.4 10.2
pin VB   metal2 [expr {$vbx - 0.2}] [expr {$height - 0.4}] [expr {$vbx + 0.2}] $height
pin Q    metal2 [expr {$width - 0.4}] 7.8 $width 8.2
pin QB   metal2 [expr {$width - 0.4}] 9.8 $width 10.2
pin VDDA metal1 [expr {$width / 2 - 0.5}] [expr {$height - 1.5}] [expr {$width / 2 + 0.5}] $height
pin VSS  metal1 [expr {$width / 2 - 0.5}] 0 [expr {$width / 2 + 0.5}] 1.5

}

save div2fast

# Extraction later in the same session finds no rppd once the GDS has been
# written, so only a run of this script alone writes it.
if {![info exists layout_parent]} {
    gds write div2fast.gds
    quit -noprompt
}

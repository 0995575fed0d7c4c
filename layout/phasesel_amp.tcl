# ------------------------------------------------------------------------------
# phasesel_amp.tcl    Bias mirror and the I and Q amplifiers of phasesel
# ------------------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/phasesel_amp.tcl
# written to the current directory (the Makefile runs it in build/layout)

random seed 1                      ;# the magicrc seeds at random, so generated names would change
load phasesel_amp -silent          ;# a fresh cell (delete any old phasesel_amp.mag first)
box -1000um -1000um 1000um 1000um  ;# and clear it, in case a parent session drew it already
erase *
erase labels

namespace eval phasesel_amp {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable serial
    # instance names stay unique when a parent sources this script again,
    # since Magic can fault on a name that was flattened away before
    if {![info exists serial]} {set serial 0}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc phasesel_amp::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc phasesel_amp::rect {layer x1 y1 x2 y2} {
    box [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

# Via1 cuts of 0.19 um in a box grown by 0.005. Metal1 surrounds the box by 0.005
# (V1.c asks 0.01 round the cut), and both metals run 0.05 past it along dir1
# (metal1) and dir2 (metal2) for the endcap rules V1.c1 and M2.c1.
proc phasesel_amp::via1 {x y {dir1 v} {dir2 v} {cuts_x 1} {cuts_y 1}} {
    set half_x [expr {0.1 + 0.205 * ($cuts_x - 1)}]
    set half_y [expr {0.1 + 0.205 * ($cuts_y - 1)}]
    foreach {layer dir ring} [list metal1 $dir1 0.005 metal2 $dir2 0.0] {
        set grow_x [expr {$dir eq "h" ? 0.05 : $ring}]
        set grow_y [expr {$dir eq "v" ? 0.05 : $ring}]
        rect $layer [- $x $half_x $grow_x] [- $y $half_y $grow_y] [+ $x $half_x $grow_x] [+ $y $half_y $grow_y]
    }
    rect via1 [- $x $half_x] [- $y $half_y] [+ $x $half_x] [+ $y $half_y]
}

# Metal2 strap from the end of a device column (two cuts along the column) to a
# metal1 track or bar
proc phasesel_amp::jumper {x y_end y_track} {
    set sign [expr {$y_track > $y_end ? 1 : -1}]
    set y_cuts [expr {$y_end - $sign * 0.355}]
    rect metal2 [- $x 0.1] [- $y_cuts [* $sign 0.355]] [+ $x 0.1] [+ $y_track [* $sign 0.15]]
    via1 $x $y_cuts v v 1 2
    via1 $x $y_track h v
}

# Metal2 column 0.26 um wide, with a via at each height listed after its ends
proc phasesel_amp::column {x y_from y_to args} {
    rect metal2 [- $x 0.13] [- [min $y_from $y_to] 0.15] [+ $x 0.13] [+ [max $y_from $y_to] 0.15]
    foreach y $args {
        via1 $x $y h v
    }
}

# One finger from the kit's generator, placed by the lower-left corner of its
# diffusion, then flattened so that no generated cell remains. The generator's
# w is the width of each finger (nf 4, w 2 gives four fingers of 2 um), and
# every finger here is drawn alone with nf 1, so that neighbours can share a
# contact and take their gate heads to either side.
proc phasesel_amp::finger {device w l x y head} {
    variable serial
    set name finger[incr serial]
    set offset_x [expr {$device eq "nmos" ? 0.0 : 0.31}]
    set offset_y [expr {$head eq "down" ? 0.37 : ($device eq "nmos" ? 0.18 : 0.31)}]
    set top [expr {$head eq "up" ? 1 : 0}]
    box [um [- $x $offset_x]] [um [- $y $offset_y]] [um [- $x $offset_x]] [um [- $y $offset_y]]
    magic::gencell sg13g2::sg13_lv_$device $name w $w l $l nf 1 topc $top botc [- 1 $top] \
        viasrc 0 viadrn 0 viagate 0 doports 0
    flatten -doinplace $name
}

# Substrate tap strip with a row of contacts
proc phasesel_amp::ptap {x1 x2 y1 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [+ $x1 0.07] [+ $y1 0.07] [- $x2 0.07] [- $y2 0.07]
}

proc phasesel_amp::port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc phasesel_amp::centre {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

namespace eval phasesel_amp {

# ------------------------------------------------------------------------------
# Floor plan (um, cell origin at the lower left)
# ------------------------------------------------------------------------------
# The Q amplifier is the mirror image of the I amplifier about axis, and both
# take every signal through the gap between them: inputs arrive from the left
# edge along the channel under the I amplifier, outputs leave for the right edge
# along the channel under the Q amplifier. What the two paths still differ by
# (the ports' heights and the gap's column order) is made up by the stubs at
# the end of this list, set so that the extracted loads match.

variable width       25.15
variable rail_h      1.5
variable axis        12.10

# tail mirror array: five rows of w = 1 um, l = 0.5 um fingers
variable array_x     5.79        ;# left edge of every row's diffusion, centred on the axis
variable row_y0      1.70
variable row_pitch   1.96        ;# head gaps and tap gaps are equal, so the rows are evenly spaced
variable pitch_tail  0.88

# amplifier rows
variable pol_y       15.14       ;# polarity pair diffusion, w = 1 um fingers
variable quad_y      18.56       ;# input quad diffusion, w = 2 um fingers
variable load_y      22.04       ;# PMOS loads, w = 3 um fingers
variable vdd_y       25.24
variable pitch_pair  0.51        ;# l = 0.13 um fingers sharing diffusion
variable pitch_load  0.58        ;# l = 0.2 um
variable amp_i_x     5.05        ;# first contact of the I input quad

# metal1 tracks (centre y)
variable chan1       11.28       ;# I, then pol_i
variable chan2       11.74       ;# IB, then pol_ib
variable chan3       12.20       ;# VSS
variable chan4       12.66       ;# QB, then out_i
variable chan5       13.12       ;# Q, then VSS between the outputs
variable chan6       13.58       ;# VSS under the I amplifier, then out_q
variable tail_lo     13.94       ;# tail track, 0.56 um wide for the 0.7 mA tail current
variable tail_hi     14.50
variable polbar      14.86       ;# polarity gates (heads below the pair)
variable polbbar     16.42       ;# complementary polarity gates (heads above)
variable negtrack    16.88
variable tapbar      17.35       ;# substrate tap row between the pair and the quad
variable postrack    17.82
variable inbbar      18.28       ;# IB or QB gates, heads below the quad
variable inbar       20.84       ;# I or Q gates, heads above the quad
variable outtrack    21.30
variable loadbar     21.76       ;# PMOS gates, which are the mirror node

# metal2 columns (centre x). The gap holds eleven on a 0.5 um pitch, with VSS
# beside every output and between the I and Q inputs.
variable left_q      0.60
variable left_qb     1.10
variable left_vss_a  1.60        ;# VSS on both sides of the IB stub, and beside QB
variable left_ib     2.10
variable left_vss_b  2.60
variable left_i      3.10
variable vss_left    {3.50 4.30}
variable tail_i_col  {4.55 5.25}
variable gap_i       [expr {$axis - 2.5}]
variable gap_ib      [expr {$axis - 2.0}]
variable gap_pol_i   [expr {$axis - 1.5}]
variable gap_pol_ib  [expr {$axis - 1.0}]
variable gap_vss_a   [expr {$axis - 0.5}]
variable gap_qb      $axis
variable gap_q       [expr {$axis + 0.5}]
variable gap_vss_b   [expr {$axis + 1.0}]
variable gap_out_i   [expr {$axis + 1.5}]
variable gap_vss_c   [expr {$axis + 2.0}]
variable gap_out_q   [expr {$axis + 2.5}]
variable tail_q_col  {18.95 19.65}
variable vss_right   {19.90 20.70}
variable ibias_col   {20.95 21.35}
variable right_vss_o 21.75       ;# VSS between IBIAS and out_i, which must not kick the bias
variable right_out_i 22.25
variable right_vss_a 22.75
variable right_out_q 23.25
variable right_vss_b 23.75
variable stub_via    24.20       ;# vias of the right-hand port stubs
variable stub_via_b  24.72       ;# pol_ib, whose track ends beside the stub of pol_i

# stubs (um), metal2 carried on past a column's last via. With them the
# extracted wiring of each input plus twice its coupling to the other phase of
# its pair is 14.73 to 14.79 fF, and out_i and out_q carry 17.26 and 17.25 fF.
variable stub_i      8.1
variable stub_ib     7.6
variable stub_qb     0.5
variable stub_out_q  7.2

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

# rails 1.5 um tall; VSS returns the 1.45 mA of both tails and the bias
set top [+ $vdd_y $rail_h]
rect metal1 0 0 $width $rail_h
ptap 0.30 [- $width 0.30] 0.24 1.24
rect metal1 0 $vdd_y $width $top

# NWell and ntap stop 0.36 um inside the sides, half of NW.b, so neighbours on
# other supplies need no more. The ntap is 1 um tall, so the nBuLay that the
# deck derives from the well is never a sliver (NBL.a).
rect nwell 0.36 [- $load_y 0.31] [- $width 0.36] $top
rect nsd 0.60 [+ $vdd_y 0.25] [- $width 0.60] [+ $vdd_y 1.25]
rect nsc 0.67 [+ $vdd_y 0.32] [- $width 0.67] [+ $vdd_y 1.18]

# ------------------------------------------------------------------------------
# Tail mirror array (M1, M2 x14, M11 x14)
# ------------------------------------------------------------------------------
# Each unit is two fingers round one drain. M1 sits at the centre of the middle
# row, and M2 (a) and M11 (b) are placed point-symmetric about it, so all three
# share one centroid. Rows of six units carry one dummy finger at each end, the
# middle row of five units two, so every unit sees the same neighbours. Dummies
# have gate, source and drain on VSS, with their gate heads on the tap side.
# Each tail collects its drains on its own metal2 track in the gap beside the
# row (iside, qside), tail_i on the tap side and tail_q on the head side, so
# neither runs over the other's drains. The top row keeps tail_q over itself,
# which leaves its head gap clear under the channel.

variable rows {
    {a b a b a b}
    {b a b a b a}
    {a b c b a}
    {a b a b a b}
    {b a b a b a}
}

proc drain_y {side y} {
    return [expr {$side eq "up" ? $y + 0.74 : $y + 0.26}]
}
proc track_y {side y} {
    switch -- $side {
        up   { return [expr {$y + 1.48}] }
        down { return [expr {$y - 0.48}] }
        row  { return [expr {$y + 0.74}] }
    }
}

set row 0
foreach units $rows iside {down up down up down} qside {up down up down row} {
    set y [+ $row_y0 [* $row $row_pitch]]
    set y_i [drain_y $iside $y]
    set y_q [drain_y $qside $y]
    set y_itrack [track_y $iside $y]
    set y_qtrack [track_y $qside $y]
    set heads [expr {$row % 2 == 0 ? "up" : "down"}]
    set tapside [expr {$row % 2 == 0 ? "down" : "up"}]
    set ends [expr {(14 - 2 * [llength $units]) / 2}]

    # fingers
    for {set finger 0} {$finger < 14} {incr finger} {
        set x [+ $array_x [* $finger $pitch_tail]]
        if {$finger < $ends || $finger >= 14 - $ends} {
            finger nmos 1 0.5 $x $y $tapside
            set head_lo [expr {$tapside eq "down" ? $y - 0.30 : $y + 1.14}]
            rect metal1 [+ $x 0.02] $head_lo [+ $x 1.16] [+ $head_lo 0.16]
        } else {
            finger nmos 1 0.5 $x $y $heads
        }
    }

    # contacts: sources to the tap side, drains to their tracks
    set roles [lrepeat 15 vss]
    set unit 0
    foreach kind $units {
        lset roles [expr {$ends + 2 * $unit + 1}] $kind
        incr unit
    }
    set contact 0
    foreach role $roles {
        set cx [+ $array_x 0.15 [* $contact $pitch_tail]]
        switch -- $role {
            vss {
                if {$tapside eq "down"} {
                    rect metal1 [- $cx 0.13] [- $y 0.30] [+ $cx 0.13] [+ $y 0.10]
                } else {
                    rect metal1 [- $cx 0.13] [+ $y 0.90] [+ $cx 0.13] [+ $y 1.30]
                }
            }
            a {
                via1 $cx $y_i v h
                rect metal2 [- $cx 0.10] $y_i [+ $cx 0.10] $y_itrack
            }
            b {
                via1 $cx $y_q v h
                rect metal2 [- $cx 0.10] $y_q [+ $cx 0.10] $y_qtrack
            }
            c {
                # M1 is diode-connected straight into the gate bar
                if {$heads eq "up"} {
                    rect metal1 [- $cx 0.13] [+ $y 0.90] [+ $cx 0.13] [+ $y 1.20]
                } else {
                    rect metal1 [- $cx 0.13] [- $y 0.20] [+ $cx 0.13] [+ $y 0.10]
                }
            }
        }
        incr contact
    }

    # tail tracks on metal2, each to its own spine
    set last_a [lindex [lsearch -all $roles a] end]
    set first_b [lindex [lsearch -all $roles b] 0]
    rect metal2 [lindex $tail_i_col 0] [- $y_itrack 0.10] [+ $array_x 0.25 [* $last_a $pitch_tail]] [+ $y_itrack 0.10]
    rect metal2 [+ $array_x 0.05 [* $first_b $pitch_tail]] [- $y_qtrack 0.10] [lindex $tail_q_col 1] [+ $y_qtrack 0.10]
    incr row
}

# IBIAS gate bars over the head gaps
foreach lower {0 2 4} {
    set y_lo [+ $row_y0 [* $lower $row_pitch] 1.14]
    set y_hi [expr {$lower < 4 ? $y_lo + 0.68 : $y_lo + 0.28}]
    rect metal1 [+ $array_x 1.10] $y_lo [lindex $ibias_col 1] $y_hi
    via1 [centre $ibias_col] [/ [+ $y_lo $y_hi] 2] h v
}

# VSS bars over the tap gaps, fed from both ends, each over a substrate tap
# row that stops 0.07 um short of the dummies' gate heads
foreach {lower tap_l tap_r} [list 1 [+ $array_x 1.79] [+ $array_x 10.83] 3 [+ $array_x 0.91] [+ $array_x 11.71]] {
    set y_lo [+ $row_y0 [* $lower $row_pitch] 1.11]
    set y_hi [+ $row_y0 [* [+ $lower 1] $row_pitch] -0.11]
    rect metal1 [lindex $vss_left 0] $y_lo [lindex $vss_right 1] $y_hi
    ptap $tap_l $tap_r [+ $y_lo 0.22] [+ $y_lo 0.52]
    foreach column [list $vss_left $vss_right] {
        via1 [centre $column] [/ [+ $y_lo $y_hi] 2] v v 2 1
    }
}

# ------------------------------------------------------------------------------
# One amplifier: polarity pair, input quad and PMOS mirror load
# ------------------------------------------------------------------------------
# x0 is the first contact of the quad and sense the direction of the fingers
# (1 for the I amplifier, -1 for its mirror image). The pair and the quad use
# the same eight-finger pattern on one pitch, so each pair contact sits under a
# quad contact.
#   pair  contacts  pos tail neg tail pos tail neg tail pos
#         gates     pol polb polb pol pol polb polb pol  (M3, M4 as ABBAABBA)
#   quad  contacts  mir pos out pos mir neg out neg mir
#         gates     in inb inb in inb in in inb          (M5/M6 and M7/M8 as ABBA)
#   load  contacts  vdd mir vdd out vdd out vdd mir vdd  (M9, M10 as AABBBBAA)
# Each pair that works together so shares its centroid. Every bar runs over its
# heads and on to the x given for it.

proc draw_amp {x0 sense in_to inb_to tail_to out_to pol_to polb_to} {
    foreach name {pol_y quad_y load_y vdd_y pitch_pair pitch_load tail_lo tail_hi polbar
                  polbbar negtrack postrack inbbar inbar outtrack loadbar} {
        variable $name
    }
    set at [list apply {{x0 sense offset} {expr {$x0 + $sense * $offset}}} $x0 $sense]

    # fingers
    set pol_gates  {pol polb polb pol pol polb polb pol}
    set quad_gates {in inb inb in inb in in inb}
    for {set finger 0} {$finger < 8} {incr finger} {
        set pair_l [{*}$at [expr {$sense > 0 ? -0.15 + $finger * $pitch_pair : 0.66 + $finger * $pitch_pair}]]
        set load_l [{*}$at [expr {$sense > 0 ? -0.43 + $finger * $pitch_load : 0.45 + $finger * $pitch_load}]]
        finger nmos 1 0.13 $pair_l $pol_y [expr {[lindex $pol_gates $finger] eq "pol" ? "down" : "up"}]
        finger nmos 2 0.13 $pair_l $quad_y [expr {[lindex $quad_gates $finger] eq "in" ? "up" : "down"}]
        finger pmos 3 0.2 $load_l $load_y down
    }

    # gate bars from the first head to the last, then on to their columns
    foreach {y first last to} [list \
            $polbar 0 7 $pol_to $polbbar 1 6 $polb_to $inbbar 1 7 $inb_to $inbar 0 6 $in_to] {
        set x1 [{*}$at [+ -0.15 [* $first $pitch_pair] 0.225]]
        set x2 [{*}$at [+ -0.15 [* $last $pitch_pair] 0.585]]
        rect metal1 [min $x1 $x2 $to] [- $y 0.14] [max $x1 $x2 $to] [+ $y 0.14]
    }
    rect metal1 [{*}$at -0.17] [- $loadbar 0.14] [{*}$at 4.25] [+ $loadbar 0.14]

    # tracks; pos and neg run the same length so both source nodes load alike
    rect metal1 [{*}$at -0.25] [- $negtrack 0.14] [{*}$at 4.33] [+ $negtrack 0.14]
    rect metal1 [{*}$at -0.25] [- $postrack 0.14] [{*}$at 4.33] [+ $postrack 0.14]
    set x1 [{*}$at 0.41]
    set x2 [{*}$at 3.67]
    rect metal1 [min $x1 $x2 $tail_to] $tail_lo [max $x1 $x2 $tail_to] $tail_hi
    set x1 [{*}$at 0.87]
    set x2 [{*}$at 3.21]
    rect metal1 [min $x1 $x2 $out_to] [- $outtrack 0.14] [max $x1 $x2 $out_to] [+ $outtrack 0.14]

    # pair columns
    set tail_mid [/ [+ $tail_lo $tail_hi] 2]
    foreach {contact net} {0 pos 1 tail 2 neg 3 tail 4 pos 5 tail 6 neg 7 tail 8 pos} {
        set x [{*}$at [* $contact $pitch_pair]]
        switch -- $net {
            pos  { jumper $x [+ $pol_y 0.93] $postrack }
            neg  { jumper $x [+ $pol_y 0.93] $negtrack }
            tail { jumper $x [+ $pol_y 0.07] $tail_mid }
        }
    }

    # quad columns
    foreach {contact net} {0 mir 1 pos 2 out 3 pos 4 mir 5 neg 6 out 7 neg 8 mir} {
        set x [{*}$at [* $contact $pitch_pair]]
        switch -- $net {
            mir { jumper $x [+ $quad_y 1.93] $loadbar }
            out { jumper $x [+ $quad_y 1.93] $outtrack }
            pos { jumper $x [+ $quad_y 0.07] $postrack }
            neg { jumper $x [+ $quad_y 0.07] $negtrack }
        }
    }

    # load columns: sources into the VDD rail, the mirror drains straight into
    # the gate bar (diode), the output drains down to the output track
    foreach {contact net} {0 vdd 1 mir 2 vdd 3 out 4 vdd 5 out 6 vdd 7 mir 8 vdd} {
        set x [{*}$at [+ -0.28 [* $contact $pitch_load]]]
        switch -- $net {
            vdd { rect metal1 [- $x 0.13] [+ $load_y 2.90] [+ $x 0.13] [+ $vdd_y 0.10] }
            mir { rect metal1 [- $x 0.13] [- $loadbar 0.10] [+ $x 0.13] [+ $load_y 0.10] }
            out { jumper $x [+ $load_y 0.07] $outtrack }
        }
    }
}

# ------------------------------------------------------------------------------
# Amplifiers
# ------------------------------------------------------------------------------

set amp_q_x [- [* 2 $axis] $amp_i_x]
set stub_r [+ $stub_via 0.15]
draw_amp $amp_i_x 1 [+ $gap_i 0.15] [+ $gap_ib 0.15] [lindex $tail_i_col 0] \
    [+ $amp_i_x 4.83] [+ $gap_pol_i 0.15] [+ $gap_pol_ib 0.15]

# out_i crosses the gap at the height of the load bars, clear of the Q bar
rect metal1 [+ $amp_i_x 4.55] [- $outtrack 0.14] [+ $amp_i_x 4.83] [+ $loadbar 0.14]
rect metal1 [+ $amp_i_x 4.55] [- $loadbar 0.14] [+ $gap_out_i 0.15] [+ $loadbar 0.14]
draw_amp $amp_q_x -1 [- $gap_q 0.15] [- $gap_qb 0.15] [lindex $tail_q_col 1] \
    [- $gap_out_q 0.15] $stub_r $stub_r

# substrate tap row across both amplifiers, between the pairs and the quads
rect metal1 [lindex $vss_left 0] [- $tapbar 0.15] [lindex $vss_right 1] [+ $tapbar 0.15]
ptap [lindex $vss_left 1] [lindex $vss_right 0] [- $tapbar 0.15] [+ $tapbar 0.15]

# ------------------------------------------------------------------------------
# Spines beside the array
# ------------------------------------------------------------------------------

foreach {column top} [list $vss_left [max [+ $tapbar 0.30] [+ $chan1 $stub_i 0.15]] $vss_right [+ $tapbar 0.30]] {
    rect metal2 [lindex $column 0] 0.20 [lindex $column 1] $top
    via1 [centre $column] 0.75 v v 2 2
    via1 [centre $column] $chan3 h v 2 1
    via1 [centre $column] $tapbar h v 2 1
}
via1 [centre $vss_right] $chan5 h v 2 1
via1 [centre $vss_left] $chan6 h v 2 1
foreach column [list $tail_i_col $tail_q_col] {
    rect metal2 [lindex $column 0] [- $row_y0 0.58] [lindex $column 1] $tail_hi
    via1 [centre $column] [/ [+ $tail_lo $tail_hi] 2] h v 2 1
}
rect metal2 [lindex $ibias_col 0] 0 [lindex $ibias_col 1] 18.15

# ------------------------------------------------------------------------------
# Channel and columns
# ------------------------------------------------------------------------------
# Under the I amplifier the channel holds I, IB, VSS, QB, Q and VSS, under the
# Q amplifier pol_i, pol_ib, VSS, out_i, VSS and out_q, so no output runs
# beside a polarity line, whose latch holds it only weakly.

set vss_l [lindex $vss_left 0]
foreach {y x1 x2} [list \
        $chan1 [- $left_i 0.15] [+ $gap_i 0.15] \
        $chan1 [- $gap_pol_i 0.15] [+ $stub_via 0.15] \
        $chan2 [- $left_ib 0.15] [+ $gap_ib 0.15] \
        $chan2 [- $gap_pol_ib 0.15] [+ $stub_via_b 0.15] \
        $chan3 [- $left_vss_a 0.15] [+ $right_vss_b 0.15] \
        $chan4 [- $left_qb 0.15] [+ $gap_qb 0.15] \
        $chan4 [- $gap_out_i 0.15] [+ $right_out_i 0.15] \
        $chan5 [- $left_q 0.15] [+ $gap_q 0.15] \
        $chan5 [- $gap_vss_b 0.15] [+ $right_vss_b 0.15] \
        $chan6 $vss_l [+ $gap_vss_c 0.15] \
        $chan6 [- $gap_out_q 0.15] [+ $right_out_q 0.15]] {
    rect metal1 $x1 [- $y 0.14] $x2 [+ $y 0.14]
}

# left side, from the ports up to the channel; I and IB carry their stubs
# between VSS columns
column $left_i 8.0 [+ $chan1 $stub_i] $chan1
column $left_ib 10.0 [+ $chan2 $stub_ib] $chan2
column $left_qb [+ 14.0 $stub_qb] $chan4 $chan4
column $left_q 12.0 $chan5 $chan5
set stub_top [max [+ $chan1 $stub_i] [+ $chan2 $stub_ib] [+ 14.0 $stub_qb]]
column $left_vss_a $chan3 $stub_top $chan3
column $left_vss_b $chan3 $stub_top $chan3

# gap, from the channel up to the bars, VSS beside each output
column $gap_i $chan1 $inbar $chan1 $inbar
column $gap_ib $chan2 $inbbar $chan2 $inbbar
column $gap_pol_i $chan1 $polbar $chan1 $polbar
column $gap_pol_ib $chan2 $polbbar $chan2 $polbbar
column $gap_vss_a $chan3 $inbbar $chan3 $chan6 $tapbar
column $gap_qb $chan4 $inbbar $chan4 $inbbar
column $gap_q $chan5 $inbar $chan5 $inbar
column $gap_vss_b $chan3 $outtrack $chan3 $chan5 $chan6 $tapbar
column $gap_out_i $chan4 $loadbar $chan4 $loadbar
column $gap_vss_c $chan3 $outtrack $chan3 $chan5 $chan6 $tapbar
column $gap_out_q $chan6 $outtrack $chan6 $outtrack

# right side, from the channel down to the ports. Each output column runs
# between VSS columns, and out_q, which runs the shorter way, goes on up by
# stub_out_q, which makes the two output loads equal.
column $right_out_i $chan4 6.0 $chan4 6.0
column $right_out_q [+ $chan6 $stub_out_q] 8.0 $chan6 8.0
foreach x [list $right_vss_a $right_vss_b] {
    column $x 5.60 [+ $chan6 $stub_out_q 0.25] $chan3 $chan5
}
column $right_vss_o 5.60 $chan4 $chan3

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Side ports are metal2 stubs 0.4 um tall reaching the edge.

foreach {y x} [list 8.0 $left_i 10.0 $left_ib 12.0 $left_q 14.0 $left_qb] {
    rect metal2 0 [- $y 0.2] [+ $x 0.13] [+ $y 0.2]
}
set edge_r [- $width 0.40]
set stub_l [- $stub_via 0.10]
foreach {x y} [list $right_out_i 6.0 $right_out_q 8.0] {
    rect metal1 [- $x 0.15] [- $y 0.14] $stub_r [+ $y 0.14]
    via1 $stub_via $y h v
    rect metal2 $stub_l [- $y 0.2] $width [+ $y 0.2]
}
via1 $stub_via $chan1 h v
rect metal2 $stub_l 9.80 [+ $stub_via 0.10] [+ $chan1 0.15]
rect metal2 $stub_l 9.80 $width 10.20
via1 $stub_via_b $chan2 h v
rect metal2 [- $stub_via_b 0.10] 11.80 $width 12.20
foreach {y bar} [list 14.0 $polbar 16.0 $polbbar] {
    via1 $stub_via $bar h v
    rect metal2 $stub_l [min $y $bar] [+ $stub_via 0.10] [max $y $bar]
    rect metal2 $stub_l [- $y 0.2] $width [+ $y 0.2]
}
rect metal1 [lindex $ibias_col 0] 17.86 $stub_r 18.14
via1 [centre $ibias_col] 18.0 h v
via1 $stub_via 18.0 h v
rect metal2 $stub_l 17.80 $width 18.20

foreach {name y} {I 8.0 IB 10.0 Q 12.0 QB 14.0} {
    port_label $name metal2 0 [- $y 0.2] 0.40 [+ $y 0.2]
}
foreach {name y} {out_i 6.0 out_q 8.0 pol_i 10.0 pol_ib 12.0 pol_q 14.0 pol_qb 16.0 IBIAS 18.0} {
    port_label $name metal2 $edge_r [- $y 0.2] $width [+ $y 0.2]
}
port_label IBIAS metal2 [lindex $ibias_col 0] 0 [lindex $ibias_col 1] 0.40
port_label VDD metal1 0 $vdd_y 1.0 [+ $vdd_y $rail_h]
port_label VSS metal1 0 0 1.0 $rail_h

}

save phasesel_amp
# A parent that writes its own GDS later in this session loses the rppd
# implants of a cell written before, so only a run alone writes it.
if {![info exists layout_parent]} {
    gds write phasesel_amp.gds
    quit -noprompt
}

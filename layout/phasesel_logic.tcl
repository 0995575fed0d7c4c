# ------------------------------------------------------------------------------
# phasesel_logic.tcl    Phase selector control: latches, windows, merge
# ------------------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/phasesel_logic.tcl
# written to the current directory (the Makefile runs it in build/layout)

namespace eval phasesel_logic {

    # ------------------------------------------------------------------
    # Floor plan (um)
    # ------------------------------------------------------------------
    # One NMOS row over the VSS rail and one PMOS row under the VDD rail,
    # with a routing channel between them. Metal1 runs along the channel
    # on a 0.4 um track grid that puts tracks 4 and 9 exactly at out_i
    # and out_q. Metal2 drops from source and drain contacts and poly from the
    # gates straight onto their net's track, so no wire leaves its
    # device's own columns. The side ports reach up to 18 um, far above
    # what the channel needs, so the PMOS row sits right over the channel
    # to keep the columns between the rows short, and the spare height
    # lies between its ntap strip and the VDD rail.
    variable rail       1.5     ;# both rails, as in every prescaler cell, so abutted rails join
    variable ndiff_y    1.9     ;# NMOS diffusion bottom, clear of the ptap strip
    variable track0     4.4     ;# first channel track, 0.5 above the tallest NMOS
    variable pitch      0.4     ;# 0.21 Metal1 track, 0.19 space
    variable tracks     19
    variable pdiff_y    [expr {$track0 + $pitch * ($tracks - 1) + 0.5}]
    variable ntap_y     [expr {$pdiff_y + 2.4}]   ;# 0.4 over the tallest PMOS
    variable height     18.7    ;# IBIAS's port at 18.0 sets it
    variable width      53.53

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------
    # name row nf w l x {contact nets, left to right} gate
    # The Q half is the I half mirrored about x = 26.66 with I and Q nets
    # exchanged, so both paths see the same devices, wires and tracks.
    # Each PMOS sits over the NMOS that shares its gate, as in a standard
    # cell, so one poly and one Metal2 column serve both. Neighbours of
    # equal width that share a net are drawn 0.51 apart so that their
    # diffusions overlap on that contact.
    # w is per finger: nf 2 w 1.25 draws M54's 2.5 um.
    variable devices {
        M20  n 1 0.5  0.13   3.500  {pol_ib VSS}                 pol_i
        M29  n 1 0.3  0.13   4.520  {VSS hold_in}                pol_ib
        M28  n 1 0.3  0.13   5.540  {hold_in pol_i}              en_i
        M24  n 1 0.5  0.13   6.560  {pol_i C1}                   mib
        M46  n 1 0.3  0.13   8.070  {pol_i VSS}                  rst
        M36  n 1 1    0.13   9.090  {sel_i nand_i}               out_i
        M37  n 1 1.5  0.13  10.110  {nand_i VSS}                 en_i
        M48  n 1 0.5  0.13 11.130  {win_i win_i_s}              out_i
        M49  n 1 0.5  0.13 11.640  {win_i_s VSS}                sel_q
        M52  n 1 0.3  0.13 12.660  {brk_i VSS}                  sel_q
        M57  n 1 1    0.13 13.680  {VSS bk_i}                   brk_i
        M56  n 1 1    0.13 14.190  {bk_i mi}                    C0
        M58  n 1 0.3  0.13 15.210  {mi VSS}                     mib
        M60  n 1 0.3  0.13 15.720  {VSS mib}                    mi
        M62  n 1 0.5  0.13 16.740  {mi VSS}                     rst
        M63  n 1 1    0.13 17.760  {en_i slope_i}               mib
        M82  n 3 2    0.5  18.780  {slope_i VSS slope_i VSS}    IBIAS
        M55  n 2 1.25 0.13 21.930  {mk_i VSS mk_i}              win_i
        M54  n 2 1.25 0.13 22.950  {mk_i mib mk_i}              C0B
        M85  n 1 2    0.13 24.970  {VSS and_i}                  en_i
        M84  n 1 2    0.13 25.480  {and_i merged}               out_i
        M96  n 2 1    0.13 26.500  {VSS F4 VSS}                 merged
        M86  n 1 2    0.13 28.030  {merged and_q}               out_q
        M87  n 1 2    0.13 28.540  {and_q VSS}                  en_q
        M71  n 2 1.25 0.13 30.050  {mk_q mqb mk_q}              C0
        M72  n 2 1.25 0.13 31.070  {mk_q VSS mk_q}              win_q
        M83  n 3 2    0.5  32.600  {VSS slope_q VSS slope_q}    IBIAS
        M80  n 1 1    0.13 35.750  {slope_q en_q}               mqb
        M79  n 1 0.5  0.13 36.770  {VSS mq}                     rst
        M77  n 1 0.3  0.13 37.790  {mqb VSS}                    mq
        M75  n 1 0.3  0.13 38.300  {VSS mq}                     mqb
        M73  n 1 1    0.13 39.320  {mq bk_q}                    C0B
        M74  n 1 1    0.13 39.830  {bk_q VSS}                   brk_q
        M69  n 1 0.3  0.13 40.850  {VSS brk_q}                  sel_i
        M66  n 1 0.5  0.13 41.870  {VSS win_q_s}                sel_i
        M65  n 1 0.5  0.13 42.380  {win_q_s win_q}              out_q
        M41  n 1 1.5  0.13 43.400  {VSS nand_q}                 en_q
        M40  n 1 1    0.13 44.420  {nand_q sel_q}               out_q
        M47  n 1 0.3  0.13 45.440  {VSS pol_q}                  rst
        M30  n 1 0.5  0.13 46.950  {C2 pol_q}                   mqb
        M34  n 1 0.3  0.13 47.970  {pol_q hold_qn}              en_q
        M35  n 1 0.3  0.13 48.990  {hold_qn VSS}                pol_qb
        M22  n 1 0.5  0.13 50.010  {VSS pol_qb}                 pol_q
        M44  n 1 0.3  0.13 51.520  {rst VSS}                    RSTB
        M21  p 1 1    0.13   3.500  {pol_ib VDD}                 pol_i
        M26  p 1 0.3  0.13   4.520  {VDD hold_ip}                pol_ib
        M25  p 1 0.5  0.13   5.540  {C1 pol_i}                   en_i
        M27  p 1 0.3  0.13   6.560  {pol_i hold_ip}              mib
        M38  p 1 1    0.13   9.090  {sel_i VDD}                  out_i
        M39  p 1 0.5  0.13  10.110  {VDD sel_i}                  en_i
        M50  p 1 0.5  0.13 11.130  {win_i VDD}                  out_i
        M51  p 1 0.5  0.13 11.640  {VDD win_i}                  sel_q
        M53  p 1 0.6  0.13 12.660  {brk_i VDD}                  sel_q
        M59  p 1 0.4  0.13 15.210  {mi VDD}                     mib
        M61  p 1 0.4  0.13 15.720  {VDD mib}                    mi
        M64  p 1 2    0.13 17.760  {en_i VDD}                   mib
        M89  p 1 2    0.13 22.930  {pull_a VDD}                 en_i
        M88  p 1 2    0.13 23.950  {VDD pull_a}                 out_i
        M95  p 1 2    0.13 24.970  {merged pull_b}              en_i
        M94  p 1 2    0.13 25.480  {pull_b merged}              out_i
        M97  p 2 2    0.13 26.500  {VDD F4 VDD}                 merged
        M90  p 1 2    0.13 28.030  {merged pull_a}              out_q
        M91  p 1 2    0.13 28.540  {pull_a merged}              en_q
        M92  p 1 2    0.13 29.560  {pull_b VDD}                 out_q
        M93  p 1 2    0.13 30.580  {VDD pull_b}                 en_q
        M81  p 1 2    0.13 35.750  {VDD en_q}                   mqb
        M78  p 1 0.4  0.13 37.790  {mqb VDD}                    mq
        M76  p 1 0.4  0.13 38.300  {VDD mq}                     mqb
        M70  p 1 0.6  0.13 40.850  {VDD brk_q}                  sel_i
        M68  p 1 0.5  0.13 41.870  {win_q VDD}                  sel_i
        M67  p 1 0.5  0.13 42.380  {VDD win_q}                  out_q
        M43  p 1 0.5  0.13 43.400  {sel_q VDD}                  en_q
        M42  p 1 1    0.13 44.420  {VDD sel_q}                  out_q
        M33  p 1 0.3  0.13 46.950  {hold_qp pol_q}              mqb
        M31  p 1 0.5  0.13 47.970  {pol_q C2}                   en_q
        M32  p 1 0.3  0.13 48.990  {hold_qp VDD}                pol_qb
        M23  p 1 1    0.13 50.010  {VDD pol_qb}                 pol_q
        M45  p 1 0.6  0.13 51.520  {rst VDD}                    RSTB
    }

    # ------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------
    # Each I net and its Q twin share a track, except the pairs that cross
    # the axis (sel, pull, C0 and C0B) and those entering at the left edge.
    # Where pins of two nets in the two rows would meet in one column, the
    # net coming from the NMOS row takes the lower track. The polarity
    # lines lie 2 um apart on tracks 1, 6, 11 and 16, each 5.2 um below its
    # port, so the four jogs are equal. No amplifier output and not F4
    # runs beside a polarity line, because a held polarity line picks up
    # any edge next to it. Nets missing here (and_i, win_i_s, bk_i and
    # their twins) live only in the diffusion two neighbours share.
    variable track_of {
        hold_in   0  hold_qn   0  nand_i    0  nand_q    0
        win_i     0  win_q     0  pol_i     1  IBIAS     2
        C0        3  C1        3  C2        3  brk_i     3
        brk_q     3  out_i     4  rst       5  pol_ib    6
        RSTB      7  mib       7  mqb       7  merged    8
        mi        8  mk_i      8  mk_q      8  mq        8
        slope_i   8  slope_q   8  out_q     9  C0B      10
        pol_q    11  en_i     12  en_q     12  F4       13
        pull_b   14  sel_q    15  pol_qb   16  sel_i    17
        hold_ip  18  hold_qp  18  pull_a   18
    }

    # side ports: y, and the margin column where a Metal2 jog meets a
    # track that is not at the port's own height
    variable side_ports {
        out_i   6.0   {}
        out_q   8.0   {}
        pol_i  10.0   1.0
        pol_ib 12.0   1.5
        pol_q  14.0   2.0
        pol_qb 16.0   2.5
        IBIAS  18.0   3.0
    }
    variable bottom_ports {
        C1      7.72
        C0B    24.62
        C0     29.70
        C2     46.60
        RSTB   51.17
    }
    variable f4_column  52.93   ;# F4 jogs here to its port height
    variable f4_y       8.0
    variable pol_trim   -24.8   ;# from the extracted core, pol_i within 0.1 fF of pol_q
    variable polb_trim  -22.2

    variable pins

    proc rect {layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }

    proc track_y {net} {
        variable track_of; variable track0; variable pitch
        return [expr {$track0 + $pitch * [dict get $track_of $net]}]
    }

    # contact to its track: pad, Via1, Metal2 column, Via1
    # The pad reaches 0.07 further into the device (side -1 down, +1 up),
    # which a 0.3 um finger needs for the Metal1 minimum area.
    proc contact_pin {net x y_via side} {
        variable pins
        set y [track_y $net]
        set y1 [expr {$y_via - 0.145 + min($side, 0) * 0.07}]
        set y2 [expr {$y_via + 0.145 + max($side, 0) * 0.07}]
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $y_via) - 0.145}] [expr {$x + 0.1}] [expr {max($y, $y_via) + 0.145}]
        rect via1 [expr {$x - 0.1}] [expr {$y_via - 0.1}] [expr {$x + 0.1}] [expr {$y_via + 0.1}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend pins($net) $x
    }

    # gate to its track: poly column and poly contact
    proc gate_pin {net x l y_end} {
        variable pins
        set y [track_y $net]
        set half [expr {max($l / 2.0, 0.15)}]
        rect poly [expr {$x - $l / 2.0}] [expr {min($y, $y_end)}] [expr {$x + $l / 2.0}] [expr {max($y, $y_end)}]
        rect poly [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
        rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        lappend pins($net) $x
    }

    proc device {name row nf w l x contacts gate} {
        variable ndiff_y; variable pdiff_y; variable rail; variable height
        set step [expr {0.38 + $l}]

        # generated device, flattened so separately drawn cells never share a subcell
        if {$row eq "n"} {
            box values [format %.3fum $x] [format %.3fum [expr {$ndiff_y - 0.18}]] [format %.3fum $x] [format %.3fum [expr {$ndiff_y - 0.18}]]
            set type sg13_lv_nmos
            set bottom $ndiff_y
        } else {
            box values [format %.3fum [expr {$x - 0.31}]] [format %.3fum [expr {$pdiff_y - 0.31}]] [format %.3fum [expr {$x - 0.31}]] [format %.3fum [expr {$pdiff_y - 0.31}]]
            set type sg13_lv_pmos
            set bottom $pdiff_y
        }
        magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 doports 0
        flatten -doinplace $name
        set top [expr {$bottom + $w}]

        # sources and drains
        variable track_of
        set i 0
        foreach net $contacts {
            set xc [expr {$x + 0.15 + $i * $step}]
            if {$net ni {VSS VDD} && ![dict exists $track_of $net]} {
                # node inside a shared diffusion, nothing to wire
            } elseif {$net eq "VSS"} {
                rect metal1 [expr {$xc - 0.13}] [expr {$rail - 0.1}] [expr {$xc + 0.13}] [expr {$bottom + 0.25}]
            } elseif {$net eq "VDD"} {
                rect metal1 [expr {$xc - 0.13}] [expr {$top - 0.25}] [expr {$xc + 0.13}] [expr {$height - $rail + 0.1}]
            } elseif {$row eq "n"} {
                contact_pin $net $xc [expr {$top - 0.145}] -1
            } else {
                contact_pin $net $xc [expr {$bottom + 0.145}] 1
            }
            incr i
        }

        # gates
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {$x + 0.34 + $l / 2.0 + $i * $step}]
            if {$row eq "n"} {
                gate_pin $gate $xg $l [expr {$top + 0.1}]
            } else {
                gate_pin $gate $xg $l [expr {$bottom - 0.1}]
            }
        }
    }

    proc draw {} {
        variable devices; variable pins; variable width; variable height; variable rail
        variable pdiff_y; variable ntap_y; variable side_ports; variable bottom_ports
        variable f4_column; variable f4_y; variable pol_trim; variable polb_trim
        array unset pins

        # ------------------------------------------------------------------
        # Rails, taps and well
        # ------------------------------------------------------------------
        # Tap strips run the full length beside both rows, so every device
        # has one within 3 um. The ntap is 1 um tall (NBL.a). The PMOS
        # straps to the VDD rail cross the ntap strip's Metal1 and tie it.
        rect metal1 0 0 $width $rail
        rect ptap  0.3 0.25 [expr {$width - 0.3}] 1.25
        rect ptapc 0.37 0.32 [expr {$width - 0.37}] 1.18
        rect nwell 0 [expr {$pdiff_y - 0.31}] $width $height
        rect metal1 0 [expr {$height - $rail}] $width $height
        rect metal1 0.3 [expr {$ntap_y - 0.05}] [expr {$width - 0.3}] [expr {$ntap_y + 1.05}]
        rect ntap  0.3 $ntap_y [expr {$width - 0.3}] [expr {$ntap_y + 1.0}]
        rect ntapc 0.37 [expr {$ntap_y + 0.07}] [expr {$width - 0.37}] [expr {$ntap_y + 0.93}]

        # ------------------------------------------------------------------
        # Devices and their columns
        # ------------------------------------------------------------------
        foreach {name row nf w l x contacts gate} $devices {
            device $name $row $nf $w $l $x $contacts $gate
        }

        # ------------------------------------------------------------------
        # Ports
        # ------------------------------------------------------------------
        foreach {net y jog} $side_ports {
            rect metal2 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
            set ty [track_y $net]
            if {$jog eq ""} {
                rect via1 0.3 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]
                lappend pins($net) 0.4
            } else {
                rect metal2 0.5 [expr {$y - 0.1}] [expr {$jog + 0.1}] [expr {$y + 0.1}]
                rect metal2 [expr {$jog - 0.1}] [expr {min($y, $ty) - 0.145}] [expr {$jog + 0.1}] [expr {max($y, $ty) + 0.145}]
                rect via1 [expr {$jog - 0.1}] [expr {$ty - 0.1}] [expr {$jog + 0.1}] [expr {$ty + 0.1}]
                lappend pins($net) $jog
            }
        }
        foreach {net x} $bottom_ports {
            set ty [track_y $net]
            rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.2
            rect metal2 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] [expr {$ty + 0.145}]
            rect via1 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            lappend pins($net) $x
        }
        set ty [track_y F4]
        rect metal2 [expr {$f4_column - 0.1}] [expr {min($f4_y, $ty) - 0.145}] [expr {$f4_column + 0.1}] [expr {max($f4_y, $ty) + 0.145}]
        rect via1 [expr {$f4_column - 0.1}] [expr {$ty - 0.1}] [expr {$f4_column + 0.1}] [expr {$ty + 0.1}]
        rect metal2 [expr {$f4_column - 0.1}] [expr {$f4_y - 0.2}] $width [expr {$f4_y + 0.2}]
        lappend pins(F4) $f4_column

        # out_i runs on as far as out_q, which crosses the I half to reach
        # the Q half
        set out_end [tcl::mathfunc::max {*}$pins(out_q)]
        lappend pins(out_i) $out_end

        # The I polarity lines run on as far as the Q lines, which cross the
        # I half to reach their latch. The trims balance the neighbours that
        # each line passes and the amplifier's own share of the lines.
        lappend pins(pol_i)  [expr {[tcl::mathfunc::max {*}$pins(pol_q)] + $pol_trim}]
        lappend pins(pol_ib) [expr {[tcl::mathfunc::max {*}$pins(pol_qb)] + $polb_trim}]

        # ------------------------------------------------------------------
        # Channel tracks
        # ------------------------------------------------------------------
        foreach net [array names pins] {
            set y [track_y $net]
            set xs [lsort -real $pins($net)]
            rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.105}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.105}]
        }

        # ------------------------------------------------------------------
        # Labels
        # ------------------------------------------------------------------
        foreach {net y jog} $side_ports {
            box values 0um [format %.3fum [expr {$y - 0.2}]] 0.6um [format %.3fum [expr {$y + 0.2}]]
            label $net c metal2
            port make
        }
        box values [format %.3fum [expr {$width - 0.6}]] [format %.3fum [expr {$f4_y - 0.2}]] [format %.3fum $width] [format %.3fum [expr {$f4_y + 0.2}]]
        label F4 c metal2
        port make
        foreach {net x} $bottom_ports {
            box values [format %.3fum [expr {$x - 0.2}]] 0um [format %.3fum [expr {$x + 0.2}]] 1.2um
            label $net c metal2
            port make
        }
        box values 0um 0um [format %.3fum $width] [format %.3fum $rail]
        label VSS c metal1
        port make
        box values 0um [format %.3fum [expr {$height - $rail}]] [format %.3fum $width] [format %.3fum $height]
        label VDD c metal1
        port make
    }
}

random seed 1                       ;# the magicrc seeds at random, so generated names would change
file delete -force phasesel_logic.mag
load phasesel_logic -silent
phasesel_logic::draw
save phasesel_logic
# A parent that writes its own GDS later in this session loses the rppd
# implants of a cell written before, so only a run alone writes it.
if {![info exists layout_parent]} {
    gds write phasesel_logic.gds
    quit -noprompt
}

# layout: drawn cells of the prescaler core

## div2fast

### 1 Design

div2fast is drawn by layout/div2fast.tcl in Magic and measures 33.2 um by 23.2 um (770.2 um²). The two 10 um MIM couplers are stacked at the left edge, C1 (LP) below C2 (LN), and each overlaps one rail by 1.3 um. The bias resistors R1 and R2 lie under their couplers with their gate ends at the right edge, where a via stack reaches each bottom plate. The master and slave latches stand side by side to the right, each as a column of three strips of ABBA parts: the clock pair at the bottom, then the latch and data pairs in the master, and the data and latch pairs in the slave. Every pair is split into four parts of two fingers that share their source diffusion, so both devices of a pair have one centroid. Note that the generator's `w` is the width of one finger. A part of `nf 2` and `w 2` extracts as two devices of 2 um, and LVS merges the four parts into the schematic's `w=8u ng=4`.

Each strip has a Metal1 gate line below and above it, and Metal2 tracks over it join the sources and drains. The gate lines run straight across both columns. Because the slave stacks its data and latch pairs in the opposite order to the master, master_n, master_p, Q and QB cross between the latches as straight lines, each at one height, and gate_p and gate_n each run 7.95 um down from their bottom plates to their lines. LP and LN fold from their ports to their top plates as mirror images about y = 9.0 um. Each pair's source track runs between its two drain tracks, and a VSS shield runs beside the gate_n riser as the tap column runs beside gate_p, so both sides of each differential net have the same neighbours.

Substrate taps run under the whole VSS rail, in a column at the gate ends of R1 and R2, and in a row between every two strips. The cell draws 2.1 mA on average at ff_cold with 0.63 V a side (1.6 mA at tt with 0.45 V), from hand runs of the schematic at 4.3 GHz. Each rail is therefore Metal1 1.5 um tall with a Metal2 strap of the same size over it, and each load has a 0.5 um Metal1 feed and two vias at its signal end for its 0.52 mA. Metal3 and Metal4 are used only in the four via stacks at the couplers, and nothing above Metal2 lies to the right of x = 14.4 um.

### 2 Ports

The ports are placed as given in the following table, in um from the cell's lower-left corner. Every signal port is a Metal2 stub 0.4 um wide labelled as a port on Metal2.

| Port | Edge | Layer | Stub | Centre |
|------|------|-------|------|--------|
| LP | left | Metal2 | x 0 to 1.2 | y 8.0 |
| LN | left | Metal2 | x 0 to 1.2 | y 10.0 |
| VB | top | Metal2 | y 21.18 to 23.2 | x 1.6 |
| Q | right | Metal2 | x 31.7 to 33.2 | y 8.0 |
| QB | right | Metal2 | x 32.3 to 33.2 | y 10.0 |
| VDDA | top rail | Metal1, Metal2 strap from x 2.05 | y 21.7 to 23.2 | label at x 16.6 |
| VSS | bottom rail | Metal1, Metal2 strap | y 0 to 1.5 | label at x 16.6 |

### 3 Checks

layout/div2fast.tcl was run in build/layout as its first lines give. The GDS that Magic writes holds no EXTBlock, so it is passed through layout/extblock.py (`$PYTHON_EXE layout/extblock.py IN.gds OUT.gds`, OUT may be IN) before any check. The checks were run with `signoff run CONFIG --only drc,lvs,pex` on a configuration of kind analog that lists div2fast alone, with `layout = "build/layout/{cell}.gds"` and `schematic = "build/cells/{cell}.spice"`. Their results are given in the following table.

| Check | Result |
|-------|--------|
| drc (kit's KLayout deck) | no violation |
| lvs | 20 devices and 7 ports match |
| pex | 91.10 fF of wiring |

The wiring capacitance of each differential net is given in the following table, summed from signoff's pex netlist of the extracted layout.

| Net | Wiring (fF) | Net | Wiring (fF) |
|-----|-------------|-----|-------------|
| LP | 3.55 | LN | 3.54 |
| gate_p | 11.90 | gate_n | 12.96 |
| master_p | 9.78 | master_n | 11.63 |
| Q | 9.79 | QB | 10.28 |

The duty-cycle error that the layout adds is given in the following table. It comes from hand ngspice runs of div2fast alone, driven by an ideal 4.3 GHz sine of 0.5 V a side with VB at the bias cell's value for the corner, as the high time less the low time of Q - QB and of master_p - master_n in the 20th output period. The schematic gives 0.002 ps or less at every corner.

| Corner | VB (V) | Q, extracted (ps) | master, extracted (ps) |
|--------|--------|-------------------|------------------------|
| tt | 0.558 | -0.10 | -0.05 |
| ss_hot | 0.581 | +0.06 | -0.04 |
| ff_cold | 0.535 | -0.20 | -0.01 |

The prescaler bench was not run on the extracted cell, and antenna and density rules were not run.

### 4 Failures Met

#### 4.1 Gate contacts 0.08 um apart

A strip drawn as one generated device of eight fingers with separate gates (`conn_gates 0`) failed M1.b at every pair of neighbouring gate pads, which the generator draws 0.08 um apart, and M2.d at each pad of its own Metal2. Each pair is now built of parts of two fingers with `conn_gates 1` and no generated vias (`viasrc 0 viadrn 0 viagate 0`), the outer parts contacted on top and the inner parts below, so neighbouring pads of different nets never share a row.

#### 4.2 Small pads and close Metal1

The first full cell failed M3.d and M4.d at the via stacks, whose 0.3 um pads are under the 0.144 um² minimum area, and M1.b where the tap column came 0.1 um from the gate_p line and where the VDDA feeds of two loads came 0.16 um apart. The stack pads are now 0.4 um square, the tap column stands 0.3 um from the line and 0.33 um from the resistors' EXTBlock (EXTB.c), and the two feeds of each latch are one piece of Metal1.

#### 4.3 Duty-cycle error at Q

The first extracted cell gave Q a high time 1.17 ps shorter than its low time at tt (the schematic 0.00 ps). Removing groups of wiring capacitors from the extracted netlist showed that most of it came from Q and QB, whose slave data pair had its source track beside the Q track only. Each pair's source track now runs between its drain tracks, with slave_track rising on the slave's left side, which brought the error to 0.52 ps. Most of the rest came from the clock risers, where gate_n ran beside master_n and coupled 0.43 fF into it while gate_p coupled none. A VSS shield now runs between them, and the error is 0.10 ps at tt and at most 0.20 ps over the three corners.

#### 4.4 rppd lost in Magic's GDS

The GDS that Magic writes has no EXTBlock (111/0), and read from that GDS the cell had no rppd at all, so LVS failed with 0 resistors against 6. DRC still passed, because the deck then sees no resistor to check. layout/extblock.py adds EXTBlock over each rppd body and its heads, 0.18 um beyond the poly, where Magic also draws the pSD, and with it both checks pass.

#### 4.5 No rppd after a GDS write in the same session

In one Magic session, `extract` after `gds write` found none of the six rppd, while the saved .mag extracted in a new session had all of them. layout/div2fast.tcl therefore saves its .mag always but writes the GDS only when it runs alone, so a parent script that sources it can still extract.

## phasesel_logic

### 5 Failures Met

The figures of this section come from the spread bench on the extracted prescaler core (`signoff sim signoff/prescaler.toml spread --corner CORNER`, 4.0 GHz, N = 31), which reports the F4 step spread only while the count holds. On the schematic the spread is 1.004 ps at tt, 1.071 ps at ss_hot and 0.443 ps at ff_cold.

#### 5.1 Polarity lines beside out_q and F4

In the first drawing pol_q and pol_qb crossed the I half on the tracks on either side of out_q, and pol_q ran beside F4. They coupled 9.05 and 8.83 fF into out_q and 4.90 fF into F4, and each carried about 9.5 fF more than its I twin, whose latch sits at the left edge. The spread was 14.6 ps at tt and 8.9 ps at ff_cold. The four polarity lines now lie on tracks 1, 6, 11 and 16, 2 um apart, and each reaches its track by a 5.2 um jog in the left margin, so the four jogs are equal. No amplifier output and not F4 runs on a track next to a polarity line. The I lines run on past their latch, and their length is trimmed from the extracted core until pol_i and pol_ib are within 0.1 fF of pol_q and pol_qb. The spread became 4.2 ps at tt and 7.0 ps at ff_cold, and the count still holds at both corners. F4 still runs beside en_q, which makes en_q 3.2 fF heavier than en_i. Moving F4 beside sel_q balanced the enables but gave 8.4 ps at tt (4.7 ps at ff_cold), and moving it to the top track beside sel_i gave 21.9 ps at tt and 14.1 ps at ff_cold, so F4 was left beside en_q.

#### 5.2 Polarity latches moved to the axis

Both polarity latches were once moved next to the axis, with the make stack beside its window, to shorten en, mib and win. The polarity lines then ran 18 to 38 um on four neighbouring tracks, pol_ib coupled 7.8 fF into pol_q, and pol_i and pol_ib carried 33.9 and 30.4 fF. The count failed at tt (one F4 period of 8.8 input periods), the spread reached 19.6 ps at ff_cold, and ss_hot still failed. mib fell only from 12.7 to 9.9 fF, because most of its wiring is in the three gate columns that cross the whole channel. The placement was reverted.

#### 5.3 Compact latch group

The latch, the enable driver and the mib gate of the polarity gate (M24 with M27) were once placed next to each other, with the make stack and the window beside them, to shorten the latch nodes. mib fell from 13.7 to 8.7 fF, mi from 5.5 to 4.2 fF and win from 6.6 to 3.8 fF, but en rose to 13.5 fF and sel to 17 to 18 fF, the spread rose to 20.6 ps at tt and 42.8 ps at ff_cold, and ss_hot still failed, also with the keepers M59, M61, M76 and M78 at 1 um and the break stacks at 2 um in the extracted netlist. That placement was not kept.

#### 5.4 Late break at ss_hot

At ss_hot every phase step gives an F4 period of nine input periods in place of five, in the first drawing and in the present one. Probes of the first drawing's extracted core at a step from Q to I show the following sequence, in ps from the rise of F4 that opens the step.

| Time (ps) | Event |
|-----------|-------|
| -471 | F4 falls, and pscctrl launches the request |
| -115 | C0B rises |
| -20 | mib falls (make of I) |
| 71 | en_i crosses VDD/2 |
| 180 | sel_i falls, and the break window of Q opens |
| 609 | mqb crosses VDD/2, raised by its 0.4 um keeper |
| 718 | Q rises again at out_q, while en_q is still high |
| 849 | en_q crosses VDD/2 |

The Q branch of the AND-OR gate therefore pulls merged low again, merged is high for only 142 ps, F4 does not fall, and one F4 pulse is lost. In the schematic at 4.3 GHz the old enable crosses VDD/2 some 225 ps before the old phase rises again (*prescaler: phase selection and design failures*, section 1.7). The wiring of the break chain (sel, brk, mi, mib, en and slope, 3 to 15 fF a net, against device capacitance only in the schematic) takes that margin. Wider keepers, break stacks, break inverters and make stacks and a stronger slope mirror were tried by editing the extracted netlist at ss_hot. None restored the count, and neither did halving the wiring capacitance of every latch, window, enable and slope net. Wider keepers oppose the make, and a faster slope cuts notches into F4. On the present core the prescaler bench (`signoff sim signoff/bulvane.toml prescaler --corner ss_hot --samples 0 --at fin_ghz=4.3 --at modulus=31`) gave 6 miscounts and a transfer margin of -695.3 ps, with a make lead of 48.4 ps and a break lead of -695.3 ps. This failure is not fixed. It needs the latch, window and enable nets near 3 fF each, which one channel of 19 tracks cannot give, because each complementary gate column spans the whole channel.

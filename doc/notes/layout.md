# layout: drawn cells of the prescaler core

## 1 prescaler_core

### 1.1 Floor plan

The drawn prescaler core holds div2fast, div2ms and phasesel in one row on a common VSS rail, with the signal flowing from left to right: LP and LN enter div2fast at its left edge, ck and ckb cross to div2ms, I, IB, Q and QB cross to the amplifiers of phasesel, and F4 leaves the control half at the right edge. phasesel is drawn as two cells, phasesel_amp (M1 to M19, the bias mirror and both amplifiers) and phasesel_logic (M20 to M97). layout/prescaler_core.tcl sources the four cell scripts in one Magic session, places the cells 2 um apart and joins facing ports with straight Metal2 runs, so the four quadrature runs are equally long and alike. Each cell's top rail (VDDA for the dividers, VDD for phasesel) is joined to its neighbour's through a strap in the gap. Every port of the core is labelled on metal of the top cell.

The ports of each cell sit at the heights given in the following table (um from the cell's lower-left corner), which the top script reads back from the cells' labels.

| Cell | Left edge | Right edge |
|------|-----------|------------|
| div2fast | LP 8, LN 10 | Q 8, QB 10 (ck, ckb) |
| div2ms | CK 8, CKB 10 | I 8, IB 10, Q 12, QB 14 |
| phasesel_amp | I 8, IB 10, Q 12, QB 14 | out_i 6, out_q 8, pol_i 10, pol_ib 12, pol_q 14, pol_qb 16, IBIAS 18 |
| phasesel_logic | out_i 6, out_q 8, pol_i 10, pol_ib 12, pol_q 14, pol_qb 16, IBIAS 18 | F4 8 |

Magic writes rppd without EXTBlock, so the Makefile passes the core's GDS through layout/extblock.py, which adds the block over each resistor body (`make layout`). `make layout-plot` draws doc/prescaler_layout.png from that GDS.

### 1.2 Failures Met

#### 1.2.1 Cells placed from a stale box

The first placement put div2ms 20 um too far right. findlabel refuses a box left from the cell loaded before and then leaves the box where it was, so the port positions read back were the last cell's outline. The top script now sets the box inside each cell before findlabel and stops if the box has not moved.

#### 1.2.2 Resistor implants lost from the core's GDS

layout/extblock.py refused the first core GDS because div2ms's resistors had no pSD there, while the GDS of div2ms alone had it. Each cell script wrote its own GDS in the session, and a later hierarchical GDS of the core in the same session lost the implants of a cell written before. The cell scripts now write their GDS only when run alone.

#### 1.2.3 Amplifier loads open from VDD

LVS found the four PMOS loads of phasesel_amp apart from VDD. The strap in the gap met the lower rail (phasesel_logic) but not the higher one (phasesel_amp), and the cell's own check had passed only because both of its VDD pieces carried the same label. Each rail now enters the gap at its own height, and the strap spans both.

#### 1.2.4 VDDA join too close to div2ms

The VDDA join reached 0.1 um into div2ms at the height of div2fast's rail, 0.05 um from a Metal1 wire of div2ms (M1.b). A rail now enters only its own cell, and the strap stays 0.3 um clear of both.

#### 1.2.5 F4 pulses lost at ss_hot on the extracted core

The first extraction of the whole core (signoff sim signoff/prescaler.toml spread, 4.0 GHz, N = 31) lost an F4 pulse on every phase step at ss_hot, where each step period came out as 9 input periods instead of 5, and spread the four step periods by 14.586 ps at tt and 8.86 ps at ff_cold, against 1.004, 1.071 and 0.443 ps on the schematic. Waveforms of both runs at ss_hot showed a late break. After the break window opens, the break stack pulls mi low, and mib rises through the latch's 0.4 um PMOS (M61, M78 for Q) into about 16 fF, 12.7 fF of it wiring. mib took about 800 ps to rise against 250 ps on the schematic, so en_i fell only after I had risen again, and I's pulse merged with Q's. The schematic of phasesel carries no estimated wire inside the cell, so none of its latch, window and enable nets was designed with its wiring, which is 5 to 14 fF each in the drawing (mib 12.72 fF, sel_i 13.79 fF, out_i 39.94 fF). Runs of the extracted netlist with some capacitors removed by hand placed the fault. The count held at ss_hot with the wiring of mi, mib, mq and mqb alone removed, and failed with that of en, sel or win alone removed. With the wiring of those four nets cut to a third, M61 and M78 2.5 times wider and the break stacks twice as wide, the count held at tt and ss_hot, but the step periods still spread by 6.9 and 13.7 ps. The polarity lines pol_q and pol_qb ran beside out_q and F4 (9 fF of coupling) and carried 9.5 fF more than pol_i and pol_ib, and balancing them by hand took the tt spread from 14.6 to 6.5 ps. The second drawing of phasesel_logic, which moved the polarity lines and tried two placements of the latches, is recorded in section 5.2. No drawing so far holds the count at ss_hot, and the drawing of commit f5855cd, which differs from the present one only in the couplers of div2fast (section 2.1), missed it at tt at 4.15 GHz and above, so the sign-off configuration still simulates the schematic of the core, and the fix is open (signoff/pending, prescaler-extracted).

## 2 div2fast

### 2.1 Design

div2fast is drawn by layout/div2fast.tcl in Magic and measures 33.2 um by 23.2 um (770.2 um²). The two 10 um MIM couplers are stacked at the left edge, C1 (LP) below C2 (LN). Their Metal5 bottom plates, 11.2 um square, face each other over their whole width 0.6 um apart, the space that rule M5.f sets beside a line wider than 10 um over a run of more than 10 um, and each plate overlaps one rail by 1.4 um. The bias resistors R1 and R2 lie under their couplers with their gate ends at the right edge, where a via stack reaches each bottom plate. The master and slave latches stand side by side to the right, each as a column of three strips of ABBA parts: the clock pair at the bottom, then the latch and data pairs in the master, and the data and latch pairs in the slave. Every pair is split into four parts of two fingers that share their source diffusion, so both devices of a pair have one centroid. Note that the generator's `w` is the width of one finger. A part of `nf 2` and `w 2` extracts as two devices of 2 um, and LVS merges the four parts into the schematic's `w=8u ng=4`.

Each strip has a Metal1 gate line below and above it, and Metal2 tracks over it join the sources and drains. The gate lines run straight across both columns. Because the slave stacks its data and latch pairs in the opposite order to the master, master_n, master_p, Q and QB cross between the latches as straight lines, each at one height, and gate_p and gate_n each run 7.95 um down from their bottom plates to their lines. LP and LN fold from their ports to their top plates as mirror images about y = 9.0 um. Each pair's source track runs between its two drain tracks, and a VSS shield runs beside the gate_n riser as the tap column runs beside gate_p, so both sides of each differential net have the same neighbours.

Substrate taps run under the whole VSS rail, in a column at the gate ends of R1 and R2, and in a row between every two strips. The cell draws 2.1 mA on average at ff_cold with 0.63 V a side (1.6 mA at tt with 0.45 V), from hand runs of the schematic at 4.3 GHz. Each rail is therefore Metal1 1.5 um tall with a Metal2 strap of the same size over it, and each load has a 0.5 um Metal1 feed and two vias at its signal end for its 0.52 mA. Metal3 and Metal4 are used only in the four via stacks at the couplers, and nothing above Metal2 lies to the right of x = 14.4 um.

### 2.2 Ports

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

### 2.3 Checks

layout/div2fast.tcl was run in build/layout as its first lines give. The GDS that Magic writes holds no EXTBlock, so it is passed through layout/extblock.py (`$PYTHON_EXE layout/extblock.py IN.gds OUT.gds`, OUT may be IN) before any check. The checks were run with `signoff run CONFIG --only drc,lvs,pex` on a configuration of kind analog that lists div2fast alone, with `layout = "build/layout/{cell}.gds"` and `schematic = "build/cells/{cell}.spice"`. Their results at commit 181885d are given in the following table. The kit's KLayout deck, which signoff's drc runs, does not report M5.f between the two bottom plates (section 2.4.6), so their 0.6 um space was measured on the GDS with KLayout's Python module.

| Check | Result |
|-------|--------|
| drc (kit's KLayout deck) | no violation |
| lvs | 20 devices and 7 ports match |
| pex | 90.62 fF of wiring |

The wiring capacitance of each differential net is given in the following table, summed from signoff's pex netlist of the extracted layout.

| Net | Wiring (fF) | Net | Wiring (fF) |
|-----|-------------|-----|-------------|
| LP | 3.49 | LN | 3.48 |
| gate_p | 11.44 | gate_n | 12.50 |
| master_p | 9.78 | master_n | 11.63 |
| Q | 9.79 | QB | 10.28 |

The duty-cycle error that the layout adds is given in the following table. It comes from hand ngspice runs of div2fast alone, driven by an ideal 4.3 GHz sine of 0.5 V a side with VB at the bias cell's value for the corner, as the high time less the low time of Q - QB and of master_p - master_n in the 20th output period. The extracted figures are from the drawing of commit 181885d. The schematic gives 0.002 ps or less at every corner.

| Corner | VB (V) | Q, extracted (ps) | master, extracted (ps) |
|--------|--------|-------------------|------------------------|
| tt | 0.558 | -0.10 | -0.05 |
| ss_hot | 0.581 | +0.06 | -0.04 |
| ff_cold | 0.535 | -0.20 | -0.01 |

The prescaler bench was not run on the extracted cell, and antenna and density rules were not run.

### 2.4 Failures Met

#### 2.4.1 Gate contacts 0.08 um apart

A strip drawn as one generated device of eight fingers with separate gates (`conn_gates 0`) failed M1.b at every pair of neighbouring gate pads, which the generator draws 0.08 um apart, and M2.d at each pad of its own Metal2. Each pair is now built of parts of two fingers with `conn_gates 1` and no generated vias (`viasrc 0 viadrn 0 viagate 0`), the outer parts contacted on top and the inner parts below, so neighbouring pads of different nets never share a row.

#### 2.4.2 Small pads and close Metal1

The first full cell failed M3.d and M4.d at the via stacks, whose 0.3 um pads are under the 0.144 um² minimum area, and M1.b where the tap column came 0.1 um from the gate_p line and where the VDDA feeds of two loads came 0.16 um apart. The stack pads are now 0.4 um square, the tap column stands 0.3 um from the line and 0.33 um from the resistors' EXTBlock (EXTB.c), and the two feeds of each latch are one piece of Metal1.

#### 2.4.3 Duty-cycle error at Q

The first extracted cell gave Q a high time 1.17 ps shorter than its low time at tt (the schematic 0.00 ps). Removing groups of wiring capacitors from the extracted netlist showed that most of it came from Q and QB, whose slave data pair had its source track beside the Q track only. Each pair's source track now runs between its drain tracks, with slave_track rising on the slave's left side, which brought the error to 0.52 ps. Most of the rest came from the clock risers, where gate_n ran beside master_n and coupled 0.43 fF into it while gate_p coupled none. A VSS shield now runs between them, and the error is 0.10 ps at tt and at most 0.20 ps over the three corners.

#### 2.4.4 rppd lost in Magic's GDS

The GDS that Magic writes has no EXTBlock (111/0), and read from that GDS the cell had no rppd at all, so LVS failed with 0 resistors against 6. DRC still passed, because the deck then sees no resistor to check. layout/extblock.py adds EXTBlock over each rppd body and its heads, 0.18 um beyond the poly, where Magic also draws the pSD, and with it both checks pass.

#### 2.4.5 No rppd after a GDS write in the same session

In one Magic session, `extract` after `gds write` found none of the six rppd, while the saved .mag extracted in a new session had all of them. layout/div2fast.tcl therefore saves its .mag always but writes the GDS only when it runs alone, so a parent script that sources it can still extract.

#### 2.4.6 Coupler plates closer than M5.f

The Metal5 bottom plates of C1 and C2 faced each other 0.4 um apart over 11.2 um, where M5.f asks 0.6 um beside a line wider than 10 um. The kit's KLayout deck passed it, and a run of the rule outside the deck found it. Each coupler now stands 0.1 um further from y = 11.6 um. C2's TopMetal1 then left a 0.1 um step beside LN's strap (TM1.a), so LP and LN fold 0.1 um further from y = 9 um and the strap ends flush with the plate.

## 3 div2ms

div2ms is drawn by layout/div2ms.tcl as a cell of 25.0 x 28.5 um. The tail mirror lies on the VSS rail. M2 and M3 are ten fingers of 4 um each, placed in two mirrored halves of ABBAABBAAB around the diode M1, so both tails and the diode share one centroid, with a poly dummy at each end. Above it the four output tracks run on Metal2 from one common left end to the right edge, 21.2 um each. The master latch fills the left half and the slave latch is its mirror image in the right half. Each latch stacks its hold pair, track pair and clock pair, every pair an ABBA strip of eight fingers with shared sources, and a tap row lies between every two strips. The four loads stand between the two clock pairs. The generator's w is the width of one finger, so a device of w = 10 um and ng = 4 is drawn as four fingers of 2.5 um.

The ports lie at the positions given in the following table (um, from the cell's lower-left corner).

| Port | Edge | Position | Layer |
|------|------|----------|-------|
| CK, CKB | left | y = 8.0, 10.0 | Metal2 stub 0.4 um |
| I, IB, Q, QB | right | y = 8.0, 10.0, 12.0, 14.0 | Metal2 stub 0.4 um |
| IBIAS | bottom | x = 12.06 | Metal2 stub 0.4 um |
| VSS | rail | y = 0 to 1.5 | Metal1 |
| VDDA | rail | y = 27.0 to 28.5 | Metal1 |

The rails carry 0.85 mA (tt operating point of the schematic, hand run with IBIAS at 50 uA), against the 1.5 mA that 1.5 um of Metal1 allows at 1 mA/um (SG13G2 Process Specification, section 2.15). Each tail reaches its clock pair through an 0.8 um Metal1 riser with four Via1 cuts at each end, since a cut is rated at 0.4 mA.

The failures below were met while drawing the cell. Each was found by the kit's KLayout DRC deck, by the LVS match or by the wiring capacitance of the extracted layout (Magic, capacitance only), all run through signoff on a configuration that holds div2ms alone. The final cell has no DRC violation, matches the schematic (19 devices, 9 ports) and carries 126.6 fF of wiring.

### 3.1 The two clocks coupled

In the first cut both clock tracks ran 0.3 um apart across the cell, and the two clock verticals at the left edge ran 0.3 um apart for 14 um. The extracted layout gave 5.8 fF between CK and CKB, which the differential clock sees twice over. The slave's clock pair now has its CKB device outside, as the master's has, so that CK reaches both inner gate bars from a track under the clock pairs and CKB both outer bars from a track over them, 2.3 um away. The tail riser runs between the two clock verticals. The coupling fell to 0.65 fF.

### 3.2 I and Q heavier than IB and QB

A VSS spine up the centre line fed the tap rows, and it ran beside the drops of I and Q alone. The extracted layout gave 6.7 fF from I to VSS against 4.3 fF from IB. Each half now has its own spine between its two drain drops, fed from a tail source column, so both drops see it alike.

### 3.3 QB coupled to the hold pairs

With the hold pairs right over the QB track, their gate bars lay under it and their source straps 0.35 um above it. QB then carried 19.25 fF of wiring against 17.66 to 18.15 fF on the other outputs. The hold pairs were raised by 0.8 um, and the four outputs now carry 18.44 fF (I), 18.03 fF (IB), 18.00 fF (Q) and 18.56 fF (QB).

### 3.4 CK heavier than CKB

After the clock tracks were split, CK carried 11.3 fF of wiring against 9.4 fF on CKB, because its vertical ran between the tail riser and the hold-source riser while the CKB vertical had one neighbour only. The CK vertical was moved to the cell's edge and the CKB vertical between the risers, with the tail riser's via pad moved above the tail strap so that the CK track can pass under it. CK now carries 10.83 fF and CKB 10.30 fF. Raising the VDDA rail by 0.1 um cost CKB 0.45 fF and was undone.

### 3.5 Load resistors without EXTBlock

Magic writes an rppd body on PolyRes (128/0) only, and GatPoly (5/0) holds just its two contact heads. An EXTBlock grown from GatPoly therefore covered the heads and missed the body, and LVS found no resistor. The EXTBlock must be grown from the union of both layers, here by 0.18 um to match the pSD that Magic draws around the resistor, as it was for the checks above.

### 3.6 Resistor pSD outside the cell

The resistors' pSD reached 0.04 um above the cell's top edge, where a neighbouring row could meet it. The resistors were lowered by 0.05 um, and every layer now lies inside the cell.


## 4 phasesel_amp

### 4.1 Failures Met

phasesel_amp holds the bias diode, the two tail mirrors and the I and Q amplifiers of phasesel (M1 to M19). The Q amplifier is the mirror image of the I amplifier, and the tail mirrors form one array of five rows round M1. The drawn cell is 25.15 x 26.74 um. It has no error in the kit's KLayout deck, and its extracted netlist matches M1 to M19 of the schematic (19 devices, 13 ports), both from `signoff run` on a configuration of kind analog that lists phasesel_amp alone, with `--only drc,lvs`. Every capacitance below is wiring capacitance of the drawn layout, read from `signoff extract` on that configuration (Magic extraction, capacitance only). No extracted netlist of the cell was simulated, and antennas, density and current density were not checked.

The loads that the ports see in the final layout are given in the following table. The differential figure is each input's wiring plus twice its coupling to the other phase of its pair, which is what an edge of the differential div2ms output sees.

| Net | Wiring (fF) | Coupling to its pair (fF) | Differential (fF) |
|-----|-------------|---------------------------|-------------------|
| I     | 11.49 | 3.24 | 14.73 |
| IB    | 11.54 | 3.24 | 14.79 |
| Q     | 10.79 | 3.98 | 14.77 |
| QB    | 10.80 | 3.98 | 14.78 |
| out_i | 17.26 | | |
| out_q | 17.25 | | |

#### 4.1.1 Output loads unequal with translated amplifiers
The first floor plan placed the Q amplifier as a copy of the I amplifier moved to the right. The I inputs and the Q outputs were then short, while Q and QB crossed under the I amplifier and out_i under the Q amplifier. Its extraction gave 12.6 fF of wiring on out_i against 8.8 fF on out_q, 5.2 and 4.8 fF on I and IB against 7.9 and 7.1 fF on Q and QB, and 1.9 fF from out_i to Q, so out_i carried 43 % more wiring than out_q and the I output coupled into the Q input. The amplifiers are now mirror images about a gap that takes every signal of both. Inputs reach the gap along a channel under the I amplifier and outputs leave it along the channel under the Q amplifier, so the paths differ only by the ports' heights and the gap's column order. Metal2 stubs beside VSS columns make up the rest (out_i 17.26 fF, out_q 17.25 fF).

#### 4.1.2 Outputs beside the polarity lines
The first mirrored floor plans ran out_i beside pol_i and out_q beside pol_ib in the channel and the gap, with up to 3.1 and 2.7 fF of coupling. pol_i is a latch node held through 0.3 um devices, so each output edge would have kicked the gate of a polarity device. The channel now holds I, IB, VSS, QB, Q and VSS under the I amplifier and pol_i, pol_ib, VSS, out_i, VSS and out_q under the Q amplifier, and a VSS column stands beside every output column in the gap. No output couples more than 0.06 fF to a polarity line of the other amplifier, and out_i couples 0.03 fF to its own.

#### 4.1.3 Tails coupled through the mirror array
The tail_i and tail_q tracks first ran side by side over every row of the array, and the two tails coupled by 7.0 fF. Each tail now collects its drains on a track in the gap beside the row, tail_i on the tap side and tail_q on the head side, and the coupling is 1.68 fF. The top row keeps tail_q over itself, so no tail track lies in the head gap under the channel.

#### 4.1.4 out_i beside the bias line
out_i first came down beside the IBIAS spine with 1.2 fF of coupling. IBIAS holds the gates of both tail mirrors, so an out_i edge would have moved the tail current of the Q amplifier as well. A VSS column now stands between them (0.02 fF).

#### 4.1.5 Input pairs unequal after the mirror
The mirrored floor plan gave 8.67 and 8.59 fF on I and IB against 10.82 and 10.44 fF on Q and QB, because the Q pair runs farther along the channel between VSS tracks. The first stubs on I and IB ran side by side and equalled the totals, but raised the coupling within the I pair to 4.54 fF against 3.87 fF within the Q pair, and a differential edge sees that coupling twice. The I and IB stubs now run between VSS columns and add no coupling, and the differential loads lie within 0.06 fF of each other.

#### 4.1.6 Via and head spacing
Via pads whose metal1 only matched the via box failed V1.c wherever they stood out of a wider wire, since the rule asks 0.01 um round the cut. Every via now has 0.005 um of metal1 round its box. The dummy gate heads on the VSS rail left a 0.08 um notch of metal1 against the source columns beside them (M1.b), which is now filled over each dummy.

#### 4.1.7 Ports shorted by the stub vias
When the pol_i and pol_ib columns were folded into the port stubs, the stub vias landed on the last VSS column beside the outputs, and LVS reported out_i, out_q, pol_i, pol_q, pol_qb and IBIAS shorted to VSS. The stub vias now sit 0.45 um from that column's centre, with 0.22 um of metal2 spacing.

#### 4.1.8 Magic fault when the script is sourced twice
Sourcing the script a second time in one Magic session made Magic fault while flattening the first finger, because the finger's instance name had been used and flattened away before. The finger count now carries over between sourcings, and the cell is cleared on entry, so a second run draws the same cell.


## 5 phasesel_logic

### 5.1 Failures Met

The failures below were met while drawing phasesel_logic (layout/phasesel_logic.tcl), the control half of phasesel. Each was found by the kit's KLayout DRC deck, by the LVS match or by the capacitance of the extracted layout, all run through signoff on a configuration that holds phasesel_logic alone against M20 to M97 of phasesel.

#### 5.1.1 Bottom ports shorted to VSS

In the first cut, the stubs of C0, C0B, C1, C2 and RSTB were drawn by the routine that joins a device contact to its track. That routine puts a Metal1 pad and a Via1 at the lower end of the Metal2 column, which for a stub lies inside the VSS rail. LVS reported all five ports shorted to the substrate net. The stubs now rise on Metal2 alone from the bottom edge and meet Metal1 only at their track.

#### 5.1.2 Metal1 minimum area on narrow fingers

DRC found 25 violations of M1.d (0.09 um²), one on every signal contact of a 0.3 or 0.4 um finger. The via pad was 0.26 x 0.29 um, and the contact's own Metal1 on such a finger adds too little to reach the minimum. The pad now reaches 0.07 um further into the device, which makes it 0.26 x 0.36 um whatever the finger.

#### 5.1.3 F4 coupled into out_q alone

The track assignment first put F4 on the track next to out_q, over the whole Q half. The extracted layout gave 3.75 fF between F4 and out_q against 0.13 fF between F4 and out_i, so the output edge would have reached one amplifier output only. The tracks were reassigned so that each output runs between two quiet nets (out_i between rst and IBIAS, out_q between pol_qb and pol_q), and IBIAS runs on beside out_i as far as out_q reaches. The extracted wiring capacitance is now 22.6 fF on out_i and 23.1 fF on out_q, and the largest coupling to a switching net is 0.71 fF (en_i) on out_i and 0.68 fF (en_q) on out_q.

#### 5.1.4 Columns spanning the full cell height

The side ports reach up to 18 um, and the first floor plan hung the PMOS row from the VDD rail at the top. The channel between the rows was then 26 tracks tall, although 18 suffice, and every net with pins in both rows, the AND-OR merge node among them, ran an 11 um Metal2 or poly column. The PMOS row now sits right over an 18-track channel, which shortens those columns to 7.8 um, and the spare height lies between the ntap strip and the VDD rail, crossed only by the PMOS supply straps. The four ports above the channel (pol_ib, pol_q, pol_qb, IBIAS) reach their tracks through Metal2 jogs in the left margin.

### 5.2 Failures Met on the extracted core

The figures of this section come from the spread bench on the extracted prescaler core (`signoff sim signoff/prescaler.toml spread --corner CORNER`, 4.0 GHz, N = 31), which reports the F4 step spread only while the count holds. On the schematic the spread is 1.004 ps at tt, 1.071 ps at ss_hot and 0.443 ps at ff_cold.

#### 5.2.1 Polarity lines beside out_q and F4

In the first drawing pol_q and pol_qb crossed the I half on the tracks on either side of out_q, and pol_q ran beside F4. They coupled 9.05 and 8.83 fF into out_q and 4.90 fF into F4, and each carried about 9.5 fF more than its I twin, whose latch sits at the left edge. The spread was 14.6 ps at tt and 8.9 ps at ff_cold. The four polarity lines now lie on tracks 1, 6, 11 and 16, 2 um apart, and each reaches its track by a 5.2 um jog in the left margin, so the four jogs are equal. No amplifier output and not F4 runs on a track next to a polarity line. The I lines run on past their latch, and their length is trimmed from the extracted core until pol_i and pol_ib are within 0.1 fF of pol_q and pol_qb. The spread became 4.2 ps at tt and 7.0 ps at ff_cold, and the count still holds at both corners at 4.0 GHz. F4 still runs beside en_q, which makes en_q 3.2 fF heavier than en_i. Moving F4 beside sel_q balanced the enables but gave 8.4 ps at tt (4.7 ps at ff_cold), and moving it to the top track beside sel_i gave 21.9 ps at tt and 14.1 ps at ff_cold, so F4 was left beside en_q.

#### 5.2.2 Polarity latches moved to the axis

Both polarity latches were once moved next to the axis, with the make stack beside its window, to shorten en, mib and win. The polarity lines then ran 18 to 38 um on four neighbouring tracks, pol_ib coupled 7.8 fF into pol_q, and pol_i and pol_ib carried 33.9 and 30.4 fF. The count failed at tt (one F4 period of 8.8 input periods), the spread reached 19.6 ps at ff_cold, and ss_hot still failed. mib fell only from 12.7 to 9.9 fF, because most of its wiring is in the three gate columns that cross the whole channel. The placement was reverted.

#### 5.2.3 Compact latch group

The latch, the enable driver and the mib gate of the polarity gate (M24 with M27) were once placed next to each other, with the make stack and the window beside them, to shorten the latch nodes. mib fell from 13.7 to 8.7 fF, mi from 5.5 to 4.2 fF and win from 6.6 to 3.8 fF, but en rose to 13.5 fF and sel to 17 to 18 fF, the spread rose to 20.6 ps at tt and 42.8 ps at ff_cold, and ss_hot still failed, also with the keepers M59, M61, M76 and M78 at 1 um and the break stacks at 2 um in the extracted netlist. That placement was not kept.

#### 5.2.4 Late break at ss_hot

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

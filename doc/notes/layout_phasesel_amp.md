# phasesel_amp layout: failures met

## 1 Failures Met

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

### 1.1 Output loads unequal with translated amplifiers
The first floor plan placed the Q amplifier as a copy of the I amplifier moved to the right. The I inputs and the Q outputs were then short, while Q and QB crossed under the I amplifier and out_i under the Q amplifier. Its extraction gave 12.6 fF of wiring on out_i against 8.8 fF on out_q, 5.2 and 4.8 fF on I and IB against 7.9 and 7.1 fF on Q and QB, and 1.9 fF from out_i to Q, so out_i carried 43 % more wiring than out_q and the I output coupled into the Q input. The amplifiers are now mirror images about a gap that takes every signal of both. Inputs reach the gap along a channel under the I amplifier and outputs leave it along the channel under the Q amplifier, so the paths differ only by the ports' heights and the gap's column order. Metal2 stubs beside VSS columns make up the rest (out_i 17.26 fF, out_q 17.25 fF).

### 1.2 Outputs beside the polarity lines
The first mirrored floor plans ran out_i beside pol_i and out_q beside pol_ib in the channel and the gap, with up to 3.1 and 2.7 fF of coupling. pol_i is a latch node held through 0.3 um devices, so each output edge would have kicked the gate of a polarity device. The channel now holds I, IB, VSS, QB, Q and VSS under the I amplifier and pol_i, pol_ib, VSS, out_i, VSS and out_q under the Q amplifier, and a VSS column stands beside every output column in the gap. No output couples more than 0.06 fF to a polarity line of the other amplifier, and out_i couples 0.03 fF to its own.

### 1.3 Tails coupled through the mirror array
The tail_i and tail_q tracks first ran side by side over every row of the array, and the two tails coupled by 7.0 fF. Each tail now collects its drains on a track in the gap beside the row, tail_i on the tap side and tail_q on the head side, and the coupling is 1.68 fF. The top row keeps tail_q over itself, so no tail track lies in the head gap under the channel.

### 1.4 out_i beside the bias line
out_i first came down beside the IBIAS spine with 1.2 fF of coupling. IBIAS holds the gates of both tail mirrors, so an out_i edge would have moved the tail current of the Q amplifier as well. A VSS column now stands between them (0.02 fF).

### 1.5 Input pairs unequal after the mirror
The mirrored floor plan gave 8.67 and 8.59 fF on I and IB against 10.82 and 10.44 fF on Q and QB, because the Q pair runs farther along the channel between VSS tracks. The first stubs on I and IB ran side by side and equalled the totals, but raised the coupling within the I pair to 4.54 fF against 3.87 fF within the Q pair, and a differential edge sees that coupling twice. The I and IB stubs now run between VSS columns and add no coupling, and the differential loads lie within 0.06 fF of each other.

### 1.6 Via and head spacing
Via pads whose metal1 only matched the via box failed V1.c wherever they stood out of a wider wire, since the rule asks 0.01 um round the cut. Every via now has 0.005 um of metal1 round its box. The dummy gate heads on the VSS rail left a 0.08 um notch of metal1 against the source columns beside them (M1.b), which is now filled over each dummy.

### 1.7 Ports shorted by the stub vias
When the pol_i and pol_ib columns were folded into the port stubs, the stub vias landed on the last VSS column beside the outputs, and LVS reported out_i, out_q, pol_i, pol_q, pol_qb and IBIAS shorted to VSS. The stub vias now sit 0.45 um from that column's centre, with 0.22 um of metal2 spacing.

### 1.8 Magic fault when the script is sourced twice
Sourcing the script a second time in one Magic session made Magic fault while flattening the first finger, because the finger's instance name had been used and flattened away before. The finger count now carries over between sourcings, and the cell is cleared on entry, so a second run draws the same cell.

# Bang-bang detector notes

## 1 Design

The detector compares the divided clock with the reference. A StrongARM latch, clocked by REF, compares DIV with DIVB at the rising REF edge: the side whose input is high discharges first, and `early_n` falls when DIV was already high. Every internal node of the StrongARM is precharged while REF is low, so no decision is remembered from one cycle to the next.

DIV and DIVB reach the input pair through two inverters each, the second with a 0.48 um channel, which delay them by about as long as the latch takes to commit (section 3.3). Two equal inverters pass the latch nodes to a NOR set-reset latch, which holds the decision while the StrongARM precharges. An output latch, open while REF is low, passes it to EARLY. EARLY therefore changes on the falling REF edge and is steady across the following rising edge, where the logic uses it. The output latch runs from a local copy of REF (`refb`, `refd`), so the REF net sees the StrongARM and one inverter only. The cell has 45 MOS.

The ports are listed in the following table.

| Port | Direction | Function |
|------|-----------|----------|
| REF | in | reference from refbuf, 125 MHz |
| DIV DIVB | in | divided clock and its complement from the counters |
| EARLY | out | 1 when DIV was high at the rising REF edge (oscillator fast) |
| VDD VSS | supply | 1.2 V |

## 2 Results

The figures below come from benches/bbpd.sp on the schematic, with the figures of benches/bbpd.tcl. REF comes from refbuf, loaded as in the loop. DIV and DIVB come from two kit inverters, like the output pair of the counters, and move against REF by 1 ps a cycle, first later and then earlier, and then by 0.1 ps a cycle around the change of EARLY that each slide found. The offset is the DIV-to-REF delay, between 50 % crossings at the detector pins, at which EARLY changes in the fine slides, averaged over both directions, and the hysteresis is the difference between the two directions. The spreads of the REF and DIV delays are taken from each source edge to its net over all cycles of the coarse slides, and are the part of the kickback that depends on where REF fires against DIV. The excursions are those of DIV and DIVB held at their levels while REF keeps firing.

The results are given in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| Offset, DIV after REF at the change of EARLY (ps) | -0.04 | 6.57 | -3.13 |
| Hysteresis at the pins (ps) | 0.16 | 0.11 | 0.00 |
| Hysteresis against the source edges (ps) | 0.1 | 0.1 | 0.03 |
| Gray zone, largest spread of the changes of EARLY in one slide (ps) | 0 | 0.22 | 0.40 |
| Spread of the REF delay (ps) | 2.4 | 1.8 | 2.7 |
| Spread of the DIV delay (ps) | 2.0 | 2.0 | 1.9 |
| Largest excursion of held DIV and DIVB (mV) | 0.6, 0.2 | 0.5, 0.2 | 0.8, 0.2 |
| Falling REF edge to EARLY (ps) | 244 | 353 | 170 |
| EARLY edge to nearest rising REF edge, smallest (ns) | 3.75 | 3.65 | 3.83 |
| Supply current at 125 MHz (uA) | 7.6 | 7.1 | 8.1 |

The figures come from benches/bbpd.sp run by hand on the schematic at each corner, with the figures of benches/bbpd.tcl. The fine slides step by 0.1 ps, which is the resolution of both hysteresis figures. Against the source edges (the pulse that feeds the DIV inverters, and REFIN), the hysteresis is that of the decision alone. At the pins it also holds any shift of the DIV and REF crossings that depends on the decision.

The offset left is the part of the decision time that the input delay does not track. It is largest at ss_hot, where it moves the locked phase by 7 ps. DIV and DIVB are driven as by the counters' output pair, with the wire of the loop on DIV, DIVB and REF, because the offset follows their edge rates (section 3.5).

## 3 Failures met

### 3.1 Hysteresis of 4.6 ps
The first version fed the latch nodes straight into a NAND set-reset latch and clocked the output latch from REF. The gate load of a NAND input depends on the state of its other input, and the clocked devices of the output latch load REF differently for each stored value, so both the latch nodes and the sampling edge depended on the last decision. The threshold moved by 4.6 ps between the two slide directions at tt. Equal inverters in front of a NOR latch and a local clock for the output latch brought it to 0.25 ps or less against the source edges at every corner.

### 3.2 Threshold outside the first sweep
The first bench swept DIV over 120 ps centered on REF, expecting a threshold near zero, and EARLY never changed. The decision time put the threshold near +100 ps. The coarse slides now cover -100 to +100 ps around the balance point of the compensated latch. The figures script fails when a slide never changes EARLY, when its changes spread over more than 2 ps, and when a fine slide disagrees with its coarse one by more than 2 ps.

### 3.3 Decision 77 to 160 ps after REF
The closed transistor loop at tt drifted 50 ps late within ten cycles and never corrected, because the detector still reported DIV early at that skew. With rail-to-rail inputs the StrongARM commits only when its output nodes have separated, 109 ps after the REF crossing at tt, 160 ps at ss_hot and 77 ps at ff_cold, and until then a late swap of DIV and DIVB overturns it, so the loop would lock DIV that far behind REF. Sizing the latch and a double-tail latch did not shorten it. Two inverters in each of the DIV and DIVB paths, the second with a long channel, now delay the inputs by about the decision time. Their delay scales with the corner like the decision does, which leaves -0.04, 6.6 and -3.1 ps at tt, ss_hot and ff_cold.

### 3.4 Delay spread of one cycle
After the slides were moved, the spread of the DIV delay read 8 ns. The last source edge of a slide came within the DIV delay of the end of the run, and its nearest DIV edge was the one before. Each source edge is now paired with the first net edge after it and before the next source edge.

### 3.5 Offset in the loop 35 ps above the bench
With the input delay in place the bench gave 1 ps at tt, yet the transistor loop only corrected once DIV was 33 to 41 ps late. In the loop the counters drove DIV and DIVB with inverters of 1 um (PMOS) and 0.5 um (NMOS) into 12 fF, which gave 88 ps edges against 40 ps in the bench, and the delay of the first inverter of the detector grows with its input edge. The counters' output pair is now twice as wide, and the bench drives the detector from a pair of the same size with the wire of the loop (12 fF on DIV and DIVB, 20 fF on REF), so bench and loop see the same edges.

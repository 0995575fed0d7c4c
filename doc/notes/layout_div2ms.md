# div2ms layout notes

## 1 div2ms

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

### 1.1 The two clocks coupled

In the first cut both clock tracks ran 0.3 um apart across the cell, and the two clock verticals at the left edge ran 0.3 um apart for 14 um. The extracted layout gave 5.8 fF between CK and CKB, which the differential clock sees twice over. The slave's clock pair now has its CKB device outside, as the master's has, so that CK reaches both inner gate bars from a track under the clock pairs and CKB both outer bars from a track over them, 2.3 um away. The tail riser runs between the two clock verticals. The coupling fell to 0.65 fF.

### 1.2 I and Q heavier than IB and QB

A VSS spine up the centre line fed the tap rows, and it ran beside the drops of I and Q alone. The extracted layout gave 6.7 fF from I to VSS against 4.3 fF from IB. Each half now has its own spine between its two drain drops, fed from a tail source column, so both drops see it alike.

### 1.3 QB coupled to the hold pairs

With the hold pairs right over the QB track, their gate bars lay under it and their source straps 0.35 um above it. QB then carried 19.25 fF of wiring against 17.66 to 18.15 fF on the other outputs. The hold pairs were raised by 0.8 um, and the four outputs now carry 18.44 fF (I), 18.03 fF (IB), 18.00 fF (Q) and 18.56 fF (QB).

### 1.4 CK heavier than CKB

After the clock tracks were split, CK carried 11.3 fF of wiring against 9.4 fF on CKB, because its vertical ran between the tail riser and the hold-source riser while the CKB vertical had one neighbour only. The CK vertical was moved to the cell's edge and the CKB vertical between the risers, with the tail riser's via pad moved above the tail strap so that the CK track can pass under it. CK now carries 10.83 fF and CKB 10.30 fF. Raising the VDDA rail by 0.1 um cost CKB 0.45 fF and was undone.

### 1.5 Load resistors without EXTBlock

Magic writes an rppd body on PolyRes (128/0) only, and GatPoly (5/0) holds just its two contact heads. An EXTBlock grown from GatPoly therefore covered the heads and missed the body, and LVS found no resistor. The EXTBlock must be grown from the union of both layers, here by 0.18 um to match the pSD that Magic draws around the resistor, as it was for the checks above.

### 1.6 Resistor pSD outside the cell

The resistors' pSD reached 0.04 um above the cell's top edge, where a neighbouring row could meet it. The resistors were lowered by 0.05 um, and every layer now lies inside the cell.

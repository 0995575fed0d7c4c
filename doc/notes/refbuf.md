# Reference buffer notes

## 1 Design

The reference buffer squares up the 125 MHz reference, which arrives as a 0 to VDD clock with 50 ps edges through 100 ohm, and drives REF. It is two inverters of 4 MOS in all. The first is small, so the source sees about 2 fF, and the second is three times wider and drives the StrongARM of bbpd, the restart flop of the counters, the input inverter of the logic and the wire between them. REF has the polarity of REFIN.

The ports are listed in the following table.

| Port | Direction | Function |
|------|-----------|----------|
| REFIN | in | reference clock, 125 MHz, 0 to VDD, through 100 ohm |
| REF | out | buffered reference to bbpd, counters and logic |
| VDD VSS | supply | 1.2 V |

## 2 Results

The figures below come from benches/refbuf.sp on the schematic, with bbpd, the restart flop of the counters (cnt_dff), a kit inverter and 10 fF of wire on REF. Delays are from REFIN at the buffer input to REF, between 50 % crossings, and edges are 20 to 80 %.

The results are given in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| Delay, rising and falling (ps) | 104, 105 | 146, 143 | 78, 77 |
| REF rise and fall time (ps) | 59, 50 | 82, 71 | 43, 37 |
| REF duty cycle (%) | 50.0 | 50.0 | 50.0 |
| Supply current (uA) | 6.6 | 6.2 | 6.9 |

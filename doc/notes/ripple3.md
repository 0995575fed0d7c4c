# ripple3: monitor front end and ripple counter

## 1 Design

ripple3 holds two identical front ends (rip_front) and three TSPC divide-by-two stages (rip_div2). The front end on I and IB clocks the counter. The one on Q and QB drives nothing, and is there so that the quarter-rate outputs of div2ms see the same load on all four phases.

Each half of a front end couples its input through 54 fF of MIM into an inverter of twice the minimum length, self-biased at its trip point by 31 kOhm of rppd, and follows it with a minimum-length inverter. The two halves give the clock (xc, in phase with I) and its complement (xcb). EN is latched by a clocked inverter that is open while xc is high, and a NOR of xc and the latched, inverted enable followed by an inverter gives CK. While EN is high CK follows I, and while EN is low CK stays high. The latch only changes while xc is high, when the NOR output is held low, so a change of EN does not cut a clock pulse short. A change within a few tens of picoseconds of a falling edge of I can still leave the latch half set, and that edge may then be counted or not. EN is sampled on each falling edge of I, and a rising edge of I is counted when EN was high at the falling edge before it.

Each rip_div2 is a nine-transistor positive-edge TSPC flip-flop with its inverted output (OUT) fed back to its input, a clear device on its middle node and an inverter that gives the count bit (MON). OUT clocks the next stage, so each bit toggles when the bit below it falls and the chain counts up. MON2 falls only on the wrap from 7 to 0, which is the edge that the monitor counter in the logic counts (reading = 8 x MSB falls + MON).

CLR pulls the middle node of every stage low, which forces OUT high and MON low. It must be asserted only while EN is low, when CK rests high.

The ports are listed in the following table.

| Port  | Direction | Function |
|-------|-----------|----------|
| I, IB | in  | quarter-rate CML from div2ms, counted |
| Q, QB | in  | quarter-rate CML from div2ms, dummy load only |
| EN    | in  | counting window, from a kit buffer |
| CLR   | in  | clear, active high, from a kit buffer |
| MON2, MON1, MON0 | out | count, CMOS, MSB first |
| VDD, VSS | supply | 1.2 V and ground |

The supported input is CML at 0.9 to 1.075 GHz with 0.4 to 0.6 V peak to peak differential and a common mode of 0.8 to 1.0 V. The MIM coupling makes the cell indifferent to the common mode. The cell holds 72 MOS (two front ends of 18 and three stages of 12) against a budget of about 70.

## 2 Results

The figures come from benches/ripple3.sp run by hand on the schematic netlist, with the count checked by benches/ripple3_count.tcl. All four phases are driven from 400 Ohm with 10 fF of wire each, EN and CLR come through kit buffers, and each MON drives a kit inverter. Each run has windows of 7, 9 and 16 rising edges of I. EN moves a quarter period after a rising edge of I, and the count is read 16 ns after EN falls, just before CLR. One run per corner uses 1.075 GHz at 0.4 V differential and 0.8 V common mode, and a second uses 0.9 GHz at 0.6 V and 1.0 V.

The counts and supply currents are given in the following table. Gated current is drawn while EN is low and the inputs still run.

| Corner  | Windows | Edges | Miscounts | Counting at 1.075 GHz (uA) | Gated (uA) |
|---------|---------|-------|-----------|----------------------------|------------|
| tt      | 6 | 64 | 0 | 153 | 112 |
| ss_hot  | 6 | 64 | 0 | 113 | 76  |
| ff_cold | 6 | 64 | 0 | 224 | 179 |
| ss, 1.14 V, -40 C, wcs passives | 6 | 64 | 0 | 86  | 50  |
| ff, 1.14 V, 105 C, bcs passives | 6 | 64 | 0 | 200 | 158 |

With the swing lowered to 0.3 V differential at 1.075 GHz in a copy of the bench, every window still read right at ss_hot, but the counter never left zero at ss, 1.14 V, -40 C with wcs passives. There the input inverters sit near threshold at their trip point, so 0.4 V is the smallest supported swing.

The lag of Q behind I at the pins differs from a quarter period by less than 0.01 ps at every corner, counting or gated, so the dummy front end matches the load of the counting one.

## 3 Holding the count

The TSPC nodes are dynamic. After EN falls, the count held for 2 us at ss_hot in a separate transient with a count of 9 and the inputs stopped, and one bit had flipped by 5 us. That transient is not kept as a bench. The logic reads the count 16 ns after the window, so this is only a concern while the monitor is idle. Holding CLR high while the monitor is idle keeps every node driven.

## 4 Design failures

### 4.1 Missed first edge at ss_hot

With a single self-biased inverter of minimum length on each input, the inverter had a gain of about 2 at ss_hot for 0.4 V differential at 1.075 GHz. Its output swung only 0.40 to 0.78 V, the clock reached the counter as partial pulses and each window read one count low. A second inverter now follows each input inverter, and the input inverter uses twice the minimum length for gain.

### 4.2 Clock feedthrough onto the latched enable

With the clocked devices of the enable latch next to its output, the held node rose to 0.45 V with each clock edge. The clocked devices now sit at the rails and the EN devices at the output.

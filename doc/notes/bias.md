# bias: reference, mirrors and VB

## 1 Design

The reference is a beta multiplier. M3 is one unit and M4 four units of a 4 um / 1 um NMOS, with 16 squares of rppd (R1, about 4.3 kOhm) under M4. The PMOS mirror M1/M2 (two 8 um / 1 um devices each) sets 25 uA in each branch at tt. The long channels keep the mirror accurate at the few hundred millivolts of drain difference between the reference and the receiving diodes.

Each output is a PMOS of twice the branch width, so it sources about 50 uA into the diode-connected NMOS of the receiving block. IDCO is eight times the branch width and sources 200 uA, so that the gate filter of the oscillator's tail charges quickly at power-up (dco notes, section 3). A 0.3 pF MIM from the PMOS gate line to VDD holds the gate-source voltage through supply steps.

VB comes from a diode-connected NMOS of minimum length (M13, 2 um / 0.13 um) fed 25 uA by M12. Its voltage follows the threshold of the short-channel input devices of div2fast, so the ss corner at 105 C and the ff corner at -40 C land within 25 mV of tt. C3 (36 um x 36 um of MIM, 1.9 pF) shunts the 4 GHz current that the divider input couples into the gate resistors.

The start-up is M5 to M7. M5 is a weak PMOS pull-up on node st, M6 pulls st low once ng has risen, and M7 injects current from pg into ng while st is high. In operation st sits below 0.12 V and M7 is reverse biased.

The ports are listed in the following table.

| Port  | Direction | Function |
|-------|-----------|----------|
| IDCO  | out | 200 uA into the dcocore tail mirror |
| ID2MS | out | 50 uA into div2ms |
| IPSEL | out | 50 uA into phasesel |
| ICML  | out | 50 uA into cmlbuf |
| VB    | out | div2fast input bias, about 0.55 V |
| VDD   | supply | 1.2 V |
| VSS   | supply | ground |

The cell holds 13 MOS against a budget of 25.

## 2 Results

The figures below come from benches/bias.sp run by hand on the schematic netlist. Each output carries a 2 um / 0.5 um diode-connected NMOS, and VB carries a stand-in of the divider input: 150 fF of MIM from each side of a 4 GHz differential source of 0.6 V amplitude around VDD (150 Ohm a side), 20 kOhm of rppd from each gate to VB, and an 8 um input device on each gate. The single diode on IDCO runs at four times the current density of the four-unit diode in dcocore, so IDCO reads a little apart from its value in the oscillator, which benches/tail.sp gives with the real diode (dco notes, section 3).

The operating point and start-up at the three sign-off corners and at the two crossings are given in the following table. ID2MS, IPSEL and ICML carry identical currents because their loads are identical. Own current is the supply current less the four outputs. Start-up is the time from the start of a 10 ns or 1 us supply ramp until ICML stays within 2% of its final value.

| Corner  | ID2MS, IPSEL, ICML (uA) | IDCO (uA) | VB (V) | Own (uA) | Start-up, 10 ns ramp (ns) | Start-up, 1 us ramp (ns) |
|---------|-------------------------|-----------|--------|----------|---------------------------|--------------------------|
| tt      | 52.1 | 202.7 | 0.558 | 79.6  | 144 | 964 |
| ss_hot  | 57.0 | 199.1 | 0.581 | 86.9  | 188 | 962 |
| ff_cold | 49.7 | 195.1 | 0.535 | 76.5  | 110 | 959 |
| ss, 1.14 V, -40 C, wcs passives | 32.8 | 128.3 | 0.612 | 50.7  | 149 | 973 |
| ff, 1.14 V, 105 C, bcs passives | 79.7 | 270.5 | 0.501 | 121.3 | 158 | 955 |

VB under the 4 GHz divider load is given in the following table, over 15 to 20 ns of a run that starts from the operating point.

| Corner  | Ripple, peak to peak (mV) | Shift from the operating point (mV) |
|---------|------------------------|----------------------|
| tt      | 0.23 | 0.47 |
| ss_hot  | 0.21 | 0.33 |
| ff_cold | 0.22 | 0.52 |

## 3 Spread at the crossings

Process and temperature cancel at the sign-off corners, which keeps every output within 50 to 57 uA. At the crossings they add, and the outputs span 33 uA (ss, cold, wcs passives) to 80 uA (ff, hot, bcs passives). The blocks that mirror these currents scale with them. A resistor from ng to ground, which adds a current of negative temperature coefficient, was tried and narrowed the span only to 31 to 61 uA while it moved the sign-off corners apart, so it was not kept.

## 4 Design failures

### 4.1 Slow start-up

The first version had 0.6 pF on both ng and pg and a strong M6. From a 10 ns ramp it took 240 ns to settle at ss_hot. The start-up turned off while ng was still far below its final level, and the loop then grew slowly against the two capacitors. The capacitor on ng was removed, the one on pg was reduced to 0.3 pF, M6 was made weaker and M7 wider. Start-up now takes 127 ns at ss_hot.

### 4.2 Start-up left on

With M6 at 0.3 um / 2 um, st stayed near 0.8 V at tt and ff_cold, so M7 kept injecting current and the outputs rose to 66 uA at ff_cold. M6 is now 0.5 um / 1 um, and st stays below 0.12 V at every corner.

### 4.3 Slower start with the larger IDCO output

Raising IDCO from 50 to 200 uA made its PMOS four times wider, which adds twelve gates of 8 um by 1 um to the PMOS gate line. The start from a 10 ns ramp grew from 101 to 144 ns at tt, from 127 to 188 ns at ss_hot and from 77 to 110 ns at ff_cold. It stays within the 25 reference cycles (200 ns) that the start-up sequence gives the bias, with 12 ns to spare at ss_hot.


# clkout: cmlbuf and cml2cmos

## 1 Design

cmlbuf is an NMOS differential pair (10 um / 0.13 um, four fingers) with rppd loads of 555 Ohm and a tail mirrored 40 times from the 50 uA on IBIAS. Its gates sit on the tank, at VDD with 0.45 to 0.6 V a side, so the pair switches fully and isolates the tank from the output path. The load is sized for about 1 V of swing a side. At that swing the tail runs into triode, which limits the swing and keeps the drain of the conducting device above about 0.2 V, and with it the gate-drain voltage of the pair below the process limit.

cml2cmos couples OP and ON through 96 fF of MIM into two inverters that are self-biased at their trip point by 20 kOhm of rppd. The OP half drives a chain of four inverters with fan-outs of 1, 2, 2 and 2, and the last one drives the forwarding driver (16 um PMOS, 8 um NMOS) and its 100 fF of wire. The ON half ends in a copy of the second inverter, so OP and ON carry the same load. Every PMOS has twice the width of its NMOS, and no finger is wider than 2 um.

The ports are listed in the following table.

| Cell     | Port   | Direction | Function |
|----------|--------|-----------|----------|
| cmlbuf   | LP, LN | in  | tank, common mode VDD |
| cmlbuf   | IBIAS  | in  | 50 uA from bias, into a diode-connected NMOS |
| cmlbuf   | OP, ON | out | CML, about 1 V a side below VDD |
| cml2cmos | OP, ON | in  | from cmlbuf |
| cml2cmos | CLKOUT | out | CMOS clock into the forwarding driver |
| both     | VDD, VSS | supply | 1.2 V and ground |

cmlbuf holds 4 MOS (budget 8) and cml2cmos 14 (budget 20).

## 2 Results

The figures come from benches/clkout.sp run by hand on the schematic netlists. The tank is the coil cell with a fixed capacitor, driven by a sine current that gives 0.45 V a side, so LP and LN carry the tank's own impedance. ICML comes from the bias cell. CLKOUT carries the driver inverter and 100 fF of cparasitic.

Duty cycle of CLKOUT at the mid level of its swing, over eight periods, is given in the following table for each frequency.

| Corner  | 3.85 GHz (%) | 4.00 GHz (%) | 4.03 GHz (%) |
|---------|--------------|--------------|--------------|
| tt      | 49.7 | 49.6 | 49.5 |
| ss_hot  | 48.2 | 48.0 | 47.8 |
| ff_cold | 50.8 | 50.8 | 50.8 |
| ss, 1.14 V, -40 C, wcs passives | 52.3 | 52.4 | 52.4 |
| ff, 1.14 V, 105 C, bcs passives | 51.3 | 51.2 | 51.2 |

Swing, edges and supply currents at 4.00 GHz are given in the following table. Over 3.85 to 4.03 GHz the swing moves by less than 0.02 V and the edges by less than 1.1 ps. Edges are 20 to 80% of the measured swing. The cml2cmos current includes the charge into the driver and its wire.

| Corner  | Swing (V) | Rise (ps) | Fall (ps) | cmlbuf (mA) | cml2cmos (mA) |
|---------|-----------|-----------|-----------|-------------|---------------|
| tt      | 1.30 | 31.9 | 28.9 | 1.91 | 1.94 |
| ss_hot  | 1.19 | 41.8 | 40.6 | 1.75 | 1.69 |
| ff_cold | 1.37 | 22.2 | 20.9 | 1.92 | 2.08 |
| ss, 1.14 V, -40 C, wcs passives | 1.24 | 40.5 | 37.9 | 1.24 | 1.68 |
| ff, 1.14 V, 105 C, bcs passives | 1.22 | 28.5 | 27.9 | 2.31 | 1.88 |

The swing exceeds the supply because the edges couple past each rail through the gate-drain capacitance of the last stage and of the driver.

The largest gate-source or gate-drain voltage on any cmlbuf device, with the tank at 0.6 V a side, is given in the following table. The process limit is 1.65 V.

| Corner  | Largest VGS or VGD (V) |
|---------|------------------------|
| tt      | 1.55 |
| ss_hot  | 1.55 |
| ff_cold | 1.50 |
| ss, 1.14 V, -40 C, wcs passives | 1.37 |
| ff, 1.14 V, 105 C, bcs passives | 1.56 |

## 3 Design failures

### 3.1 Wide single fingers

A 32 um PMOS drawn as one finger rose in 82 ps into the driver load at ss_hot, against 37 ps with eight fingers. The kit model's gate resistance grows with finger width. Every device of the chain now uses fingers of about 2 um.

### 3.2 Input pair starved

With a 4 um input pair the tail node sat at 0.21 V and the tail ran in triode, giving 1.73 mA instead of 2 mA. The pair is now 10 um.

### 3.3 Chain stalled at ss_hot

The first chain had fan-outs of about 3 and a pair of cross-coupled inverters between the two halves to hold the duty cycle. At ss_hot the cross-coupled pair latched and CLKOUT stopped. The pair was removed.

### 3.4 Chain stalled at ss and -40 C

At ss, 1.14 V and -40 C the sum of the NMOS and PMOS thresholds is about the supply, so an inverter held at its trip point has almost no gain at 4 GHz. With 330 Ohm loads in cmlbuf (0.54 V a side at that crossing) and a fan-out of 2 after the first stage, the second stage reached only 0.28 to 0.73 V and CLKOUT stayed low. Self-biasing the second and third stages as well did not help, because each stage then lost amplitude. The cmlbuf loads were raised to 555 Ohm and the second stage now has a fan-out of 1, which keeps CLKOUT switching with a duty cycle of 52.4% at that crossing.

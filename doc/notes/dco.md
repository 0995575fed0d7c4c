# dco: banks and design failures

## 1 Tracking banks

### 1.1 Design

The oscillator tunes by a coarse bank of switched MIM (capcoarse) and three banks of MOS capacitors on the tank, the fine bank (capfine), the quarter-step and dither cells (capsub) and the proportional units (capprop). Every MOS capacitor is an sg13_lv_nmos with rfmode=1, gate on LP or LN, source and drain tied to a control node x, body on VSS. The capacitance is high with x low, where the channel is inverted, and low with x at VDDA, where it is depleted. Each x is driven by its own CMOS inverter between VDDA and a low level VL, after a pre-inverter that makes the code bit non-inverting, so a bit that is high lifts x to VDDA and raises the frequency.

The fine code c (0 to 127) is split into seven identical thermometer cells of 16 steps and a binary part of 8, 4, 2 and 1 steps, c = 16 × (number of T cells on) + binary(F3..F0). T0 is on from c = 16 and T6 from c = 112. The logic decodes the thermometer in its registers. A step of the range is therefore either a change of the binary part or a carry, in which one T cell turns off while the whole binary part turns on.

The cells of the fine bank are given in the following table. Every device of a pair has the same size, one on LP and one on LN, so the fundamental cancels on x.

| Bit | Steps | Capacitor, each side (w, l, fingers) | Driver NMOS, PMOS (um) | Pre-inverter NMOS, PMOS (um) |
|-----|-------|---------------------------------------|------------------------|------------------------------|
| T0 to T6 | 16 | 2.32 um, 0.3 um, 8 | 3.0, 4.0 | 0.6, 1.2 |
| F3 | 8 | 1.2 um, 0.3 um, 4 | 1.6, 2.4 | 0.3, 0.6 |
| F2 | 4 | 0.36 um, 0.3 um, 2 | 0.8, 1.2 | 0.3, 0.6 |
| F1 | 2 | 0.18 um, 0.3 um, 1 | 0.5, 0.8 | 0.3, 0.6 |
| F0 | 1 | 0.15 um, 0.18 um, 1 | 0.4, 0.6 | 0.3, 0.6 |

The quarter-step cells, the dither cell and the proportional units are single minimum RF devices (0.15 um by 0.13 um), alternating between LP and LN, each with a 1.2 um and 0.6 um driver. Unit 0 of capprop takes a NAND of P0 and PW in place of its pre-inverter.

### 1.2 Levels and stress

The off level is VDDA, the tank's own common mode, so an off device sees only the swing (Vgs = 0 ± swing). The on level VL must keep VDDA + swing - VL under 1.65 V. At ff_cold VDDA is 1.26 V and the swing of the top bands reaches 0.60 V a side, so VL must lie above 0.21 V. Each bank makes its own VL from VDDA by an rppd divider, VL = 0.28 VDDA (0.34 V at tt, 0.32 V at ss_hot, 0.36 V at ff_cold), and decouples it to VDDA by an NMOS capacitor in inversion, 100 pF in capfine and 9 pF in capsub and in capprop. The divider of capfine has 2 k of source resistance and draws 120 uA, those of capsub and capprop 9 k and 28 uA.

A lower VL would sit further from the knee of the C-V curve. The level was first set at 0.24 VDDA, where the single-ended units of capsub and capprop reached 1.629 V at ff_cold (section 2.12), and was raised to 0.28 VDDA. The drivers see at most VDDA across any junction, and the decoupling device 0.95 V.

The largest gate-source or gate-drain voltage of the osc bench at each corner is given in section 1.6. It is that of a quarter-step unit that is on, in band 14 or 15 with the fine code at 127, where the swing is largest. A paired fine unit that is on sees less, because its x carries no fundamental. In band 15 at fine code 96, ff_cold, the fine units that were on reached 1.487 to 1.493 V and the quarter-step units 1.515 to 1.519 V (run by hand, schematic).

### 1.3 Settling

A bit moves x from rail to rail within about 0.3 ns of its code edge, buffer and pre-inverter included (T cell and F3 at a carry, tt). The pull-down is the slower edge, because the capacitors invert as x falls and their charge must leave through the NMOS, and it sets the driver widths. After a carry the frequency reads within 0.05 MHz of its final value from 0.6 ns on, because the tank itself recovers from the switching. The fine bench therefore reads each code from 0.6 ns after its switch. The PW-gated unit of capprop lifts its x to within 50 mV of VDDA 75 ps after a PW edge of 30 ps at its pin, so it acts over nearly the whole F4 period of about 1 ns (run by hand, tt, schematic).

The charge of the capacitors that turn on, and the current that flows through both driver devices while they switch, reach VL. At tt the carry from 15 to 16 moved VL by 0.55 mV and a change from 127 to 0 by 3.75 mV, and a PW pulse moved the VL of capprop by 0.11 mV (a run by hand of the fixture, band 8, schematic). An on unit's weight changes by 50 % for each volt of VL near 0.34 V, so the carry's kick moves the 111 steps that are on by about 0.03 step, and VL recovers with about 200 ns.

### 1.4 Weights

The weight of a unit is its capacitance on less its capacitance off, at the swing of the tank. The rf model adds 0.48 um to the width of every finger (its charge width) and 40 nm to the charge length of a device with fewer than three fingers, so weights are not proportional to the drawn area. The fingers of each bit were sized with a sine of 0.45 V on the gate at VDDA and x at VL or VDDA, so that one T cell side weighs eight times an F1 side at tt. The ratios at the corners, from the same check at the corner's supply, temperature, VL and swing (one device at a time, by hand), are given in the following table.

| Device, against an F1 side | Target | tt (0.45 V swing) | ss_hot (0.35 V, 0.50 V swing) | ff_cold (0.45 V, 0.55 V swing) |
|----------------------------|--------|-------------------|-------------------------------|--------------------------------|
| F2 side | 2 | 2.006 | 2.008, 2.007 | 2.005, 2.005 |
| F3 side | 4 | 3.997 | 4.023, 4.026 | 4.003, 4.016 |
| T side (2.32 um) | 8 | 7.999 | 8.072, 8.053 | 7.997, 8.006 |
| F0 side | 0.5 | 0.498 | 0.490, 0.487 | 0.509, 0.514 |
| Quarter-step unit (single-ended) | 0.25 | 0.299 | 0.289, 0.286 | 0.316, 0.320 |

The largest drift, 0.9 % of a T cell at ss_hot, moves a carry by 0.1 step, as the fine bench shows (section 1.6). A single-ended unit on one side weighs half as much as a pair of the same device, so the quarter-step unit gives about 0.3 fine step, less the share that the ripple on its x takes.

### 1.5 Mismatch

The kit's mismatch models draw the width and length of each instance with absolute deviations of 4 nm and 2 nm, and a threshold with 3.9 mV / sqrt(W L / um^2). The width and length draws are the same for every unit of an instance with m > 1. The capacitance of a unit therefore spreads as the relative error of its length and width, and a bit of many small units that share one instance spreads as one of them.

The old bank held bit 6 as 128 minimum devices on each side, one instance a side. The same check with the kit's mismatch models at tt (12 instances, swing 0.45 V) gave a spread of 3.9 % for such a device, 2.5 steps for one side of bit 6 and 1.8 steps for the bit, which accounts for the carries of -0.94 to +2.95 steps that make fine-carry recorded (section 2.8).

In the new bank each bit side is one instance of wide fingers at L = 0.3 um. The same check gave 0.71 % for a T side (0.057 step) and 0.91 % for an F3 side (0.036 step). A carry is one T cell against the whole binary part, so its spread is about sqrt(2 × 0.057² + 2 × 0.036² + F2, F1 and F0) = 0.11 step. The widest of 7 carries in 5 samples then lies near 0.3 step from its mean, against the margin of 0.5. The threshold draws move a weight only through the slope of the C-V curve, about 0.01 step for a T side.

### 1.6 Results

The figures below come from the schematic netlists. The osc figures are from `signoff sim signoff/bulvane.toml osc --corner CORNER --samples 0`, the fine figures from `signoff sim signoff/bulvane.toml fine --corner CORNER`. Both benches run the loaded oscillator fixture (benches/osc_fixture.spice) at a fixed step of 4 ps.

The figures of the two benches are given in the following table.

| Figure | tt | ss_hot | ff_cold | Bench |
|--------|----|--------|---------|-------|
| Lowest and highest frequency (GHz) | 3.617, 4.315 | 3.480, 4.176 | 3.755, 4.454 | osc |
| Smallest band overlap, and with the fine gain 30 % low (% of the band step) | 166, 86 | 120, 54 | 214, 120 | osc |
| Largest gate-source or gate-drain voltage (V) | 1.460 | 1.332 | 1.574 | osc |
| Swing a side, lowest band to highest (V) | 0.421 to 0.566 | 0.318 to 0.518 | 0.494 to 0.596 | osc |
| Mean fine step in band 8 (MHz) | 0.852 | 0.734 | 0.978 | osc |
| Band 8, code 64: reading and its change 30 ns later (MHz) | 3946.2, 0.011 | 3808.9, 0.026 | 4083.4, 0.043 | osc |
| Smallest and largest step of the range (mean steps) | 0.943, 1.042 | 0.938, 1.158 | 0.897, 1.145 | fine |
| Thermometer carries (mean steps) | 0.94 to 1.04 | 1.10 to 1.16 | 0.91 to 1.14 | fine |
| Smallest and largest step, 5 mismatch samples (mean steps) | 0.714 to 0.934, 1.043 to 1.136 | | | fine |

A reading of the fine bench scatters by about 0.013 MHz (standard deviation of 0.6 ns windows along a held code at tt) and by up to 0.05 MHz at ff_cold, where the periods differ more from one to the next, so a step ratio can move by up to about 0.1. The carries at ss_hot lie 0.1 to 0.16 step above the mean step, as the drift of the T cell's weight in section 1.4 predicts. Every step of the range, read code by code (record "Fine steps of the segmented bank", made by make fine-carry), lay within 0.924 to 1.091 mean steps at tt, 0.902 to 1.186 at ss_hot, 0.842 to 1.171 at ff_cold and 0.819 to 1.226 in the five samples at tt, with no step outside 0.5 to 1.5. That run reads each carry after a change of one code, where the fine bench reads it 1.2 ns after a jump of 15 codes. Such a jump changes the swing a little, the core's bias drifts for a few nanoseconds after it (section 2.11), and the fine bench reads the carries up to 0.13 step below the run of every code at tt.

### 1.7 Benches

The osc bench (benches/osc.tcl) makes one transient for each band. The fine code is 0 from the start and is read over the last 0.6 ns of the start-up, then switches to 127 and is read from 0.6 ns after the switch. A first run holds band 8 at fine code 64 for 30 ns and reads it at the start-up time and 30 ns later, which gives settle_error_mhz. The stress is read from the first reading window on, because the swing that the start-up kick leaves in the first nanoseconds is a bench stimulus.

The fine bench (benches/fine.tcl) steps the fine code in band 8 through 0, 1, 2, 3, 4, 7, 8, 15, 16 and each carry pair up to 111 and 112, then 127, in one transient. Each reading is a least-squares fit to every zero crossing of the differential tank voltage in a window of 0.6 ns, with an offset term for the falling crossings. A step is the frequency change between consecutive codes, in mean steps of the range, (f(127) - f(0)) / 127. With the argument all it reads every step of the range (bench fine_all, run by make fine-carry).

Both benches start the oscillator from its operating point with a current pulse of 100 ps across the tank. A first short run reads the mean of the core's tail node, the mean of the tail node of cmlbuf and the swing. The run that is read starts both tails from those means (by `.ic`) and scales the pulse so that the first swing lies 3 % above the settled one. Started this way the tank reads within about 0.05 MHz of its settled frequency from 1 ns on, and within 0.01 MHz from 4 ns on (sections 2.11 and 3.5.3).

The 4 ps step reads each frequency about 3 MHz below a 2 ps run, because the trapezoidal rule slows the tank, and puts each step ratio within 0.06 of a 2 ps run (tt). The loop bench reads its presets on the same fixture at 2 ps, with the same first run, over 16 periods from 3 ns. In band 9 at fine code 64 that reading lay 0.04 MHz (tt) and 0.06 MHz (ff_cold) above one over 16 periods from 30 ns after a plain 8 mA pulse (runs by hand, 2 ps, schematic).

### 1.8 Cost of the fine bench

A fine run simulates 3 ns in its first run and 28.2 ns in the run that is read. ngspice's `rusage all` on the run that is read (tt, schematic, the bench's deck run by hand with the default solver) gave 7439 time points, 25845 Newton iterations (3.5 a point) and 46.5 s of analysis, of which 37.1 s went to device evaluation, 5.9 s to factoring and 1.9 s to solving. The truncation error control holds the step near 3.8 ps, below the 4 ps ceiling, so a ceiling of 4.8 ps removed only 6 % of the time points (run by hand at tt), and it moved the step ratios by up to 0.15. The step therefore stays at 4 ps. The 22 readings and their 0.6 ns of settling (section 1.3) hold the simulated time, and the rows need every one of them.

The bench now uses KLU, which halves the factor and solve time. The CPU time of the whole bench (`signoff sim signoff/bulvane.toml fine -j 3`, three corners and five samples at tt, schematic, on a machine shared with other runs) and its figures are given in the following table. The bench after the change also starts the cmlbuf tail at its mean (section 3.5.3).

| Figure | Before | After |
|--------|--------|-------|
| CPU time of the eight runs (s) | 533 | 379 |
| Sample 5 alone, both decks run side by side (s) | 78.0 | 63.9 |
| tt, smallest and largest step (mean steps) | 0.947, 1.053 | 0.956, 1.130 |
| ss_hot | 0.868, 1.188 | 0.911, 1.177 |
| ff_cold | 0.938, 1.114 | 0.889, 1.098 |
| Five samples at tt, smallest steps | 0.864 to 0.970 | 0.810 to 0.956 |
| Five samples at tt, largest steps | 1.133 to 1.444 | 1.143 to 1.396 |

The decks of tt alone, run side by side, took 59.2 s with the default solver and 53.5 s with KLU, and their smallest and largest steps agreed within 0.001. The saving therefore lies between 10 and 29 % with the load of the machine, and in CI, where the bench took about 17 core-minutes, it may still exceed the 12 minutes allotted.

A step ratio moves by up to 0.08 at tt and 0.11 at ff_cold between runs that differ only in round-off or in the start, because a single reading shifts by up to 0.08 MHz. A held code reads within about 0.01 MHz from one window to the next, so the shift comes from the 0.6 ns after a switch. The cause was not traced.

## 2 Design failures

Sections 2.1 to 2.8 describe the first banks, which were biased through rppd dividers. Sections 2.3, 2.5, 2.6 and 2.8 describe the fine bank that section 1 replaces, and sections 2.7 and 2.8 the osc bench and the fine-carry run of that time.

### 2.1 Tank far above band on the first assembly

The first oscillator assembled from the coil, the core and the banks ran at 6.27 GHz with every code at its low end. The banks and loads add only about 0.4 pF differential, against the 1.21 pF that 3.62 GHz needs with 1.6 nH. A fixed MIM of about 0.56 pF across the tank was added to capcoarse, and it sets the lowest band.

### 2.2 Coarse bank tuned the wrong way

A switched MIM with an NMOS switch driven by the code adds capacitance when the code is high, so the frequency fell with the code. An inverter for each bit would have cost 8 more devices. The switch gate was tied to VDDA instead, and the code lifts both switch terminals to VDD through a pair of rppd resistors. A high bit then opens the switch and raises the frequency, with no extra device. The open switch terminals sit at VDD and follow the swing, so the gate voltage of the switch stays near the swing alone.

### 2.3 MOS capacitors over the stress limit with the code at ground

With source and drain of a MOS capacitor driven straight from a code buffer, a low bit puts VDDA plus the swing across the gate oxide, about 1.9 V at ff_cold in the top band. Each bit then drove its capacitors through a divider to VDDA that held the low level near VDD/3. The worst gate-source voltage at ff_cold was then about 1.43 V. The new banks keep a low level for the same reason, from a stiff shared VL (section 1.2).

### 2.4 Core pair too small for the low bands

With 20 um devices the swing in band 0 was 0.29 V a side against 0.43 V with 40 um. The smaller pair did not steer the whole tail current at the low swing of the lower bands, where the coil's parallel resistance falls with frequency. The pair is 40 um at twice the minimum length.

### 2.5 Fine bank carries short of the mean step

With the same divider on every fine bit, the 63 to 64 carry came out at 0.45 of the mean step at tt and the 15 to 16 carry at 0.64. Two effects added up. The MOS capacitors rectified part of the swing onto their shared node, which lifted the low level by up to 18 mV on a wide bit. On the narrow bits the capacitance of their own rppd damped that ripple, so they kept a larger step per device. The top legs of bits 0 to 4 were trimmed so that each device gave the same step, and bits 0 to 4 carried MIM pads (section 2.6). The trim was set on readings from 1.5 ns, before the bank had settled (sections 2.7 and 2.8). Driving x from a low-impedance inverter removes the rectified shift, because x no longer floats.

### 2.6 Unequal settling of the fine bits

Bit 6 settled with about 2.6 ns and bit 0 with 0.3 ns, so a 63 to 64 carry would have left a phase error of some 15 ps while the bits moved. Bits 0 to 4 carried a MIM pad from their node to VSS that brought each to the time constant of bits 5 and 6. The new drivers settle every bit within about 0.3 ns (section 1.3).

### 2.7 Osc bench read before the bank settled

The first osc deck read five periods after 4.5 ns in each of its 44 runs and took about 18 minutes a corner. Each run was then cut to four periods from 1.5 ns, which took 11 to 14 minutes a corner on a shared machine and about 23 in CI. The closed loop later showed that the reading from 1.5 ns was not settled. In the loaded fixture at tt, band 10 and fine code 47, run by hand for 40 ns on the schematic, it gave 3.99974 GHz, against 3.99810 GHz over 32 periods from 10 ns and 3.99803 GHz from 30 ns. The bench of section 1.7 replaces it.

### 2.8 Fine carry lost to mismatch and to settling

make fine-carry then ran the loaded fixture at tt in band 10, reading 16 periods from 10 ns, with nominal devices and with five fixed-seed mismatch samples. With nominal devices the 31-to-32, 63-to-64 and 95-to-96 carries came out at 1.53, 1.53 and 1.39 mean steps. With mismatch the 63-to-64 carry spread from -0.94 to +2.95 mean steps, and in one sample the frequency fell by 0.86 MHz across the carry. The other two carries spread from 0.95 to 2.52 steps. The spread is that of the kit's width and length draws on bits built of many minimum devices in one instance (section 1.5). The segmented bank of section 1 replaces that bank.

### 2.9 Single-ended least step too light

The first F0 was one device on LP alone, of the size of one side of F1. Its x carries the fundamental through the capacitor, which the driver holds down only to about 5 % of the swing, and in the first hand-written deck of the new bank (tt, band 8, 2 ps) the step came out at 0.85 of the mean step while the step to code 2 came out at 1.17. F0 is now a pair of devices of half that weight, 0.15 um by 0.18 um, and its x carries no fundamental.

### 2.10 Pull-down slower than the carry

With drivers of 1.5 um (T cells) and 0.8 um (F3), the x of F3 took 0.3 ns to fall the last 150 mV to VL, with a pause at 0.83 V where its capacitors began to invert, and a carry read 0.2 to 0.5 step off within 0.4 ns of its switch. The driver NMOS were made about twice as wide (section 1.1).

### 2.11 Start-up drift of the core bias

With the bank settled within a nanosecond, the frequency of the loaded fixture still rose by 0.7 MHz from 2 to 10 ns after an 8 mA kick (tt, band 8). The tail of the core rises by about 66 mV once the tank swings, and through the tail device this kicks the mirror gate IDCO, which recovers with about 3 ns through the 50 uA diode. The kick of the start-up pulse also shifts the AC-coupled gates of div2fast and, through their resistors, VB, which recovers more slowly still. Starting the tail at its oscillating mean removed most of the drift at tt, and a pulse that leaves the first swing near the settled one removed the rest. The rise of the tail is 56 to 59 mV at ss_hot and ff_cold, and the best pulse is 12 mA at tt and about 14 mA at ff_cold, so both are read at the corner by a first short run (section 1.7). The drift lies in the core and its bias, not in the banks.

### 2.12 Quarter-step units over the stress margin

With VL at 0.24 VDDA, the osc bench gave 1.629 V at ff_cold on a quarter-step unit that was on, in band 14 with the fine code at 127, against the limit of 1.65 V. A single-ended unit's x carries part of the fundamental, which at the swing's peak adds to the gate-drain voltage. VL was raised to 0.28 VDDA in all three banks, which gave 1.574 V.

### 2.13 Tuning range high after the new banks

The new fine bank holds less fixed capacitance than the old one, and the range at tt moved to 3.69 to 4.44 GHz. At ff_cold the lowest band began at 3.827 GHz, 23 MHz inside the coverage limit, and the top band's swing set the stress. The fixed MIM of capcoarse was widened from 19.4 um to 20.2 um square (+46 fF), which put the range at 3.62 to 4.31 GHz at tt.

## 3 Tail current

### 3.1 Design

The tail device M3 of the core mirrors the diode M4 through a low-pass filter. M4 takes 200 uA from the IDCO output of the bias cell, and M3, 81 units of the same device, carries 4.09 mA at tt. R1 (4.0 MOhm of rhigh) and C1 (60 pF of MIM) between the diode and the gates of M3, node ng, place a pole at about 660 Hz, and at 480 to 980 Hz over the resistor and capacitor corners. The noise of the bias cell and of M4 reaches the tail through that pole, so above a few tens of kilohertz the tail carries the noise of M3 alone. No DC current flows in R1 except the gate leakage of M3, which drops 1.1 to 2.2 mV across it, and the 81st unit of M3 makes up for that drop. A longer M3 would lower its own flicker noise, but its larger gate would leak more across R1.

The filter would take about 1 ms to charge through R1, so M5 shorts R1 at power-up while its gate, fast, is high, and C1 charges from the 200 uA of IDCO. A timer ends this window once C1 has charged. M6, whose gate is ng, draws well under 1 uA once ng has risen, M7 and M8 mirror it into C2, which starts empty, and fast falls when C2 passes the threshold of the inverter M9 and M10. M5 then opens slowly, and ng settles to its leakage drop with the time constant of R1 and C1 (240 us at tt). That drift moves the tail current by about 0.7 % over a millisecond, which the integral path of the loop follows.

The devices of the tail are listed in the following table. The pair M1 and M2 is unchanged (section 2.4).

| Device | Type | Size | Function |
|--------|------|------|----------|
| M4 | sg13_lv_nmos | 4 units of 2 um / 0.5 um | Mirror diode at 200 uA |
| M3 | sg13_lv_nmos | 81 units of 2 um / 0.5 um | Tail, 4.09 mA at tt |
| R1 | rhigh | 0.5 um by 1353 um | 4.0 MOhm, 3.0 to 5.0 MOhm over the corners |
| C1 | cap_cmim | 24 of 40.82 um square | 60 pF from ng to VSS |
| M5 | sg13_lv_nmos | 40 um / 0.13 um, 8 fingers | Bypass of R1 while fast is high |
| M6 | sg13_lv_nmos | 0.15 um / 6 um | Timer current, gated by ng |
| M7, M8 | sg13_lv_pmos | 0.5 um / 2 um | Timer mirror into C2 |
| C2 | cap_cmim | 25.8 um square | 1.0 pF from hold to VSS |
| M9, M10 | sg13_lv_pmos, sg13_lv_nmos | 0.5 um / 0.5 um | Inverter from hold to fast |

The IDCO output of the bias cell was raised from 50 to 200 uA for the charge of C1 (bias notes, section 4.3).

### 3.2 Noise

A current into the tail moves the frequency by the oscillator's pushing K (Hz/A), so a tail noise density S_i(f) gives L(f) = K^2 S_i(f) / (2 f^2). Without the filter the tail carried the noise of the bias cell and of its 50 uA diode, mirrored 80 times. The noise of the drain current of M3, from benches/tail.sp at tt (schematic), is given in the following table in nA/sqrt(Hz).

| Tail | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|------|-------|--------|---------|-------|--------|
| Unfiltered, 80 units from 50 uA | 24.4 | 7.79 | 2.65 | 1.28 | 0.741 |
| Filtered, 81 units from 200 uA | 11.7 | 0.744 | 0.151 | 0.049 | 0.023 |

At 10 kHz the remainder is mostly the bias cell's noise through the pole, and from 100 kHz up the flicker noise of M3 itself.

The oscillator's phase noise without and with the filter, from the oscillator noise stage of the model bench, is given in the following table. Each figure comes from the survey, oscillator and osc_noise runs of benches/lib/model_measure.py and from model/noise.py, on the schematic with the segmented fine bank at the corner's sign-off settings. The filtered ff_cold row is the model bench itself (`signoff sim signoff/bulvane.toml model --corner ff_cold --samples 0`), and every other row ran that stage alone. The model bench's table of fixture pins still follows the first fine bank (F6 to F0), so each run was made with it set to the pins of the segmented bank (T6 to T0 and F3 to F0). L(f) is free running, in dBc/Hz.

| Corner | Tail | Lock band, code | Pushing (MHz/mA) | L(10 kHz) | L(100 kHz) | L(1 MHz) | L(10 MHz) |
|--------|------|-----------------|------------------|-----------|------------|----------|-----------|
| tt      | unfiltered | 9, 79  | 9.9  | -44.8 | -74.1 | -100.4 | -125.1 |
| tt      | filtered   | 9, 73  | 13.8 | -62.2 | -94.1 | -117.7 | -138.3 |
| ss_hot  | unfiltered | 12, 87 | 8.0  | -46.4 | -75.8 | -102.0 | -127.2 |
| ss_hot  | filtered   | 12, 82 | 9.6  | -66.1 | -96.0 | -118.1 | -138.3 |
| ff_cold | unfiltered | 6, 53  | 11.4 | -43.9 | -73.3 | -99.6  | -123.9 |
| ff_cold | filtered   | 6, 48  | 17.3 | -59.0 | -93.0 | -118.3 | -139.3 |

The filter lowers L(f) by 15 to 20 dB from 10 kHz to 1 MHz. At 1 MHz the oscillator now lies within 1.3 dB of its white floor (-118.6 to -119.6 dBc/Hz), which the tank and the pair set. The pushing rose with the filter, by 1.2 to 1.5 times, and took back 1.6 to 3.6 dB of the gain. The rise was not traced further. The one change at the tail is its gate, which sat on the diode and followed the tail node's ripple through the gate-drain capacitance, and which C1 now holds still. The rms jitter of the free-running oscillator from 10 kHz to 100 MHz fell from 23.2 to 2.7 ps at tt and from 19.1 to 1.8 ps at ss_hot.

### 3.3 Start-up

With the bypass, the tail starts with the bias cell (110 to 190 ns), the charge of C1 by 200 uA (about 170 ns) and the settling of the diode into C1, whose time constant is about 25 ns. Without the bypass the time constant would be that of R1 and C1, 240 us. The start of the tail from a supply ramp, from benches/tail.sp with each corner's models (schematic), is given in the following table. Times are counted from the end of the ramp, and a negative time lies within it.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| Tail current without and with the filter (mA) | 4.080, 4.087 | 4.224, 4.251 | 4.075, 4.055 |
| Leakage drop across R1 (mV) | 1.58 | 1.09 | 2.18 |
| Tail within 2 %, 10 ns ramp (ns) | 355 | 572 | 265 |
| Tail 200 ns and 456 ns after a 10 ns ramp (% of final) | 52, 101 | 28, 94 | 81, 102 |
| Window end, 10 ns ramp (ns) | 1002 | 1237 | 750 |
| Tail within 2 %, 1 us and 2 us ramps (ns) | 39, -27 | 272, 207 | -20, -59 |
| Window end, 1 us and 2 us ramps (ns) | 638, 344 | 902, 690 | 360, -13 |

The start-up sequence gives the bias 25 reference cycles (200 ns) before the band search reads its first 32-cycle window, from 200 to 456 ns. That window decides the top coarse bit, and at ss_hot it sees the tail rise from 28 to 94 % of its final value. A tail that is still starting reads the frequency low, which can only turn the first decision upward, toward the upper eight bands. At tt and ss_hot, where the lock bands are 9 and 12, that is the right decision. At ff_cold the lock band is 6, and band 8 at fine code 64 reads 85 MHz above the target (osc bench), against some 13 MHz for a tail 19 % short at the pushing above. The second window begins with the tail within 6 % of its final value, and the fine preset, read from 1.4 us, sees a settled tail. The tail settling time of 0.27 to 0.57 us is therefore allowed.

The window ends 0.49 to 0.67 us after the tail has settled, within the band search. A supply ramp slower than about 2 us ends it before the bias cell has settled, because IDCO still rises with the supply. The tail then settles with R1 and C1, about 1 ms, and the start-up sequence must not be released before that. Driving M5 from the logic's start-up sequencer would remove the limit, but it needs a port on dcocore and on the logic.

### 3.4 Loop and oscillator results

The model bench with the filtered tail held the final gear in its runs with device noise at tt and ff_cold. At ss_hot one of its two runs with device noise, the quiet run or the run with REF tones for the bandwidth, left the final gear, so no bandwidth was decided there, although L(f) is lowest at that corner. The bench does not say which run left, and the cause was not traced. The figures (`signoff sim signoff/bulvane.toml model --corner CORNER --samples 0`, model fitted from the schematic with the segmented fine bank) are given in the following table. The ff_cold run used the logic with a lock sum of 12, and the tt and ss_hot runs the logic with a lock sum of 8.

| Figure | tt | ss_hot | ff_cold | Limit |
|--------|----|--------|---------|-------|
| rj_rms_ps | 0.359 | 0.534 | 0.283 | at most 1.5 |
| Runs with device noise out of the final gear | 0 | 1 | 0 | 0 (project row) |
| bandwidth_mhz | 2.73 | not decided | 3.80 | 1.5 to 2.5, stretch |
| dj_pp_ps | 1.65 | 1.34 | 2.11 | at most 8 |
| ref_spur_dbc | -66.6 | -72.1 | -65.0 | at most -40 |
| lock_time_us | 6.30 | 6.30 | 6.30 | at most 10 |
| Largest fit residual (fs) | 17.2 | 7.97 | 11.5 | at most 2 (project row) |

Before the filter the loop model notes (section 5) record the noise run leaving the final gear at every corner, with the first fine bank. No model run of the segmented bank with the unfiltered tail was made. At tt and ss_hot the largest fit residual is that of a step of the fine code, and at ff_cold that of the kicks with the codes held, where the largest residual of a code change is 3.1 fs. None of them was traced further.

The osc bench with the filtered tail (`signoff sim signoff/bulvane.toml osc --corner CORNER --samples 0`, schematic) is given in the following table, to be read against section 1.6.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| Lowest and highest frequency (GHz) | 3.623, 4.315 | 3.482, 4.178 | 3.759, 4.454 |
| Smallest band overlap, and with the fine gain 30 % low (% of the band step) | 166, 86 | 119, 54 | 214, 120 |
| Largest gate-source or gate-drain voltage (V) | 1.471 | 1.344 | 1.580 |
| Swing a side, lowest band to highest (V) | 0.427 to 0.570 | 0.324 to 0.526 | 0.496 to 0.597 |
| Mean fine step in band 8 (MHz) | 0.846 | 0.734 | 0.974 |
| Band 8, code 64: reading and its change 30 ns later (MHz) | 3950.2, 0.069 | 3812.1, 0.033 | 4085.4, 0.104 |

The swing and the stress rose by about 1 % with the filter, and the coverage, overlap and stress rows are met at every corner. The change of the band 8 reading over 30 ns at ff_cold, 0.104 MHz, missed the bench's own row of 0.1 MHz. The start of the cmlbuf tail brought it to 0.003 MHz or less at every corner (section 3.5.3).

### 3.5 Design failures

#### 3.5.1 Tail noise beyond the final gear

The model bench found that the loop left its final gear under the oscillator's own device noise at every corner (loop model notes, section 5). The tail had no filter, and the flicker noise of the bias cell and of the diode reached it 80 times over, which gave -49 dBc/Hz at 10 kHz at tt with the first fine bank and -44.8 dBc/Hz with the segmented one. The filter of section 3.1 was added between the diode and the tail.

#### 3.5.2 Bypass window closed before C1 charged

The first timer took its current from a sink whose gate was on IBIAS, into a 0.5 pF capacitor. With a supply ramp of 20 us the bias cell started near 8 us, the timer ran at once, and fast fell before 10 us with ng at 0.16 V. Four microseconds after the end of the ramp the tail carried 11 uA, and it would have settled only with R1 and C1 (tt, the circuit of benches/tail.sp run by hand with that ramp, schematic). The gate of the sink was moved to ng, so that the timer waits for C1, and C2 was doubled. Ramps of up to 2 us now leave the tail within 2 % of its operating point when the window ends.

#### 3.5.3 Osc reading drifts after the start at ff_cold

With the filter, the reading of band 8 at code 64 fell by 0.104 MHz over 30 ns at ff_cold, against 0.043 MHz without it (section 1.6). A first run by hand with VB and the core's tail saved showed VB of div2fast recovering by 2.6 mV over about 20 ns, and the drift was put down to VB.

A run of 80 ns with every node saved (ff_cold, band 8, code 64, the bench's start, run by hand, schematic) found the cause in cmlbuf. Once the tank swings, the tail node of cmlbuf falls from its operating point by 70 mV, and the gate-drain capacitance of its 40 mirror devices pulls ICML down by 2.5 mV. ICML recovers through its diode with about 5 ns, the tail current of cmlbuf follows, and the frequency fell with it, by 0.10 MHz from 3 to 33 ns. VB dips by the same amount at the start, as the gates of div2fast take charge, and recovers with about 7 ns to its operating point, within 0.01 mV. Its share of the drift is about 0.005 MHz. The two recover at similar rates, which is why the first run did not tell them apart. In operation the drift follows only a start of the tank or a large change of its swing, such as a band change, and it has died out long before the 32-cycle windows of the band search end.

The osc and fine benches now start the tail of cmlbuf as they start the core's tail (section 1.7). The first run starts it 77 mV below its operating point, the fall at tt (44 mV at ss_hot and 70 mV at ff_cold), and reads its mean. Every later run starts it from the mean that the run before read. In a run by hand of the same 80 ns with only that start added, ICML dipped by 0.3 mV, and the frequency from 4 ns on lay within 0.01 MHz of its value at 40 ns while VB still recovered from its dip. Starting VB by `.ic` would not help, because its mean at the end of the first run is still low by 2.4 mV, while its settled value is its operating point.

The osc figures before and after the change (`signoff sim signoff/bulvane.toml osc --corner CORNER --samples 0`, schematic, one run of each at each corner) are given in the following table.

| Figure | tt, before and after | ss_hot, before and after | ff_cold, before and after |
|--------|----------------------|--------------------------|---------------------------|
| Band 8, code 64: change of the reading 30 ns later (MHz) | 0.0694, 0.0032 | 0.0331, 0.0034 | 0.1035, 0.0001 |
| Band 8, code 64: reading (MHz) | 3950.2, 3950.2 | 3812.1, 3812.0 | 4085.4, 4085.3 |
| Lowest and highest frequency (GHz) | 3.6226, 4.3151; 3.6225, 4.3151 | 3.4824, 4.1779; 3.4825, 4.1779 | 3.7594, 4.4543; 3.7593, 4.4540 |
| Smallest band overlap (%) | 165.97, 166.24 | 119.39, 119.38 | 214.27, 215.16 |
| Smallest band overlap with the fine gain 30 % low (%) | 86.18, 86.37 | 53.57, 53.56 | 119.99, 120.61 |
| Largest gate-source or gate-drain voltage (V) | 1.4707, 1.4701 | 1.3437, 1.3452 | 1.5801, 1.5800 |
| Mean fine step in band 8 (MHz) | 0.8456, 0.8457 | 0.7338, 0.7339 | 0.9740, 0.9741 |
| Swing a side, lowest band to highest (V) | 0.4267 to 0.5699, 0.4266 to 0.5699 | 0.3241 to 0.5259, 0.3241 to 0.5258 | 0.4959 to 0.5965, 0.4959 to 0.5967 |

settle_error is met at every corner. The other figures moved by less than their rows could notice. The runs took 231, 226 and 251 s of CPU at tt, ss_hot and ff_cold, against 215, 212 and 238 s before, on a machine shared with other runs. The change adds one saved node and one measure a run, so most of that difference is the load. A run with a first guess of 70 mV instead of 77 mV gave 0.0147, 0.0002 and 0.0071 MHz, so a single reading of 0.6 ns scatters by about 0.01 MHz.

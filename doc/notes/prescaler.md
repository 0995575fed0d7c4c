# prescaler: phase selection and design failures

## 1 Phase selection

The prescaler selects one of the four quadrature phases of div2ms into F4 and steps it by 90 degrees, one input period, each time MC asks for a step, as in *A 1.75-GHz/3-V Dual-Modulus Divide-by-128/129 Prescaler in 0.7-um CMOS* (Sections II and III-C). The paper selects with NAND gates on a slow C0, and the slow slope keeps F4 free of spikes at any arrival time of C0, because the old phase is deselected so gradually that the new one is fully in before the old one lets go. Here the decision of when to write is taken by one latch for each amplifier, written only at instants that the phases themselves set, so the transfer is make-before-break and no write can reach F4. The slope limit of the paper is kept at the point where its spike arises, the deselection of the old amplifier. Every break ramps the old enable down on a current mirrored from the bias, slowly against the new amplifier's edge.

### 1.1 Signals

The signals of the phase selection are given in the following table. Phases are numbered in the order of the rotation.

| Signal | Cell | Function |
|--------|------|----------|
| I, Q, IB, QB | div2ms | Phases 0, 1, 2 and 3 |
| out_i, out_q | phasesel | Amplifier outputs, CMOS levels. The I amplifier shows I with its latched polarity pol_i high and IB with it low, the Q amplifier Q or QB by pol_q |
| en_i, en_q | phasesel | Enables, held in one latch each and driven through the slope-limited enable drivers |
| merged | phasesel | AND-OR node, low while an enabled amplifier is high |
| F4 | phasesel | Inverter on merged, shared by both amplifiers |
| sel_i, sel_q | phasesel | NAND of each amplifier output and its enable, low while that amplifier is selected and high. They form the write windows and carry no F4 edge |
| C0, C0B | pscctrl | Request: C0 high selects the Q amplifier, C0 low the I amplifier |
| C1, C2 | pscctrl | Next polarity of the I and Q amplifiers |
| RSTB | prescaler | Low: C0 = C1 = C2 = 0, both enable latches reset, both polarities low. The I latch is still made through C0B while out_i is low (section 1.7, case 6) |

### 1.2 F4 path

F4 is the OR of (out_i and en_i) and (out_q and en_q). It is formed in one AND-OR-invert gate on merged and one inverter that drives the counters and pscctrl. A rising F4 edge therefore passes one device of its own amplifier after the amplifier output (the 2 um NMOS of its AND branch), and everything after merged is shared, so its mismatch moves every edge alike. The pull-up of merged is two stacks of 2 um PMOS in opposite order, which gives both amplifiers the same falling F4 edge. While both amplifiers are enabled, merged can rise only while both outputs are low, for one input period, and the pull-up must complete F4's fall within it (section 20).

### 1.3 Enable latches

Each enable latch is a pair of cross-coupled inverters written low on one side by two NMOS in series. The new amplifier is made (its enable set) by the request, C0 for Q or C0B for I, in series with a make window. The old amplifier is broken (its enable cleared) by the other request signal in series with a break window. The windows are taken from sel_i and sel_q through small gates (a NAND and an inverter on each side), so the write stacks load neither the amplifier outputs nor merged.

The windows are given in the following table.

| Write | Window | Why it cannot reach F4 |
|-------|--------|------------------------|
| Make the new amplifier | its output low, or the old amplifier selected and high | the new AND branch stays off, or the old one holds merged low |
| Break the old amplifier | the new amplifier selected and high | the new AND branch holds merged low |

A break therefore always follows the make, so the transfer is make-before-break. While C0 and C0B cross, or when one of them is slow, both can be high for a while, and then a latch may be made and broken at once. The make stack is 2.5 um against 1 um for the break, so the make wins, and the break follows as soon as the other request signal falls. What decides the step is whether the make comes before the old phase falls, and the break before that phase rises again. If the make comes in time, the new phase takes over F4 at its next rise and the F4 period that holds the step is exactly five input periods. If the old phase falls first, F4 falls with it, the make waits for the new phase to go low, and the step slips to a later F4 period.

### 1.4 Slope-limited break

The enable driver of each amplifier is an inverter on the latch. Its 2 um PMOS sets the enable fast, so the make keeps its lead. Its NMOS clears the enable through a slope device, a 2/0.5 um NMOS with m = 3 mirrored from IBIAS (3 x 50 uA), which discharges the enable node (the AND branch, its two pull-up gates, the sel NAND and the polarity gates) at a nearly constant current. The old enable then falls from 90 % to 10 % of VDD in 144 ps at tt and 180 to 188 ps at ss_hot (4.3 GHz, schematic), against a 20 % to 80 % rise of 141 ps for the new amplifier's output at tt.

The break window opens when sel of the new amplifier falls, at about half the swing of its output. At that moment the PMOS of the new output in the pull-up of merged still conducts, and it turns off only near VDD less a threshold. A steep break there could take the old AND branch away while the new branch is only partly on, so that merged rises for a moment and cuts a notch into F4, the spike of the paper's Fig. 9. With the ramp the old branch loses its drive over a time longer than the rest of the new output's rise, so the current into merged moves from the old branch to the new one without a gap, at whatever time within the window the request arrives. Where the break falls after the old phase has already dropped, as at ss_hot and 4.3 GHz (section 1.7), the ramp is not seen at all. The slope does cost break lead, and the lead is part of the transfer margin (section 2).

The make is left steep on purpose. A make is written only while the new output is low, when its AND branch is off whatever the enable, or while the old amplifier holds merged low, so the slope of en_new cannot show at F4.

### 1.5 Polarity latches

C1 and C2 reach the amplifier switches through a transmission gate that conducts only while that amplifier's enable is low, backed by a clocked inverter that holds the polarity while it is selected. A polarity can therefore change only between the break and the next make of its amplifier, whenever pscctrl presents it. Because the transmission gate opens as the enable ramps down, a polarity follows C1 or C2 once the ramp has crossed the gate's threshold, still more than an input period before the next make.

### 1.6 Request

pscctrl holds the rotation in a TSPC flop clocked on the falling F4 edge. While MC is high, each falling edge toggles the state, and C0 and C0B follow two stages after the edge: C0 from a second copy of the flop's third stage, C0B from an inverter on the state. C1 and C2 follow in latches that are open while F4 is high. C0 is driven only while F4 is low, so pscctrl needs F4 to fall in every F4 period (section 20).

### 1.7 A step worked through

The following table follows a step from I to Q at ss_hot and 4.3 GHz (T = 233 ps) inside a run of steps, where the period before was a step as well. That case sets the margin, because F4 fell only one input period before I rose. Times are counted from the rise of I at its amplifier output and give the range over the 24 steps of the prescaler bench's run at N = 31 (schematic).

| Time (ps) | Event |
|-----------|-------|
| -240 to -207 | F4 falls with the previous phase, and pscctrl launches the request |
| 197 to 252 | C0 reaches the latches, and en_q rises (make) |
| 222 to 224 | F4 rises, made by I through its AND branch and the inverter |
| 227 to 233 | Q rises at out_q, its branch holds merged low beside I, and the break window of I opens |
| 470 | I falls at out_i, and Q holds F4 high |
| 594 to 623 | the latch of I has flipped, and en_i leaves VDD (90 %) |
| 676 to 708 | en_i crosses VDD/2 |
| 774 to 810 | en_i reaches 10 %, and the polarity gate of I is open to C1 |
| 701 | Q falls at out_q, and F4 falls at 923 to 932 ps, through the AND-OR gate and the inverter |
| 932 | I rises again at its selection gate, deselected by then |
| 1165 | Q rises and F4 rises, five input periods after the step's first edge |

The make led the fall of I by 218.6 ps at the least and the break led its next rise by 217.5 ps, as the bench takes them at the selection gates (section 2). The request takes d = 440 to 490 ps from the falling F4 edge to the make at this corner. Cases to work through:

1. If the request arrives while Q is low or I is high, the make follows at once. Its lead over the fall of I is 3 T - d in a run of steps and 4 T - d after a period without a step.
2. If the request arrives after I has fallen, F4 has fallen with it, the make waits until Q is low again, and I rises again still enabled, so the step slips to the next F4 period. This is the failure that the margin measures.
3. If the break comes while I is still high, en_i ramps down while the Q branch holds merged low, so the current into merged moves to Q without a gap. With the latch's own delay the break started 262 to 396 ps after Q's rise in the bench runs, at 3.6 GHz just before I fell (tt, 539 to 549 ps against 565 ps) and at 4.3 GHz after it, so the ramp showed at F4 in none of them. The launch sweep moves the request later against the phases, towards the arrival times where the break follows the window's opening directly (section 9).
4. If the break comes after I has fallen, the ramp is not seen. It must then end before I rises again at 4 T.
5. With MC low no request comes, and the latches hold.
6. While RSTB is low, C0 is low and C0B high, so the I latch is made through C0B whenever out_i is low, against the reset device, and en_i and F4 follow I during reset. The first phasesel did the same. After release the first request makes Q and the break after it clears I, and both polarities start low.

## 2 Transfer margin

A step is lost if the make comes after the old phase falls, or if the break comes after the old phase rises again, two input periods later. The prescaler bench prints both leads over every phase step of the run, `make_lead_ps` and `break_lead_ps`, and the smaller of the two as `transfer_margin_ps`. The make and the break are the crossings of the enables at VDD/2. The old phase's fall and its next rise are taken at its selection gate, as its zero crossings at div2ms plus its amplifier's fall and rise delays. The fall delay is read at the previous fall of the same phase and the rise delay at the rise that made the step's first edge, when that amplifier still showed it. The amplifier's own output cannot serve, because its polarity may already have changed when the old phase falls. Each lead reaches zero where the write and the phase edge meet at the gates, which is where the step starts to slip (case 2 of section 1.7).

A project row holds the margin at 100 ps or more at every corner and every input frequency and modulus of prescaler_count. The smallest margins were 217.5 ps at ss_hot and 4.3 GHz, 355.7 ps at tt and 4.3 GHz and 437.1 ps at ff_cold. At ss_hot and 4.3 GHz the make lead was 218.6 ps and the break lead 217.5 ps, against 235.9 ps and 249.6 ps with the first phasesel. The break lead fell with the ramp, and the make lead with the later falling F4 edge, which now passes the AND-OR gate and its inverter. The same row runs again on the extracted prescaler once it is drawn, so the floor covers only what its nominal runs leave out. With mismatch the margin was 345.3 to 355.8 ps over the five samples at tt and 4.3 GHz, against 355.8 ps nominal. A supply droop of 5 % below the corner's own level, which the bench's ideal supplies do not show, slows the launch path from the falling F4 edge to the make (440 to 490 ps at ss_hot and 4.3 GHz) by some 10 %, about 50 ps. The floor of 100 ps covers both.

## 3 Prescaler bench

Each run drives div2fast from the tank model at the swing of the oscillator band that gives the input frequency at the corner, and checks eight divider periods with the real counters, monitor input stages and the bias cell.

### 3.1 Drive

The loaded oscillator fixture runs bands 0 and 15 with the fine code at mid-range in one ngspice run, 3.5 ns each at a 5 ps step. The frequency is read over the whole periods from 2 ns and the swing a side of LP from 2.5 ns, where it lies within 1 % of its settled value (ss_hot, band 0, 8 ns by hand on the schematic: 0.338 V from 2.4 ns against 0.340 V settled). An input frequency below band 0 or above band 15 takes that end band. Otherwise the bands around it are interpolated in 1/f^2, which is linear in the tank's capacitance, and the predicted band is read. A band whose frequency lies within half the mean band step of the input is taken, the nearer neighbour otherwise. A short run of the tank with div2fast, div2ms and the bias then scales the drive current to that swing.

The tank model is the coil cell at the corner's Q tuned to the input frequency. The banks' losses are left out, so the source is a little softer than the oscillator's, which stands in signoff/pending.

### 3.2 Run and figures

REF rises at 0.3 ns with RESTART high, RSTB rises at 2 ns, and the counters start on the REF edge at 3 ns. DIV lands about one REF period later, 0.81 ns late at ss_hot and 3.6 GHz, and the run ends 1.5 ns after the ninth divider edge that should follow, which leaves eight periods to check. With 0.8 ns the first runs at ss_hot held only seven. Every F4 rising edge is assigned the phase of the enabled amplifier whose output is high at the edge. A period whose phase advances by one is a step. At N = 31 the mean period of each of the four steps (I to Q, Q to IB, IB to QB, QB to I) less the mean over the four is printed as `f4_step0_ps` to `f4_step3_ps`, with `f4_spread_ps` the largest less the smallest, over the 24 steps of eight reference periods. At N = 32 each divider period holds all four steps in the same places of the run of MC, so the pattern repeats every period and moves no DIV edge, and it is not printed. The place in the run matters as well as the step. At tt and 4.0 GHz (schematic, 40 steps an input period) the third step of each run was about 1.5 ps shorter than the others at N = 32, and 0.3 to 0.5 ps shorter at N = 31, where the four steps take turns in each place and the printed figures average the place out. `mc_setup_ps` is the smallest time from a change of MC to the falling F4 edge that samples it, since pscctrl now samples MC on that edge.

The bench runs at 35 steps an input period. At tt, 4.3 GHz and N = 31 on the schematic, before the make stacks were widened, 50, 40 and 35 steps gave a margin of 403.5, 403.4 and 403.3 ps and an F4 spread of 0.469, 0.473 and 0.489 ps, for 14,916, 11,963 and 10,520 time points. The monitor's counter stages are left out of the deck, since their clock does not move while the monitor is gated off.

### 3.3 Drawn core

div2fast, div2ms and phasesel are drawn as one layout cell, prescaler_core, and pscctrl and the counters stay schematic. The sign-off configuration lists prescaler_core in place of the three cells. Its ports are given in the following table.

| Port | Direction | Function |
|------|-----------|----------|
| LP, LN | in | Tank, into div2fast |
| VB | in | div2fast input bias |
| IBMS | in | div2ms bias (IBIAS of div2ms) |
| IBPS | in | phasesel bias (IBIAS of phasesel) |
| C0, C0B, C1, C2, RSTB | in | Request, polarities and reset from pscctrl (sel0, sel0b, sel1, sel2 of the prescaler level) |
| I, IB, Q, QB | out | Quadrature phases, also to the monitor |
| F4 | out | Prescaler output |
| VDDA | supply | Dividers |
| VDD | supply | phasesel |
| VSS | ground | |

The estimated wires inside the core (ck, ckb and the phases between div2ms and phasesel) were removed from the prescaler level, because the core's extraction will carry them. The select lines, F4 and the run of the four phases to the monitor and its dummy input keep their estimates. The schematic alone therefore runs with less wire load than before, until the extracted core is simulated.

Every bench that loaded the tank with div2fast and div2ms alone (the oscillator fixture and the drive runs of the prescaler, monitor and model benches) now holds the whole core. It is held in reset with RSTB low and C0, C1, C2 and C0B at the levels that pscctrl gives them there, and phasesel takes its bias as in the divider. Initial conditions and probes of the core's inner nets are looked up in the netlist that the run includes, since an extracted core is flat and names a net xfast_master_p where the schematic has xfast.master_p. A net found in neither form stops the run.

The figures before and after the change are given in the following table. Each comes from `signoff sim signoff/bulvane.toml BENCH --corner tt --samples 0` on the schematic, with `--at fin_ghz=4.0 --at modulus=31` for the prescaler, before on the design with div2fast, div2ms and phasesel listed alone and after with prescaler_core.

| Bench, figure | Before | After |
|---------------|--------|-------|
| osc, lowest and highest frequency (GHz) | 3.6225, 4.3151 | 3.6225, 4.3151 |
| osc, smallest band overlap and with the fine gain 30 % low (%) | 166.24, 86.37 | 165.97, 86.18 |
| osc, fine step (MHz) | 0.8457 | 0.8452 |
| osc, largest device voltage (V) | 1.4701 | 1.4714 |
| osc, settle error (MHz) | 0.0032 | 0.0198 |
| prescaler, miscounts and periods checked | 0, 8 | 0, 8 |
| prescaler, transfer margin, make and break lead (ps) | 406.6, 483.6, 406.6 | 407.2, 484.1, 407.2 |
| prescaler, F4 spread (ps) | 0.959 | 0.977 |
| prescaler, MC setup (ps) | 383 | 383 |
| prescaler, quadrature skew (ps) | 0.051 | 0.056 |
| prescaler, drive swing (V) | 0.5118 | 0.5128 |
| monitor, count and count error | 512, 0 | 512, 0 |
| monitor, gate margin (ps) | 147.9 | 153.8 |
| monitor, drive swing (V) | 0.5088 | 0.5078 |

The settle error is the only figure that moved by more than a few tenths of a percent, and it stays well inside its row. The fixture's dividers leave their symmetric point after the kick, and over the 30 ns of the settle run the common mode of div2ms and VB drift with them. A run by hand of band 8 at code 64 to 34 ns (tt, schematic, a start of its own) read a drift of -23.4 kHz with the former loads and -15.6 kHz with the core, and VB rose by 1.6 mV in both, so the drift is not new. Why the bench's reading moved more was not traced.

The prescaler run was repeated by hand with the core flattened into the form of an extraction, with its inner nets renamed as an extraction names them. It gave the same figures as the hierarchical run.

## 4 div2ms held no state at ss_hot

The first div2ms (0.65 mA tails, 6 um pairs, 0.8 kOhm loads) divided at tt, but at ss_hot a kick on I died away within a few cycles, even with the hold clock held on. The output common mode left too little room under the latch pair, so the clock pair and the tail sat in triode. The clock device that should have been off still carried about 30 uA through the master's data pair, and that closed a loop of the opposite sign through the slave around the latch. The data and latch pairs are now 10 um, the tail fingers 4 um, the loads 1.1 kOhm, and div2fast swings far enough to turn the off clock device off.

## 5 The first phase selection enabled the new phase late

The first phasesel selected with NAND gates driven by one slow C0, launched from the rising F4 edge through a small driver, after the paper. In a hand run at ss_hot and 3.6 GHz with MC held high and the counters loading F4 (schematic), C0 crossed VDD/2 about 110 ps after the old phase had fallen at its amplifier. The review of the first loop found the same step with 74 ps, a 0.26 V shelf on F4, and an extra F4 pulse every fourth step with one kit inverter on F4. A single C0 must land in the one input period between the rise of the new phase and the fall of the old one, and the launch from the rising edge spent most of it. The selection now uses the latches of section 1, and the request leaves on the falling F4 edge.

## 6 A write near the F4 edge moved it

In the first latched design each enable was written high through PMOS stacks whose gates were the amplifier outputs and the sel nodes themselves. At ss_hot and 4.3 GHz the make fell about 30 ps before the F4 edge, and the request edges coupled through the write stacks into sel of the old phase while it was falling. The four step periods spread over 7.7 ps in a hand run of ten F4 periods with MC held high (schematic). The windows are now formed by small gates and the writes are NMOS, so the request drives no node of the F4 path, and the spread fell to 2.1 ps in the same run.

## 7 Keepers too weak at ss_hot

With keeper PMOS of 0.22/0.5 um the opposite side of a written latch rose so slowly at ss_hot that no break completed, and F4 followed both amplifiers. The keeper PMOS are 0.4/0.13 um, about a third of the strength of the break stack, and the breaks complete at every corner. A 1 um PMOS to restore the complement after a break raised the break lead at ss_hot and 4.3 GHz from 250 to 358 ps, but slowed the make against it from 236 to 207 ps (prescaler bench by hand, schematic), so the balanced 0.4 um was kept.

## 8 C0 rose two stages after C0B

With C0 buffered from the state through two inverters, the makes on C0 came about 120 ps after those on C0B at ss_hot and set the margin. C0 is now driven by a second copy of the flop's third stage, which rises as early as the inverter that drives C0B.

## 9 Launch sweep lost steps under a heavy request load

The first make phasesel-sweep loaded C0 and C0B with up to 1.6 pF each and recorded every run. Its first version judged the F4 periods from 4 ns on. With MC held high from the start, the rotation steps from the first F4 cycle after RSTB rises at 2 ns, and with 100 fF or more the first step there went back by a phase, three input periods, while every later step was regular. Those runs were counted as misses. The sweep now judges from 6 ns. In the prescaler bench the first steps come after the counters start, and they were regular at every corner.

With the first phasesel the sweep passed up to 100 fF at all four points and up to 200 fF at ff_cold and 3.6 GHz, and at ss_hot and 4.3 GHz the margin fell from 237 ps without load to 140 ps at 50 fF and -15 ps at 100 fF. C0 comes from a dynamic stage that pulls it only while F4 is low, and with 200 fF or more it no longer completed its swing within that time, so requests were lost and the rotation fell out of step with C1 and C2. This was read from the F4 sequence and the driver's timing, not from C0's waveform, which the sweep does not save.

The sweep now also sets the break current to 1, 2 and 5 units of 50 uA without added load, against the 3 units of the design, and ends the load at 300 fF (doc/phasesel_sweep.txt, 36 runs, 16 minutes at three runs at a time). With the AND-OR phasesel it passes up to 200 fF at ff_cold and both frequencies and up to 100 fF at ss_hot and 3.6 GHz. At ss_hot and 4.3 GHz it passes only without added load, and at 50 fF every step is lost and F4 runs at four input periods. This is a miss of the sweep, and its cause was not traced. The falling F4 edge that launches the request now comes about 230 ps after the phase falls at this corner (162 ps at tt, against 147 ps with the first phasesel), which leaves the request less time, but no run has shown that this alone takes the make past the fall of the old phase at 50 fF. The wire on C0 is estimated at 10 fF, and the margin row holds the nominal make at 218.6 ps, but the request now tolerates less than five times its wire load at ss_hot and 4.3 GHz, against ten times before, and this stands in signoff/pending. Every slope run passed. At ss_hot and 4.3 GHz the lead was 127 ps with one unit, 214 ps with two and 219 ps with five, against 217 ps with three, so the break lead sets the margin only below two units.

## 10 Operating point lost with the latches

With both enable latches free at the operating point, source stepping failed and ngspice fell back to a transient operating point that took minutes. RSTB now clears both enables and holds both polarities low, and pscctrl holds stage2, C1 and C2 by static pull-ups on RSTB instead of waiting for a clock. Source stepping converges again. Note that C0B is high during reset, so the I latch is still made through C0B whenever out_i is low, and F4 follows I until RSTB rises (section 1.7, case 6).

## 11 Dividers stuck at their symmetric point

In the first runs both dividers sat at their DC point with each output equal to its complement to the last digit, and never toggled. A CML divider that starts exactly balanced stays balanced in simulation, since nothing in the arithmetic breaks the symmetry. The benches start each divider with opposite levels on one pair of outputs.

## 12 div2fast lost its state at the low end of VB

With 8 um clock devices, div2fast gave 0.2 V a side or stopped at ss_hot with VB at 0.45 V and a swing of 0.45 V a side. Each clock device is also the current source of its latch, and at that bias its peak current was too small to switch the pairs. The clock devices are now 12 um. With the tank model in place of the oscillator, the two dividers as drawn divide correctly in all 24 runs of tt, ss_hot and ff_cold at 3.6 and 4.3 GHz, with VB at 0.45 and 0.70 V and swings of 0.45 to 0.63 V a side. div2fast then gives 0.27 to 0.49 V a side, and div2ms 0.23 to 0.26 V.

## 13 C0 tied to its own flop

The first pscctrl named the flop output c0 next to the port C0. SPICE reads both as one net, so the driver fought the flop and C0 stopped halfway through each step. Internal nets carry names unlike any port (state, state_n).

## 14 Operating point of the whole divider

On the divider with the real counters, monitor and bias, both gmin steppings failed and source stepping took about 20 s. The benches set gminsteps=0, which goes straight to source stepping and needs about 3 s.

## 15 Counters land DIV early when RESTART falls long before REF

With RESTART falling 2 ns before the first REF edge, DIV landed 3.9 ns after that edge (tt, 4.3 GHz, N = 32) instead of one REF period later. When RESTART falls 0.3 ns after a REF edge, as the logic drives it, DIV lands one REF period after the next edge, 0.3 ns late. The prescaler bench follows the logic's timing.

## 16 Phases misnamed by the bench

The first version of the bench named the phase of the I amplifier I when its polarity was low. The switch pairs show IB then, so every step was named two places off and the old phase's fall was taken from its complement, which put every margin about 930 ps high at 4.3 GHz. The amplifier's wiring now fixes the names, and a unit test holds them.

## 17 Bench run time

In the clean-clone CI run of the first loop a prescaler run took about 8 minutes. Profiled by hand at ss_hot and 3.6 GHz on the first design, the oscillator run took 25 s, the drive calibration 3 s and the divider run 309 s for 15,845 time points with about 430 devices. It now reads eight periods at 35 steps an input period, starts the counters 3 ns into the run instead of after a whole REF period, and leaves out the monitor's idle counter stages. The oscillator part reads two bands of 3.5 ns at a 5 ps step, three when the input frequency lies inside the band range. The 23 runs of the three corners then took 98 minutes together, 3.9 to 4.7 minutes a run with up to eight runs sharing 8 cores. With the AND-OR phasesel the ngspice processes of one run took 4.0 to 4.9 minutes of CPU time, read from the processes themselves, and the 23 runs about 104 minutes (89.3 minutes read on 20 runs, the other three taken at their corner's rate). The break ramp adds no simulated time.

## 18 phasesel amplifiers below their mirrored current

Each amplifier tail mirrored 9 x 50 uA, but carried about 0.31 mA at tt. At full swing the 4 um PMOS diode needed about 0.9 V, which pulled its node down to 0.3 V, so the input pair and the tail went into triode, and the amplifiers switched like comparators. The mirror load is now 12/0.2 um and the tail mirrors 14 x 50 uA (section 19). The current that the amplifiers draw now was not measured.

## 19 Gate delays of each amplifier's own path set the F4 pattern

With mismatch the four F4 step periods at N = 31 spread by 3.4 to 29.0 ps over the five fixed-seed samples at tt and 4.3 GHz, with the first phasesel, against the 1.0 ps that the deterministic jitter budget (Bulvane Architecture, section 6) allots to the quadrature error seen through phasesel. The first reading put it on the input offsets of the amplifiers. Splitting each F4 edge into its stages showed otherwise (hand runs of the prescaler with MC held high, tt, 4.3 GHz, five seeds, schematic). From the zero crossing at div2ms to F4 an edge took about 204 ps: 56 ps in the amplifier, 65 ps in its sel NAND and 82 ps in the F4 NAND, whose PMOS drove the whole F4 load. In the worst seed the I and Q paths differed by 9 ps, most of it in the two NAND stages and the same for both polarities of an amplifier, while the two polarities of one amplifier differed by 1.0 to 1.4 ps. A step period takes the difference of two such paths, so a difference between the amplifiers shows twice in the spread.

Each amplifier now reaches F4 through one AND branch of its own, the gate that forms merged, and the inverter after it is shared (section 1.2). The mirror load went from 4/0.13 um to 12/0.2 um, which took the worst seed of those hand runs from 25.7 to 13.6 ps (still with 1 um pull-up devices in the AND-OR gate), at some cost in speed. Wider input pairs (8 um) gave nothing measurable, since their gates slow the div2ms edges as much as they lower the offset, and a larger tail current did not help either. The spreads of the prescaler bench before and after are given in the following table (`signoff sim signoff/bulvane.toml prescaler --corner tt`, 4.3 GHz, N = 31, schematic). The samples are not the same draws of the devices before and after, because the netlist changed.

| Run | First phasesel (ps) | AND-OR phasesel (ps) |
|-----|---------------------|----------------------|
| Nominal | 0.47 | 0.45 |
| Sample 1 | 3.40 | 14.37 |
| Sample 2 | 28.99 | 12.24 |
| Sample 3 | 12.07 | 9.12 |
| Sample 4 | 9.54 | 11.22 |
| Sample 5 | 11.95 | 5.28 |

The worst sample fell from 29.0 to 14.4 ps and the mean of the five from 13.2 to 10.4 ps, while the nominal spread stayed at 0.45 ps at this point. Over the nominal runs the largest spread rose from 1.08 to 2.15 ps, both at ss_hot and 4.3 GHz. Split into stages, the bench's own runs show the same parts. In sample 1 the I path was 6 ps slower than the Q path, 2.5 ps of it in the amplifiers and 3.5 ps from the amplifier output through the AND branch to F4, with 1.19 ps of quadrature error at div2ms. In sample 2 the IB and QB edges differed by 6 ps in the amplifiers alone, on top of 2.75 ps of quadrature error. From the zero crossing at div2ms to F4 an edge now takes 224 ps at tt, 60 ps of it in the amplifier.

### 19.1 The case for retiming F4

Sizing cannot bring this line near the budget. What is left in each sample is a mix of three parts of a few picoseconds each: the quadrature error of div2ms itself (0.26 to 2.75 ps in the same samples), the offsets of the four input pairs against div2ms edges of about 6 mV/ps, and the delay difference between the two amplifiers' own output stages. Each of them scales only with the square root of device area, while the area loads the node before it. Resampling F4 with the full-rate clock, a flop clocked by the tank's buffered output and fed by the present F4, would place every F4 edge on an input edge. The amplifiers' errors of up to about 10 ps would then only have to stay within the flop's setup and hold window of about half an input period (116 ps at 4.3 GHz), and the pattern would shrink to the flop's own clock-to-output dependence on its data timing, which is expected well below a picosecond but was not simulated. It costs a flop that toggles at 4.3 GHz on the oscillator's load, estimated at about 1 mA. This is an architecture change and is not built. The design's own bound on the spread with mismatch is held by the project row prescaler_f4_spread at 15 ps, and the loop model takes the worst pattern that it allows.

## 20 F4 stuck high with both amplifiers enabled

The first AND-OR gate had 1 um PMOS in its pull-up. At ss_hot and 4.0 GHz both enables were set during reset and after it, F4 became the OR of the two amplifiers, and merged, which can rise only while both outputs are low, never rose far enough in that one input period. F4 stayed high, pscctrl, which drives C0 only while F4 is low, left C0 at 0.66 V, both make stacks stayed on, and the divider counted nothing (prescaler bench, 4.0 GHz at N = 31 and 32, 9 miscounts each, schematic). The same slow pull-up delayed every falling F4 edge and with it the request, and at 4.3 GHz the margin fell to 100.9 ps. The pull-up devices are now 2 um and the sel NANDs of the windows 1 um with a 1.5 um enable device, and the same runs count correctly with a margin of 286.3 ps at 4.0 GHz and 217.5 ps at 4.3 GHz.

## 21 Operating point with the AND-OR gate

In hand runs of the prescaler with MC held high, source stepping failed on about half of the fixed-seed samples once the AND-OR gate was in, and the nominal run passed or failed with a change of one device width. The benches now start merged at VDD and F4 at ground, their levels while RSTB is low, beside the divider's own initial conditions (section 11), and source stepping then converged. The loop and monitor benches, which hold the same prescaler, carry no such line.

## 22 Latch, window and enable nets designed without their wiring

The drawn core lost an F4 pulse on every phase step at ss_hot (*layout: drawn cells of the prescaler core*, sections 1.2.5 and 5.2.4). phasesel had been sized with device capacitance only, while the drawing puts 3 to 15 fF of wiring on each latch, window and enable net (mib 13.7 fF, en_i and en_q 11.7 and 14.9 fF, sel 14 to 15 fF) and over 30 fF on each amplifier output. A trial sizing for that wiring was made with the extracted values as kit wire loads (cparasitic) on the 42 inner nets of a copy of the schematic, and was not kept in the design. It widened the merged pull-up from 2 to 3 um, the sel NANDs to 2 um, the break inverters to 1 and 2 um, the break stacks from 1 to 2 um, the keepers M59, M61, M76 and M78 from 0.4 to 1 um, the make stacks from 2.5 to 4 um and M63 and M80 to 2 um, and shortened the slope mirror to 2/0.3 um for about 1.7 times the current. In the drawing M59 and M61 share a diffusion, so they must keep one width.

The runs of that sizing are given in the following table (prescaler bench at N = 31 with `--samples 0`, 4.3 GHz at tt, band 15 at ss_hot, 3.6 GHz at ff_cold, and the spread bench at 4.0 GHz on the redrawn core's extraction).

| Run | tt | ss_hot | ff_cold |
|-----|----|--------|---------|
| prescaler, schematic with the wire loads | 0 miscounts, margin 92.0 ps | 6 miscounts, margin -900.0 ps | 0 miscounts, margin 468.8 ps |
| prescaler, schematic without them | 0 miscounts, margin 416.3 ps | 0 miscounts, but every F4 edge of unknown phase, so no margin | 0 miscounts, margin 607.9 ps |
| spread, extracted | 0 miscounts, 16.022 ps | 1 miscount, 2 odd periods in 11 steps | 0 miscounts, 9.858 ps |

Eight hand variants of the same sizing on the schematic with the loads (wider keepers or enable switches, shorter slope devices) all counted at tt but none at ss_hot, where steps lasted 3.3 to 10.7 input periods. The remaining delay is mib and en moving through 12 to 15 fF, which devices within the present rows of phasesel_logic cannot drive fast enough: a wider M61 needs a diffusion apart from M59, and a make stack over 4 um needs a taller NMOS row. The latch and break path therefore needs both a new drawing of the control half, with each gate's devices side by side, and sizes chosen on a schematic that carries that drawing's wiring. Neither is built, and the sign-off configuration simulates the schematic of the core until its extraction counts at every corner.

# prescaler: phase selection and design failures

## 1 Phase selection

The prescaler selects one of the four quadrature phases of div2ms into F4 and steps it by 90 degrees, one input period, each time MC asks for a step, as in *A 1.75-GHz/3-V Dual-Modulus Divide-by-128/129 Prescaler in 0.7-um CMOS* (Sections II and III-C). The paper keeps the transfer smooth by a slow slope on C0. Here each step is written into latches at instants that the phases themselves set, so that no write can reach F4 whatever the slope or the arrival time of the request.

### 1.1 Signals

The signals of the phase selection are given in the following table. Phases are numbered in the order of the rotation.

| Signal | Cell | Function |
|--------|------|----------|
| I, Q, IB, QB | div2ms | Phases 0, 1, 2 and 3 |
| out_i, out_q | phasesel | Amplifier outputs, CMOS levels. The I amplifier shows I with its latched polarity pol_i high and IB with it low, the Q amplifier Q or QB by pol_q |
| sel_i, sel_q | phasesel | NAND of each amplifier output and its enable, low while that amplifier is selected and high |
| F4 | phasesel | NAND of sel_i and sel_q |
| en_i, en_q | phasesel | Enables, held in one latch each |
| C0, C0B | pscctrl | Request: C0 high selects the Q amplifier, C0 low the I amplifier |
| C1, C2 | pscctrl | Next polarity of the I and Q amplifiers |
| RSTB | prescaler | Low: C0 = C1 = C2 = 0, both enables cleared, both polarities low |

### 1.2 Enable latches

Each enable latch is a pair of cross-coupled inverters written low on one side by two NMOS in series. The new amplifier is made (its enable set) by the request, C0 for Q or C0B for I, in series with a make window. The old amplifier is broken (its enable cleared) by the other request signal in series with a break window. The windows are taken through small gates (a NAND and an inverter on each side), so the write stacks load neither the amplifier outputs nor the sel nodes that form the F4 edges.

| Write | Window | Why it cannot reach F4 |
|-------|--------|------------------------|
| Make the new amplifier | its output low, or the old amplifier selected and high | sel of the new amplifier stays high, or the old one holds F4 high |
| Break the old amplifier | the new amplifier selected and high | the new one holds F4 high |

A break therefore always follows the make, so the transfer is make-before-break. Because every write happens while it is invisible at F4, the request may arrive at any time, and its slope does not matter. While C0 and C0B cross, or when one of them is slow, both can be high for a while, and then a latch may be made and broken at once. The make stack is 2.5 um against 1 um for the break, so the make wins, and the break follows as soon as the other request signal falls. What decides the step is whether the make comes before the old phase falls, and the break before that phase rises again. If the make comes in time, the new phase takes over F4 at its next rise and the F4 period that holds the step is exactly five input periods. If the old phase falls first, F4 falls with it, the make waits for the new phase to go low, and the step slips to a later F4 period.

### 1.3 Polarity latches

C1 and C2 reach the amplifier switches through a transmission gate that conducts only while that amplifier's enable is low, backed by a clocked inverter that holds the polarity while it is selected. A polarity can therefore change only between the break and the next make of its amplifier, whenever pscctrl presents it.

### 1.4 Request

pscctrl holds the rotation in a TSPC flop clocked on the falling F4 edge. While MC is high, each falling edge toggles the state, and C0 and C0B follow two stages after the edge: C0 from a second copy of the flop's third stage, C0B from an inverter on the state. C1 and C2 follow in latches that are open while F4 is high. The falling edge comes two input periods before the old phase rises for its last selected period, so the request reaches the latches near that rise, about two input periods before the old phase falls. With the rising edge, as in the first design, the request came two input periods later and was already too late at ss_hot (section 5).

### 1.5 A step worked through

Times below are counted from the rise of the old phase at the selection gates, in input periods T (233 ps at 4.3 GHz), for a step from I to Q. d is the launch delay from the falling F4 edge to the arrival of the request at the latches.

| Time | Event |
|------|-------|
| -2 T | I falls at the end of its previous high time, and F4 falls with it |
| -2 T + d | C0 rises and C0B falls at the latches |
| -1 T | Q falls |
| max(-1 T, -2 T + d) | en_q rises, since Q is low or I holds F4 high |
| 0 | I rises and F4 rises |
| +1 T | Q rises, sel_q falls, and I is broken |
| after the break | pol_i takes C1, the polarity that shows IB |
| +2 T | I falls, and Q holds F4 high |
| +3 T | Q falls, F4 falls, and the next request leaves |
| +5 T | Q rises and F4 rises, so the period holds five input periods |

The make window of Q is open from -1 T to +2 T without a break, while Q is low and then while I holds F4 high. The make therefore leads the fall of I by the smaller of 3 T and 4 T - d. Cases to work through:

1. d below 1 T: the request comes while Q is still high and I low, and the make waits for Q to fall. The lead is 3 T.
2. d between 1 T and 4 T: the make comes as soon as the request does, and the lead is 4 T - d.
3. d at or above 4 T: I has fallen, and F4 with it, before the make. The make waits until Q is low at +3 T, and I rises again at +4 T still enabled, so the step slips to the next F4 period. This is the failure that the margin measures (section 2).
4. MC low: no request, the latches hold, nothing is written.
5. RSTB low: F4 stays low, and both polarities take C1 = C2 = 0 through their open latches and are held low, so the state is unique at the operating point. The first make after release selects IB.

## 2 Transfer margin

A step is lost if the make comes after the old phase falls, or if the break comes after the old phase rises again, two input periods later. The prescaler bench prints both leads over every phase step of the run, `make_lead_ps` and `break_lead_ps`, and the smaller of the two as `transfer_margin_ps`. The make and the break are the crossings of the enables at VDD/2. The old phase's fall and its next rise are taken at its selection gate, as its zero crossings at div2ms plus its amplifier's fall and rise delays. The fall delay is read at the previous fall of the same phase and the rise delay at the rise that made the step's first edge, when that amplifier still showed it. The amplifier's own output cannot serve, because its polarity may already have changed when the old phase falls. Each lead reaches zero where the write and the phase edge meet at the gates, which is where the step starts to slip (case 3 of section 1.5).

A project row holds the margin at 100 ps or more at every corner and every input frequency and modulus of prescaler_count. The two leads come out close. At ss_hot and 4.3 GHz the make lead was 235.9 ps and the break lead 249.6 ps, and at 3.6 GHz the break lead was the smaller, 387.1 ps against 415.7 ps. The same row runs again on the extracted prescaler once it is drawn, so the floor covers only what its nominal runs leave out. Mismatch moved the margin with a standard deviation of 7.5 ps over the five samples at tt and 4.3 GHz (354.0 to 371.9 ps against 372.5 ps nominal), and three times that is 22 ps. A supply droop of 5 % below the corner's own level, which the bench's ideal supplies do not show, slows the launch path from the falling F4 edge to the make (about 650 ps and nine gate stages at ss_hot and 4.3 GHz, in a hand run of the prescaler with MC held high, schematic) by some 10 %, 65 ps. The floor of 100 ps covers both.

## 3 Prescaler bench

Each run drives div2fast from the tank model at the swing of the oscillator band that gives the input frequency at the corner, and checks eight divider periods with the real counters, monitor input stages and the bias cell.

### 3.1 Drive

The loaded oscillator fixture runs bands 0 and 15 with the fine code at mid-range in one ngspice run, 3.5 ns each at a 5 ps step. The frequency is read over the whole periods from 2 ns and the swing a side of LP from 2.5 ns, where it lies within 1 % of its settled value (ss_hot, band 0, 8 ns by hand on the schematic: 0.338 V from 2.4 ns against 0.340 V settled). An input frequency below band 0 or above band 15 takes that end band. Otherwise the bands around it are interpolated in 1/f^2, which is linear in the tank's capacitance, and the predicted band is read. A band whose frequency lies within half the mean band step of the input is taken, the nearer neighbour otherwise. A short run of the tank with div2fast, div2ms and the bias then scales the drive current to that swing.

The tank model is the coil cell at the corner's Q tuned to the input frequency. The banks' losses are left out, so the source is a little softer than the oscillator's, which stands in signoff/pending.

### 3.2 Run and figures

REF rises at 0.3 ns with RESTART high, RSTB rises at 2 ns, and the counters start on the REF edge at 3 ns. DIV lands about one REF period later, 0.81 ns late at ss_hot and 3.6 GHz, and the run ends 1.5 ns after the ninth divider edge that should follow, which leaves eight periods to check. With 0.8 ns the first runs at ss_hot held only seven. Every F4 rising edge is assigned the phase of the enabled amplifier whose output is high at the edge. A period whose phase advances by one is a step. At N = 31 the mean period of each of the four steps (I to Q, Q to IB, IB to QB, QB to I) less the mean over the four is printed as `f4_step0_ps` to `f4_step3_ps`, with `f4_spread_ps` the largest less the smallest, over the 24 steps of eight reference periods. At N = 32 each divider period holds all four steps in the same places of the run of MC, so the pattern repeats every period and moves no DIV edge, and it is not printed. The place in the run matters as well as the step. At tt and 4.0 GHz (schematic, 40 steps an input period) the third step of each run was about 1.5 ps shorter than the others at N = 32, and 0.3 to 0.5 ps shorter at N = 31, where the four steps take turns in each place and the printed figures average the place out. `mc_setup_ps` is the smallest time from a change of MC to the falling F4 edge that samples it, since pscctrl now samples MC on that edge.

The bench runs at 35 steps an input period. At tt, 4.3 GHz and N = 31 on the schematic, before the make stacks were widened, 50, 40 and 35 steps gave a margin of 403.5, 403.4 and 403.3 ps and an F4 spread of 0.469, 0.473 and 0.489 ps, for 14,916, 11,963 and 10,520 time points. The monitor's counter stages are left out of the deck, since their clock does not move while the monitor is gated off.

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

make phasesel-sweep loads C0 and C0B with up to 1.6 pF each and records every run. Its first version judged the F4 periods from 4 ns on. With MC held high from the start, the rotation steps from the first F4 cycle after RSTB rises at 2 ns, and with 100 fF or more the first step there went back by a phase, three input periods, while every later step was regular. Those runs were counted as misses. The sweep now judges from 6 ns. In the prescaler bench the first steps come after the counters start, and they were regular at every corner.

The sweep as recorded passes up to 100 fF at all four points and up to 200 fF at ff_cold and 3.6 GHz. At ss_hot and 4.3 GHz the margin falls from 237 ps without load to 140 ps at 50 fF and -15 ps at 100 fF, where every F4 period still held five input periods because the F4 gate and its load ride over so short an overlap, and the run at 200 fF lost its steps. At the other three points the runs miss with the margin still above 90 ps. C0 comes from a dynamic stage that pulls it only while F4 is low, and with 200 fF or more it no longer completes its swing within that time, so requests are lost and the rotation falls out of step with C1 and C2. This was read from the F4 sequence and the driver's timing, not from C0's waveform, which the sweep does not save. The wire on C0 is estimated at 10 fF, so the margin figure covers the request up to ten times its load, and beyond that the count rows catch it.

## 10 Operating point lost with the latches

With both enable latches free at the operating point, source stepping failed and ngspice fell back to a transient operating point that took minutes. RSTB now clears both enables and holds both polarities low, and with F4 stopped during reset, pscctrl holds stage2, C1 and C2 by static pull-ups on RSTB instead of waiting for a clock. Source stepping converges again.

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

In the clean-clone CI run of the first loop a prescaler run took about 8 minutes. Profiled by hand at ss_hot and 3.6 GHz on the first design, the oscillator run took 25 s, the drive calibration 3 s and the divider run 309 s for 15,845 time points with about 430 devices. It now reads eight periods at 35 steps an input period, starts the counters 3 ns into the run instead of after a whole REF period, and leaves out the monitor's idle counter stages. The oscillator part reads two bands of 3.5 ns at a 5 ps step, three when the input frequency lies inside the band range. The 23 runs of the three corners then took 98 minutes together, 3.9 to 4.7 minutes a run with up to eight runs sharing 8 cores.

## 18 phasesel amplifiers below their mirrored current

Each amplifier tail mirrors 9 x 50 uA, but carries about 0.31 mA at tt. At full swing the 4 um PMOS diode needs about 0.9 V, which pulls its node down to 0.3 V, so the input pair and the tail go into triode. The amplifiers then switch like comparators. This was left as it is: the latched selection does not depend on the amplifier delay, and wider loads would move the F4 delay that the step pattern is measured on.

## 19 Amplifier offsets set the F4 pattern

With nominal devices the four step periods at N = 31 spread by 0.20 to 1.08 ps over the corners and input frequencies, the most at ss_hot and 4.3 GHz. In the five fixed-seed mismatch samples at tt, 4.3 GHz and N = 31 they spread by 3.4 to 29.0 ps, against 0.12 to 2.84 ps of quadrature skew at div2ms in the same runs (prescaler bench, `signoff sim signoff/bulvane.toml prescaler --corner tt`, schematic). Each F4 edge is the crossing of one amplifier at one polarity, and the input offset of that amplifier (4 um by 0.13 um pairs and mirrors) divided by the slope of the div2ms edges, about 2 mV/ps as estimated for 0.25 V a side at 1.075 GHz, moves it by several picoseconds. A step period takes the difference of two such edges. The deterministic jitter budget (Bulvane Architecture, section 6) allots 1.0 ps to this line, so the amplifiers as they are cannot meet it. Larger input devices alone would also load div2ms and flatten the edges they are meant to sharpen. Retiming F4 with an edge of div2fast, which holds the input period exactly, would take the amplifiers out of the timing. Neither is done yet, and the item stands in signoff/pending.

# Bang-bang detector notes

## 1 Design

The detector tells whether DIV rose before REF. REF and DIV each pass through two equal inverters into a cross-coupled NAND arbiter, whose outputs are `gr` (low when REF rose first) and `gd` (low when DIV rose first). While both inputs are low both outputs are high. The first input to rise pulls its own output low, which holds the other output high, so the arbiter keeps the order of the two rising edges until an input falls. The two paths are the same circuit, so the threshold rests on their symmetry and follows the process, supply and temperature without a delay matched to a latch.

The first inverter of each path has a 5 um NMOS and a 1 um PMOS, both 0.2 um long. It switches early in the rising edge, which keeps a difference between the edge rates of REF and DIV out of the threshold. DIVB drives a copy of the first DIV inverter, so the counters' output pair stays evenly loaded.

A copy of REF, delayed by four inverters of which one has a 0.48 um channel, clocks a StrongARM latch 287 ps after REF at tt, 419 ps at ss_hot and 199 ps at ff_cold (hand runs with 1 ps steps, schematic). By then the arbiter has resolved for any DIV more than about 1 ps from the threshold, and a nearly balanced arbiter is resolved by the StrongARM itself, so the decision is always binary. A NOR set-reset latch, fed through two equal inverters, holds the decision while the StrongARM precharges. The output latch, open while REF is low, passes it to EARLY. EARLY therefore changes on the falling REF edge and is steady across the next rising edge, where the logic uses it.

DIV is high for about 42 % of the period, so after an early decision DIV falls while REF is still high and the arbiter turns to REF. The StrongARM has latched by then and holds its state until REF falls. In a hand run at tt with DIV placed from 3.3 ns before to 4.5 ns after REF (one REF edge from a settled start, schematic), EARLY was 1 for every DIV before REF and 0 for every DIV after it.

The ports are listed in the following table.

| Port | Direction | Function |
|------|-----------|----------|
| REF | in | reference from refbuf, 125 MHz |
| DIV DIVB | in | divided clock and its complement from the counters |
| EARLY | out | 1 when DIV rose before REF (oscillator fast) |
| VDD VSS | supply | 1.2 V |

The cell has 59 MOS. Its inputs load REF, DIV and DIVB more than the first cut did. With the loop's loads at tt, the 20 to 80 % rise time at the pins is 93 ps on REF and 93 ps on DIV, against 74 ps and 42 ps with the first cut (hand runs, schematic).

## 2 Results

The detector bench (benches/detector.sp, run by benches/detector.tcl as the signoff bench `detector`) holds bbpd with the loads of the loop. REF comes from refbuf, driven through 100 ohm with 50 ps edges and loaded by the restart flop of the counters (cnt_dff), a kit inverter for the logic and 20 fF of wire. DIV and DIVB come from a copy of the counters' output pair (2 um PMOS, 1 um NMOS) with 12 fF each. EARLY drives a kit inverter and 10 fF.

Each trial starts from the operating point with the SR latch set to the previous decision, fires one REF edge against a DIV edge placed by the control block, and reads the SR latch at 3.9 ns, just before REF falls. Nothing else carries state from one cycle to the next, because the arbiter returns to both outputs high while REF and DIV are low and the StrongARM precharges every node. A first trial finds the source offset at which DIV and REF cross together at the pins. After an early and after a late decision, nine halvings of +-12.8 ps then close on the threshold to 0.05 ps, and one trial 1 ps beyond each side of the final bracket checks that the decision follows the sign. A last run of two cycles, DIV 30 ps early and then 30 ps late, gives the EARLY timing and the supply current. Trials order the decisions by the DIV source offset, which is exact, and the threshold is carried to the pins by the mean difference between the pin and source offsets of the trials within 1 ps of it.

The bench prints the figures in the following table.

| Figure | Meaning |
|--------|---------|
| offset_ps | DIV - REF at the pins (50 % crossings) where EARLY changes, mean of both previous decisions |
| hysteresis_ps | magnitude of the difference between the thresholds after an early and after a late decision |
| gray_zone_ps | width over which early decisions lie above late ones, 0 when none does |
| bracket_ps | widest final bracket of the two searches |
| after_early_ps, after_late_ps | threshold after an early and after a late decision |
| trials | trials run |
| early_delay_ps | longest delay from a falling REF edge to EARLY |
| early_margin_ps | smallest time between a change of EARLY and a rising REF edge |
| supply_current_ua | supply current of bbpd over one reference cycle in which EARLY changes |

The script fails on a missing or garbled record, on an SR latch that is not within 10 % of a rail at the read or that did not start at the previous decision, on a search that never changes its decision, on a bracket wider than 0.2 ps, and on EARLY that does not rise after the early cycle and fall after the late one. A failed measure in the ngspice log fails the run.

The project rows on these figures are listed in the following table. The offset limit leaves the lock window of +-10 ps to half of the 8 ps deterministic-jitter limit, and the hysteresis and gray-zone limits are the 0.5 ps that the jitter budget gives the detector.

| Row | Figure | Limit | Where |
|-----|--------|-------|-------|
| detector_offset | offset_ps | -5 to 5 ps | every corner |
| detector_offset_mismatch | offset_ps | -5 to 5 ps | 5 fixed-seed mismatch samples at tt |
| detector_hysteresis | hysteresis_ps | at most 0.5 ps | every corner |
| detector_gray_zone | gray_zone_ps | at most 0.5 ps | every corner |
| detector_early_margin | early_margin_ps | at least 2000 ps, a quarter of the reference period | every corner |

A run takes about 37 s of CPU (tt 38.9 s, ss_hot 36.3 s, ff_cold 36.4 s, measured by hand with /usr/bin/time), so the eight runs of the rows take about 5 minutes.

The figures below come from `signoff sim signoff/bulvane.toml detector --corner CORNER` on the schematic. They are given in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| Offset, DIV after REF where EARLY changes (ps) | -0.42 | -0.52 | -0.26 |
| Hysteresis (ps) | below 0.001 | below 0.001 | below 0.001 |
| Gray zone (ps) | 0 | 0 | 0 |
| Final bracket of the search (ps) | 0.05 | 0.05 | 0.05 |
| Falling REF edge to EARLY (ps) | 292 | 422 | 205 |
| EARLY edge to nearest rising REF edge (ns) | 3.70 | 3.57 | 3.79 |
| Supply current at 125 MHz (uA) | 22.0 | 20.7 | 23.6 |

The same run at tt gave the five mismatch samples in the following table.

| Sample | 1 | 2 | 3 | 4 | 5 |
|--------|---|---|---|---|---|
| Offset (ps) | -2.42 | -1.77 | 1.12 | -0.96 | -1.18 |

The noiseless runs resolve the gray zone only to the 0.05 ps bracket, and no trial contradicted the sign. Device noise is not simulated. The hysteresis is below the resolution of the pin reading (about 0.01 ps).

The bench was also run by hand (`tclsh benches/detector.tcl CORNER`, schematic) at two crossings of the corner ranges, with the results in the following table.

| Figure | ss, 1.14 V, -40 C, best-case passives | ff, 1.14 V, 105 C, worst-case passives |
|--------|------|------|
| Offset (ps) | -1.87 | 0.37 |
| Hysteresis (ps) | 0.003 | 0.001 |
| Falling REF edge to EARLY (ps) | 396 | 269 |

The bench's tolerances were checked against fixed 1 ps steps with the kit's default tolerances (hand runs of the same search, schematic). The offset read -0.424 ps at tt and -0.522 ps at ss_hot with fixed steps, against -0.416 ps and -0.518 ps from the bench.

## 3 Failures met

### 3.1 Hysteresis of 4.6 ps
The first version fed the StrongARM's latch nodes straight into a NAND set-reset latch and clocked the output latch from REF. The gate load of a NAND input depends on the state of its other input, and the clocked devices of the output latch loaded REF differently for each stored value, so both the latch nodes and the sampling edge depended on the last decision. The threshold moved by 4.6 ps between the two slide directions at tt. Equal inverters in front of a NOR latch and a local clock for the output latch removed it, and both remain.

### 3.2 Threshold outside the first sweep
The first bench swept DIV over 120 ps centred on REF, expecting a threshold near zero, and EARLY never changed, because the decision time of section 3.3 put the threshold near +100 ps. The detector bench fails when a search never changes its decision.

### 3.3 Decision 77 to 160 ps after REF
The closed transistor loop at tt drifted 50 ps late within ten cycles and never corrected. With rail-to-rail inputs the StrongARM sampling DIV committed only when its output nodes had separated, 109 ps after the REF crossing at tt, 160 ps at ss_hot and 77 ps at ff_cold, so the loop would lock DIV that far behind REF. Sizing the latch and a double-tail latch did not shorten it. Two inverters in each of the DIV and DIVB paths, the second with a long channel, then delayed the inputs by about the decision time.

### 3.4 Delay spread of one cycle
The first bench paired each source edge with the nearest net edge when it took the spread of the REF and DIV delays, and the last source edge of a slide, whose net edge fell after the end of the run, was paired with the edge before and read 8 ns. Each source edge was then paired with the first net edge after it.

### 3.5 Offset in the loop 35 ps above the bench
In the loop the counters drove DIV and DIVB with inverters of 1 um (PMOS) and 0.5 um (NMOS) into 12 fF, which gave 88 ps edges against 40 ps in the bench, and the delay of the detector's first inverter grows with its input edge. The counters' output pair was made twice as wide, and every detector bench since drives the detector from a pair of that size with the wire of the loop (12 fF on DIV and DIVB, 20 fF on REF).

### 3.6 Offset spread of 9.7 ps over the corners
The input delay of section 3.3 left -0.04, 6.57 and -3.13 ps at tt, ss_hot and ff_cold, because the delay of an inverter chain and the decision time of a StrongARM follow the corner differently. At ss_hot the loop would settle 6.6 ps off, and the jitter limit's 4 ps on top of that leaves the 10 ps lock window. The StrongARM no longer samples DIV. A NAND arbiter between equal REF and DIV paths decides, and the StrongARM only captures its resolved outputs on a delayed REF, so no delay needs to track a decision time.

### 3.7 REF path 9 ps slower than DIV in the arbiter
In the first arbiter both input inverters were balanced (PMOS twice the NMOS). The path delays put the threshold 9.3 ps late at tt, 13.4 ps at ss_hot and 6.2 ps at ff_cold, and a search at tt found 9.5 ps, because the REF edge at the pins is slower than DIV's and a balanced inverter's delay grows with its input edge. An inverter whose NMOS is several times its PMOS switches early in the edge, before the slower edge has fallen far behind. A sweep of the first inverter's sizes put the remaining path difference at 0.3 ps (tt), 0.8 ps (ss_hot) and 0.3 ps (ff_cold) with a 3 um NMOS and a 0.6 um PMOS (hand runs, schematic).

### 3.8 Mismatch of 2.6 ps sigma
The first sized arbiter (second inverters of 0.6 um and 0.3 um, arbiter devices of 1 um) spread from -4.08 to 2.62 ps over the five samples at tt. On an intermediate sizing (first NMOS 4 um by 0.2 um, second PMOS 2 um, arbiter NMOS 2 um), threshold shifts of one standard deviation, applied one device at a time at tt, gave 0.51 ps for the first NMOS of the REF path, 0.27 ps and 0.17 ps for the two NMOS of a NAND, 0.17 ps for the PMOS of the second inverter, and nothing for the first inverter's PMOS (hand runs, schematic). The first NMOS sees its threshold through the slope of the pin edge (about 0.12 ps/mV), so its share falls only with its area, while more area slows the pin edge. The second inverters (3 um PMOS) and the arbiter NMOS (4 um) were widened, and the first NMOS was set to 5 um by 0.2 um. A 3 um first NMOS gave about the same spread (standard deviation 1.2 ps against 1.05 ps over eight hand-run samples) with a wider spread over the corners. The same five samples of the rows now lie from -2.42 to 1.12 ps.

### 3.9 NOR arbiter left undecided at the StrongARM clock
An arbiter of NOR gates straight after the first inverters saves a stage. Its series PMOS made it so slow that, with DIV 10 ps from REF at tt, its outputs stood at 0.65 V and 0.46 V when the StrongARM fired, so the StrongARM's own offset set much of the decision. Eight hand-run mismatch samples spread with a standard deviation of 1.4 ps. The NAND arbiter behind two inverters was kept.

### 3.10 Threshold moved by the time step
With the default truncation tolerance the transient stepped 20 to 100 ps across the edges. The first arbiter's threshold read 5.6 ps with steps of up to 100 ps and 9.4 ps with fixed 2 ps steps at tt. With trtol=1 and reltol=1e-4 the decision still moved by 0.2 ps at ss with -40 C against steps of 2 ps across the edges. The bench uses trtol=1 and reltol=1e-5 (section 2). The slide bench of the first cut ran with steps of up to 20 ps, so its 0.1 ps slides resolved less than their step.

### 3.11 SR latch undecided 1.3 ns after REF
The trials first read the SR latch 1.3 ns after the REF edge. At ss with -40 C a trial within 0.05 ps of the threshold left it at 0.70 V of 1.14 V, the arbiter and the StrongARM both near balance. The loop needs the decision only when REF falls, so the trials now read just before REF falls, and a latch still between the rails then fails the bench.

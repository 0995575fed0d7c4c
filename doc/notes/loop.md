# Closed loop notes

## 1 Design

The loop bench (benches/loop.tcl) runs the top cell `bulvane` with every analog block as transistors and the control logic through d_cosim. REFIN comes from a pulse source through 100 Ohm, CLKOUT drives the forwarding driver's first inverter and 100 fF of wire, and the oscillator is started by an 8 mA current pulse of 100 ps across the tank. The straps set P = 7, S = 4 (N = 32) and gear 1. ngspice lowers the case of a path in `sim_args`, so the bench links the compiled logic into its run folder as ctrl_cosim.vvp.

The preset codes come from the loaded oscillator fixture at the corner, each reading taken over 16 periods from 10 ns. A binary search over the bands at fine code 64 finds the band that holds 4.000 GHz, and the fine code is then interpolated from the ends of that band and corrected once. The first five REF edges are fixed, and the counters restart on the third. The run stops at the first DIV rise after the restart, REF edge 5 is then placed so that the predicted DIV edge 5 lies the set phase error after it, and the run resumes. Edge 5 is the first that the logic compares. A REF edge placed in advance could not give a set phase error, because the first DIV edge after the restart lands anywhere in a window several hundred picoseconds wide (Counters notes, section 3). The step is fixed at 2 ps, as in the osc bench.

The bench has two forms, as the specification allows where the whole transistor run takes over 30 minutes a corner.

| Form | Runs | Locked when |
|------|------|-------------|
| full (`make loop`) | transistors from a 30 ps phase error, 14 cycles to settle and 16 held | DIV within 10 ps of REF and 32 oscillator periods in each of the last 16 reference cycles |
| two-run (CI) | settling run of the behavioural oscillator and divider (benches/loop_behavioural.sp) fitted at the corner, then 10 transistor cycles started in lock | the settling run locks as above, the 10 transistor cycles hold 32 oscillator periods each, and at least two corrections are judged with none of the wrong sign |

The settling run takes its fine slope from the preset band, the quarter-step weight from two more cells of capsub and the proportional unit from one cell of capprop, each measured on the loaded fixture at the corner. A decision is judged only while DIV lies more than 5 ps from REF, because the detector's own offset decides those nearer. Each judged decision is checked twice on the transistor waveforms. On the fine code (FINE6 to FINE0 after the kit buffers), the code read after the next REF edge must not step against the decision, and must step with it where the decision before was the opposite one. On the phase, after two agreeing decisions, the DIV period that follows them must bring DIV toward REF.

Power is the mean of VDDA and VDD times their currents over the last 8 cycles of the transistor run.

## 2 Failures met

### 2.1 Kit cells missing in command decks
The kit buffers at the logic outputs and the inverters at its inputs are cells of sg13g2_stdcell, which the sign-off header does not include. Each deck that the loop bench writes includes the kit's standard-cell netlist.

### 2.2 Detector threshold 35 ps late in the loop
The first two-run bench at tt settled in the behavioural run, but the transistor cycles drifted late and were corrected only once DIV was 33 to 41 ps behind REF, so the bench reported no lock. The counters drove DIV and DIVB with 1 um inverters into the loop's wire, which gave 88 ps edges, and the delay of the detector's input inverters grows with the edge. The counters' output pair was made twice as wide and the detector's second input inverter was retuned on a bench with the loop's loads (Bang-bang detector notes, section 3.5).

### 2.3 Correction check undecided
The first two-run benches at the three corners gave the right count in every transistor cycle but reported no lock, because the check judged only reversals of the decision with DIV more than 5 ps from REF on both sides, and none came within ten cycles started in lock. The check now judges every decision beyond 5 ps on the code and on the phase (section 1). A first phase check judged the DIV period right after the code change, and counted one wrong move at ss_hot, where the code had not yet settled (section 2.4). It now judges the period after two agreeing decisions.

### 2.4 Fine code settles over several nanoseconds
The oscillator period, averaged over 2 ns windows of the ten transistor cycles of the loop bench at tt and ss_hot (schematic, with the presets still read from 1.5 ns), shows that a fine code step acts in two parts. At tt a step of 4 codes up (45 to 49) moved the frequency within about 2 ns and overshot by about 1.1 MHz, a quarter of the step, which decayed with a time constant near 3 ns. At ss_hot a step of 4 codes down (84 to 80) moved it by 1.7 MHz within 3 ns and by the remaining 1.5 MHz over the next 8 ns, while the step back up settled within 4 ns. Every fine bit settles through its bias resistors with a time constant of about 2.6 ns, to which the bits were matched (dco: design failures, section 6), which matches the slow part seen here. It adds loop delay and a phase error of up to about 1 ps for each code step. It is not fixed here. The behavioural settling run models the step as immediate, and the loop model must carry it (listed in signoff/pending).

### 2.5 Preset read before the bank settled
The first whole transistor run at tt (loop_full on the schematic) started from fine code 47, whose fixture reading lay 0.26 MHz below 4 GHz, yet DIV drifted away from REF at the rate of a code near 49. The fixture read its frequency from 1.5 ns, while the bank nodes were still settling, and that reading lay 1.6 MHz above the settled frequency. The preset error in the loop was about two fine steps, the most that the proportional kick of gear 1 covers, so DIV came back from 40 ps at less than 1 ps a cycle at first and crossed zero only after 25 cycles. The fixture now reads 16 periods from 10 ns.

## 3 Results

The two-run form printed locked = 1 at tt, ss_hot and ff_cold, each from `signoff sim signoff/bulvane.toml loop --corner CORNER` on the schematic. The ten transistor cycles held 32 oscillator periods each at every corner, and none of the judged corrections had the wrong sign. Their worst offsets were -14.95, 8.39 and -13.97 ps, because the cycles run in gear 1 (section 2.4).

The whole transistor run at tt (`make loop`, 68 minutes) came in from 30.4 ps within 8 cycles and then held a gear-1 limit cycle between -12.6 and +5.8 ps. Its worst offset over the last 16 cycles was -11.26 ps, so it printed locked = 0. The settling run of the two-run form held 7.1 ps at tt, because it models a code step as immediate and the detector as exact. A behavioural oscillator that carries the slow part of the code step, and the later gears on transistors, are open.

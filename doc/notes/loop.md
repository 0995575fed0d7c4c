# Closed Loop Notes

## 1 Design

### 1.1 Bench

The loop bench (bench `loop`) is the command `python3 benches/model.py loop`. The model bench's script runs the Tcl loop runner benches/loop.tcl in the run folder and then repeats its transistor step response on the phase-domain model (benches/lib/model_transistor.py). The runner has two forms, as the specification allows where the whole transistor run takes over 30 minutes a corner. They are listed in the following table.

| Form | Bench | Runs | Locked when |
|------|-------|------|-------------|
| two-run (CI) | `loop` | fixture readings, settling run with behavioural oscillator and divider, ten transistor cycles from the settled codes with a REF step | the settling run holds DIV within 10 ps of REF and 32 oscillator periods in each of its last 16 cycles, all in gear 3, and the ten transistor cycles hold 32 oscillator periods each with at least one code step and one phase move judged and none of the wrong sign |
| full (`make loop`) | `loop_full` | whole transistor top from a 30 ps phase error, 14 cycles to settle and 16 held | DIV within 10 ps of REF and 32 oscillator periods in each of the last 16 cycles |

REFIN comes from a pulse source with 50 ps edges through 100 Ohm. CLKOUT drives the forwarding driver's first inverter and 100 fF of wire. The straps set P = 7, S = 4 (N = 32) and the preset band, fine code and gear, and the logic is held in reset over REF edge 0. The counters restart on edge 3, and the filter acts on the decisions from edge 4 on. ngspice lowers the case of a path in `sim_args`, so the runner links the compiled logic into its folder as ctrl_cosim.vvp.

The first five REF edges come from one source. Each run stops at the first DIV rise after the restart, near edge 4, and a second source in series then places edge 5 and those after it, so that the DIV edge 5 predicted from the fixture's frequency lies the wanted phase after REF at the detector. A REF edge placed in advance could not give a set phase, because the first DIV rise after a restart lands in a window about two oscillator periods wide (Counters notes, section 3).

### 1.2 Fixture readings

Every oscillator figure of the bench is read on the loaded oscillator fixture (benches/osc_fixture.spice) at the corner. The band search and the readings of the fine slope take a largest step of 4 ps, and the last reading of the preset and the sweep below take 2 ps, because the fine steps and the lag that the settling run is fitted to are too coarse at 4 ps (section 3.12). The preset comes from a binary search over the bands at fine code 64, a reading at codes 0 and 127 of the chosen band, and one corrected reading, each over 16 periods from 3 ns.

One more transient then steps through the fine codes from the preset less four to the preset plus four, one code each 3.5 ns, then back down by eight codes, then to the preset with two more sub-step cells, and last with one more unit. Each segment is read from 1.5 ns after its change. The local fine table, the quarter-step weight and the unit come from those readings. The lag of a code change is taken from the oscillator's phase: a change of df that settles late by a lag leaves the phase behind the line of the new frequency by df times the lag, so the lag is the least-squares fit of that gap over the fine changes, weighted by their steps. It is taken from the crossing of the buffered F0 pin, whose delay from the source is read at the same changes, and it is dominated by the change of eight codes.

### 1.3 Settling run

In the settling run only the oscillator and the dividers are behavioural. The top (benches/loop_behavioural.sp, subcircuit `loop_settling`) has the ports of spice/bulvane.spice and the same logic, bridges and kit inverter loads on REF and EARLY, and its analog part holds the transistor cells refbuf and bbpd with their wire loads. The oscillator reads the code pins, looks the fine code up in the fixture's local table (carried on by its mean slope outside it), adds the quarter-step, dither and unit weights, and follows the result with the fixture's lag. DIV is high for 15 of its 32 oscillator cycles, as the counters give it at S = 4, and reaches the detector through a copy of the counters' output pair (2 um and 1 um kit MOS). PW gates unit 0 for the last F4 period. The kit buffers of the code outputs are left out, because they would drive only behavioural blocks and their delay is inside the fixture's lag. The monitor's ripple count is behavioural too. It counts I periods, a quarter of the oscillator's, while MONEN is high, and its bits are cleared together while MONCLR is high, so the lock detector's reading in gear 3 sees the oscillator's frequency.

The run starts from the preset in gear 1 with DIV 30 ps late at edge 5 and lasts 420 cycles after it, at a maximum step of 20 ps. The gear is read from the pins after each REF edge. Gears 0 and 1 kick the fine code by 16 or 2 steps, gear 2 moves the units by one either side of their level with every decision, and gear 3 holds the units and drives P0 from the decision. The gear-3 span therefore starts after the last fine step over one code or unit step of two, and the last 16 cycles must lie in it with P0 seen both high and low. The mean DIV - REF over those cycles is where the transistor detector holds the loop, and the model takes it as the detector's offset.

### 1.4 Ten transistor cycles

The whole transistor top then starts in gear 1 from the preset band and the fine code that the settling run held at its end. REF edge 5 is placed 20 ps ahead of the predicted DIV edge, so the first compared offset is a REF step of about 20 ps, and the run ends ten cycles later. The DIV edge is predicted from the tank's own period over the 32 periods before DIV edge 4, read in the run, because the start-up of the top leaves the tank some tenths of a megahertz off the fixture's reading at that time. The run allows a step of 4 ps, and ngspice's truncation tolerance, lowered to 1 for the XSPICE devices, holds it near 2.4 ps (section 3.12). Gear 1 moves DIV by about 4 ps a cycle, well above the 0.5 ps of sigma-delta dither, so the sign of each correction can be judged.

Each of the ten cycles must hold 32 oscillator periods. A decision is judged only while DIV lies more than 5 ps from REF, because the detector's own offset decides those nearer. On the fine code (T6 to T0 and F3 to F0 at the bank pins, sixteen steps a thermometer cell), the code read after the next REF edge must not step against the decision, and must step with it where the decision before was the opposite one. On the phase, after two agreeing decisions, the DIV period that follows them must bring DIV toward REF. The DIV - REF offset at every REF edge from 4 on is written to response.txt with the code after it. Power is the mean of VDDA and VDD times their currents over the last 8 cycles of this run.

### 1.5 Model repeat

The model repeats the ten transistor cycles with its own plant (model.loop.Plant) through the same logic in Icarus (model.closed_loop). The plant takes the fixture's local table, quarter-step and unit weights and lag at the corner, the preset band, the settled fine code and gear 1, and the settling run's mean offset as the detector's offset. Its frequency at the start code is that of the transistor run between REF edges 4 and 5, where the code has not moved yet (hold_start_mhz), and the fixture's table gives the steps from it. Its counters land at edge 4 where the transistor DIV did, so the first decision is the same, and a first model run gives the offset at edge 5, from which REF is stepped so that the model starts from the transistors' offset there. The code delay from the REF edge to the code pins is taken as 0.2 ns, the sum of the bridge and logic delays of the top. Both responses and both fine codes are written to step_response.txt. The error is defined in the README (section 2).

## 2 Results

The figures below come from `signoff sim signoff/bulvane.toml loop --corner CORNER` at commit c9ef4c7, and the clean-clone CI run of commit 357880e printed the same figures, on the schematic netlists, with the band search at 4 ps, the last preset reading and the sweep at 2 ps, and the transistor runs at a mean step near 2.4 ps. The bench's other figures are given in the README (section 2). The settling run locked at every corner, with the same presets, gear-3 edges and offsets as in the CI run of commit 7a1b3bc, and the ten transistor cycles held 32 periods each with no correction of the wrong sign. The step responses, DIV - REF in picoseconds at each edge, are given in the following table.

| Edge | tt transistor | tt model | ss_hot transistor | ss_hot model | ff_cold transistor | ff_cold model |
|------|---------------|----------|-------------------|--------------|--------------------|---------------|
| 5 | 19.54 | 19.54 | 14.81 | 14.81 | 20.04 | 20.04 |
| 6 | 22.94 | 23.24 | 12.64 | 13.43 | 24.91 | 25.12 |
| 7 | 20.35 | 20.03 | 9.74 | 11.90 | 22.99 | 22.78 |
| 8 | 16.92 | 16.54 | 6.65 | 10.36 | 20.38 | 20.16 |
| 9 | 13.03 | 12.58 | 2.75 | 8.05 | 17.23 | 17.01 |
| 10 | 9.54 | 9.06 | -0.92 | 6.08 | 14.57 | 14.37 |
| 11 | 5.23 | 4.64 | -4.57 | 4.14 | 10.90 | 10.69 |
| 12 | 1.26 | 0.64 | -3.33 | 1.80 | 7.71 | 7.50 |
| 13 | -2.67 | -3.34 | -0.73 | -0.94 | 4.55 | 4.33 |
| 14 | -7.02 | -7.78 | 2.30 | -3.32 | 0.91 | 0.63 |
| 15 | -5.01 | -5.20 | 5.03 | -5.68 | -2.83 | -3.08 |

model_error_pct is 3.89 % at tt, 72.36 % at ss_hot and 1.36 % at ff_cold. At tt and ff_cold the model follows the transistors within 0.8 ps over the ten cycles and through the zero crossing. At ss_hot the tank ran 1.08 MHz below the fixture's settled reading between REF edges 4 and 5 (hold_start_error_mhz), against 0.08 and 0.36 MHz at tt and ff_cold, and was still rising as the bias of the top recovered from the start of the run. The tank read 3996.70 MHz from 25 to 33 ns and 3999.15 MHz from 33 to 41 ns at ss_hot, against 4000.013 and 4000.017 MHz at tt (the run's saved waveforms). The transistors therefore moved DIV about 1.5 ps a cycle faster than the model, whose frequency is the one read between edges 4 and 5, and the two crossed zero three edges apart. The same drift placed REF edge 5 at 14.81 ps instead of 20 ps, because the edge is predicted from the tank's period over the DIV cycle before edge 4.

Three attempts at model_agreement are recorded in the following table.

| Attempt | Model's frequency at the start code | tt (%) | ss_hot (%) | ff_cold (%) | Run |
|---------|-------------------------------------|--------|------------|-------------|-----|
| 1 | fixture reading at 2 ps, transistor run at 2 ps | 26.55 | 23.01 | 14.85 | clean-clone CI run of commit 7a1b3bc (ss_hot repeated with the mended plant) |
| 2 | the run's own, every run at 4 ps with `xtrtol` at 7 | 32.25 | run aborted | 3.14 | signoff sim of the bench on a working copy before commit ad5abfa |
| 3 | the run's own, sweep at 2 ps, transistor run near 2.4 ps | 3.89 | 72.36 | 1.36 | signoff sim of the bench at commit c9ef4c7 |

In attempt 1 one detector decision near the zero crossing fell one edge apart at tt and ss_hot. The model's response there fell behind the transistors' by about 0.1 ps a cycle, as a frequency about 0.06 MHz lower would. Attempt 2 took the run's own frequency, and at tt the two responses still turned one edge apart after the zero crossing, from -1.18 ps on the model and -0.35 ps on transistors at edge 12, with the detector's offset taken as -0.22 ps from the settling run. Attempt 3 meets the row at tt and ff_cold, and the miss at ss_hot follows the start-up drift of the top. Starting the top's core and cmlbuf tails at their oscillating means, as the fixture and the osc bench do (dco notes, section 3.5.3), would remove it and is not built.

The CPU time of one corner was 37.9 to 44.3 minutes in the hand runs (cpu_runner_s, with three other simulations on the 8 cores): about 8 for the preset search and the sweep, about 6.5 for the settling run and 24 to 30 for the ten transistor cycles, and 2.4 to 2.8 s for the model's two runs. In the CI run the runner took 29.8, 27.9 and 31.1 core-minutes at tt, ss_hot and ff_cold. That is about twice the 15 core-minutes a corner allotted to the bench (section 3.12).

## 3 Failures Met

The first five failures below were met with the first fine bank and the first logic, the others with the segmented bank and the reworked logic.

### 3.1 Kit cells missing in command decks
The kit buffers at the logic outputs and the inverters at its inputs are cells of sg13g2_stdcell, which the sign-off header does not include. Each deck that the loop bench writes includes the kit's standard-cell netlist.

### 3.2 Detector threshold 35 ps late in the loop
The first two-run bench at tt settled in the behavioural run, but the transistor cycles drifted late and were corrected only once DIV was 33 to 41 ps behind REF. The counters drove DIV and DIVB with 1 um inverters into the loop's wire, which gave 88 ps edges, and the delay of the detector's input inverters grows with the edge. The counters' output pair was made twice as wide and the detector was retuned on a bench with the loop's loads (Bang-bang detector notes, section 3.5).

### 3.3 Correction check undecided
The first ten-cycle runs, started in lock, gave the right count in every cycle but reported no lock, because the check judged only reversals of the decision with DIV more than 5 ps from REF on both sides, and none came. The check now judges every decision beyond 5 ps on the code and on the phase, and the phase only in the period after two agreeing decisions, when the code has settled.

### 3.4 Fine code settling over several nanoseconds
With the first fine bank, a code step moved the frequency within 2 to 3 ns and its last part over a further 3 to 8 ns, because every bit settled through its bias resistors. The segmented bank settles within about 0.3 ns (dco notes, section 1), and the settling run now carries the lag read on the fixture at the corner (section 1.2).

### 3.5 Preset read before the bank settled
The first whole transistor run at tt started from a preset whose fixture reading had been taken from 1.5 ns, while the bank nodes were still settling, and lay 1.6 MHz above the settled frequency. DIV came back from 40 ps at less than 1 ps a cycle. The fixture now reads from 3 ns with the tail started at its oscillating mean (dco notes, section 1.7).

### 3.6 Behavioural detector hid the transistor detector's offset
The first settling run sampled DIV with an XSPICE flip-flop and stepped the oscillator at once. It held 7.1 ps at tt while the whole transistor run reached -11.26 ps. The settling run now keeps refbuf and bbpd as transistor cells, with the lag and local steps of the oscillator read on the fixture (section 1.3).

### 3.7 Settling run too slow on the whole top
With the whole logic side of spice/bulvane.spice, 37 kit buffers included, a settling run of 17 cycles at a 10 ps maximum step took about 1.1 s of CPU a nanosecond, about an hour for the 420 cycles needed. The buffers of the code outputs drive only behavioural blocks in that run, so the settling top leaves them out and the lag is read after them. The same 17 cycles then took 50 s at 10 ps, 28 s at 20 ps and 21 s at 40 ps.

### 3.8 Settling run sensitive to its step
In those 17-cycle runs, the offset at the first compared edge read 29.8, 27.7 and 28.1 ps at maximum steps of 10, 20 and 40 ps, and later offsets differed by up to 4 ps, because the DIV edges of the behavioural divider and the detector's sampling are resolved only as finely as the step allows. The bench uses 20 ps, whose offsets lay within about 2 ps of the 10 ps run. The ten transistor cycles run at 2 ps.

### 3.9 Units taken for a gear
A first reading of the gear took any unit count other than four as gear 2. The logic also moves the units between two and six when the quarter cells overflow, so a count of five appeared in gear 1. The gear is now read from the pin patterns of section 1.3.

### 3.10 Lock lost at the lock reading
The first settling run at tt with MON held at zero reached gear 3 at edge 197 and held DIV within 2 ps of REF, but the lock detector's monitor reading then read zero, the logic declared a loss at edge 305, restarted the counters in gear 0 and was still in gear 2 at the end of the run. The behavioural oscillator now counts I periods into MON[2:0] while MONEN is high (section 1.3).

### 3.11 No operating point with the AND-OR phase selection

Once phasesel formed F4 in one AND-OR gate, the operating point of the ten transistor cycles failed at tt (gmin and source stepping both failed, hand run of the deck that the bench writes, schematic), as the prescaler bench's had. The transistor run now starts phasesel's AND-OR node at VDD and F4 at ground by `.ic`, their levels while RSTB is low, and the operating point then converged at tt, ss_hot and ff_cold (hand runs of a 20 ps transient, schematic).

### 3.12 Ten transistor cycles at 2 ps

The ten transistor cycles took about 44 core-minutes a corner in CI, about 61,000 time points at a largest step of 2 ps. A profile of 6 ns of the same deck (tt, band 8, fine code 64, hand runs of the deck that the bench writes, schematic) took 3105 time points and 64 s at 2 ps, where ngspice had lowered trtol to 1 for the XSPICE devices. At a limit of 3 to 5 ps the truncation error held the steps near 2.4 ps, with 2544 to 2549 points and 51 to 59 s. With `xtrtol` at 7 and a limit of 4 ps the run took 1572 points and 32 s, and the tank read 3.6692 GHz against 3.6711 GHz at 2 ps, the trapezoidal rule's pull. The matrix load was 85 % of the time and a point took about three Newton iterations in every case.

In bench runs with `xtrtol` at 7, two of five transistor runs aborted on too small a step, at ss_hot 13.0 ns into the run (node vsupf#branch) and at ff_cold 65.5 ns into it (node xsub.x2 of the oscillator). In another pair of runs the sweep stayed at 2 ps while the transistor run took 4 ps, and the tank ran 2.55 MHz (tt) and 3.15 MHz (ss_hot) below the settled frequency, so DIV drifted late through the ten cycles and the bench printed locked = 0. The transistor runs now allow 4 ps with trtol at 1, and the model takes the run's own frequency at the start code (section 1.5). A first cut took the sweep at 4 ps as well. Its settling run at ss_hot reached gear 3 at edge 164, and at about edge 358 the lock detector saw two sign windows whose sums reached 24 and sent the filter back to gear 2, which it still held at the end of the run (section 3.14). The oscillator run of the model bench fits the fine cells poorly at 4 ps (Loop model notes, section 6.3), so the sweep went back to 2 ps.

### 3.13 Shorter start of the transistor run

A first cut spaced REF edges 0 to 3 by 2 ns instead of 8 ns, because they only sequence the logic out of reset, so that edge 4 came at 15 ns instead of 33 ns. In that run (tt, schematic) the tank started at 3.709 GHz from 3 to 5 ns and reached 3.980 GHz from 15 to 19 ns, 4.001 GHz from 23 to 27 ns and 4.002 GHz from 31 ns on, as the core and its bias came up from the operating point. The DIV period from edge 4 to edge 5 was 21.7 ps longer than predicted, so the step at edge 5 was 41.69 ps. The edges are spaced by the reference period again, and the DIV edge is predicted from the tank's period in the run (section 1.4). A hand run of the first 42 ns of that deck then placed the step at 19.61 ps (tt, schematic).

### 3.14 Gear 3 left at ss_hot in a noiseless settling run

With the sweep at 4 ps (ss_hot, schematic, signoff sim of the bench), the settling run reached gear 3 at edge 164 and held DIV within -2.65 and +1.94 ps of REF from there to edge 357. Gear 3 moves the phase by about 0.05 ps a decision through P0, so with no noise the loop followed a slow cycle of about 130 edges. P0 was high in 8 of the 64 decisions from edge 229 and in 56 of the 64 from edge 293. The lock detector counts a window of 32 decisions whose sum reaches 24 as a loss of the sign, so it saw two in a row and, before the first lock, sent the filter back to gear 2 (Control logic notes, section 2.4). In the CI run of commit 7a1b3bc, with the sweep at 2 ps, the settling run at ss_hot entered gear 3 at edge 164 and held it to the end. The cycle lies in the loop's final gear and stands open in signoff/pending (review-gear3-cycle). The model bench's noiseless dj runs, each with an F4 pattern, held the final gear at every corner (model_dj_held), and no model run without the pattern was made.

## 4 Open Items

The items below stand in signoff/pending.

- The bench takes 38 to 44 core-minutes a corner against the 15 allotted (section 2).
- model_agreement misses at ss_hot, where the top's bias still drifts from the start of the run when the model reads its frequency (section 2).
- Gear 3 followed a slow cycle in one settling run with a coarser fit and the lock detector fell back to gear 2 (section 3.14).
- The fixture deck of the bench starts the core's tail at its oscillating mean but not the tail of cmlbuf, which the osc and fine benches now start as well (dco notes, section 3.5.3), so the preset readings and the sweep carry cmlbuf's start-up drift.
- The model's code delay of 0.2 ns is taken from the bridge and logic delays of the top and is not measured on the transistor run. The detector's offset is taken from the settling run's mean, not from the detector bench.

The whole transistor run (`make loop`) at tt, made at commit c9ef4c7 on the schematic, locked with DIV between -8.31 and +5.03 ps of REF over its last 16 cycles in gear 1 (README, section 2).

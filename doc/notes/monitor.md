# Monitor bench

## 1 Design

The monitor bench (benches/monitor.tcl, bench `monitor`) reads the frequency monitor over one window of W = 64 reference cycles at 4.000 GHz and N = 32 (P = 7, S = 4). The divider (prescaler and counters, spice/divider.spice) and ripple3 are transistor circuits from their schematics. The monitor counter logic (rtl/monitor_counter.sv) runs in ngspice through d_cosim with Icarus, inside the wrapper rtl/monitor_cosim.sv. The expected reading is W × N / 4 = 512.

The divider is driven as in the prescaler bench, by the coil cell at the corner's Q with a tank capacitor and a sine current at 4.000 GHz, so div2fast sees the tank's resistance at the input frequency and its capacitance at the harmonics. The swing is that of the oscillator in the band that gives 4.000 GHz at the corner. It is read on the loaded oscillator fixture at mid codes, from 2.5 to 4 ns of a 4 ns run kicked at t = 0. The band is found from band 8 by moves of the frequency error over the band step, which took two or three fixture runs at each corner. REF comes from a 125 MHz pulse of 50 ps edges through 100 Ohm and a kit buffer (sg13g2_buf_2) with 20 fF of wire, and it clocks the counters and the logic. RESTART and RSTB come through kit buffers as in the prescaler bench, and DIV, DIVB and PW carry the detector's loads.

The logic sees REF and MON2 to MON0 through kit inverter loads and adc bridges, with their polarity restored in the digital domain, as in the top cell. EN and CLR leave the logic through dac bridges and reach ripple3 through kit buffers (sg13g2_buf_1). DONE and the 14 reading bits go to dac bridges that load nothing and serve only as probes. The reset, start and window inputs are straps.

The wrapper has one input and one output vector, each under the 32 bits that the Icarus shim of d_cosim passes in one word. d_cosim maps the first node of a vector to the most significant bit. The input vector is given in the following table, first node first.

| Bits | Signal |
|------|--------|
| 16 | clk (REF) |
| 15 | rst_n |
| 14 | start |
| 13..3 | window[10:0] |
| 2..0 | mon[2:0] |

The output vector is given in the following table, first node first.

| Bits | Signal |
|------|--------|
| 17 | mon_en |
| 16 | mon_clr |
| 15 | busy |
| 14 | done |
| 13..0 | reading[13:0] |

## 2 Window Sequence

REF first rises at 0.3 ns, and RESTART falls 0.3 ns later, so the counters start on the second REF edge and DIV lands near the third, as in lock. The logic is reset over the first REF edge and `start` is held high. The events of the window are listed in the following table by REF edge, counted from 0.

| REF edge | Event |
|----------|-------|
| 0 | logic reset, CLR high, EN low |
| 1 | CLR falls |
| 2 | EN rises |
| 2 + W | EN falls |
| 4 + W | reading registered, DONE rises, CLR rises |

The run stops 2 ns after REF edge 4 + W, at 546.3 ns for W = 64. `SIGNOFF_WINDOW` sets W for runs by hand (`--at window=8` under signoff sim), with 64 as the default that the row reads.

## 3 Readings

The bench prints the figures in the following table. Only `count` is held by a row, the specification's `monitor` (511 to 513).

| Figure | Meaning |
|--------|---------|
| count | reading of the logic, from its probes 0.5 ns after DONE rises |
| edges | rising edges of I (I - IB) whose falling edge before them lies inside the EN pulse at ripple3's pin, which is the rule of ripple3's gate |
| ripple_reading | 8 × falls of MON2 in the window plus MON2..MON0, read 100 ps before CLR rises |
| count_error | count less edges |
| gate_margin_ps | closest approach of an EN edge to a falling edge of I |
| band, band_ghz | band that gives 4.000 GHz and its frequency at fine code 64, from the fixture |
| oscillator_swing_v | fundamental of (LP - LN)/2 on the fixture in that band |
| drive_swing_v | fundamental of (LP - LN)/2 in the window run, over the window |

A miscount of ripple3 shows as `ripple_reading` unlike `edges`, and a fault of the logic as `count` unlike `ripple_reading`. The EN edges keep a fixed phase to I, because both follow REF exactly at N = 32, and that phase depends on the state in which the dividers start. Within a few tens of picoseconds of a falling edge of I the gate may pass an edge or not, against the rule above, so `count_error` is printed but not held by a row. The row's tolerance of one count covers that case.

## 4 Results

The figures below come from `signoff sim signoff/bulvane.toml monitor --corner CORNER --out build/signoff-sim-CORNER`, one corner at a time, on the schematic netlists of every block with the segmented fine bank and the unfiltered tail (before the filtered tail landed), and with no layout extracted. They were not repeated with the filtered tail. They are given in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| count | 512 | 512 | 512 |
| edges | 512 | 512 | 512 |
| ripple_reading | 512 | 512 | 512 |
| count_error | 0 | 0 | 0 |
| gate_margin_ps | 147.8 | 197.7 | 385.0 |
| band | 9 | 12 | 6 |
| band_ghz | 3.9845 | 3.9796 | 4.0069 |
| Fixture runs for the band | 2 | 3 | 2 |
| oscillator_swing_v | 0.5088 | 0.4754 | 0.5461 |
| drive_swing_v | 0.5113 | 0.4763 | 0.5413 |
| Time points of the window run | 18,696 | 18,490 | 26,012 |
| Newton iterations of the window run | 99,567 | 91,698 | 136,563 |
| CPU of the whole bench (min) | 12.1 | 10.5 | 12.5 |
| Wall time of the whole bench (min) | 13.9 | 11.1 | 13.9 |

The CPU times are the user and system time of signoff sim and the ngspice runs under it, measured with /usr/bin/time, and the wall times are the gap between command.log.cmd and command.log. Each corner ran while 10 to 13 other simulations shared the 8 cores (load average 9 to 12), and ff_cold shared its first two minutes with one more run of this project. The three corners took 35.1 minutes of CPU in all, against the 12 that CI allots to this bench, and that miss stands in signoff/pending.

The window run takes about 95% of the bench. At tt the two fixture runs took 39 s of wall time and the two calibration runs 3 s.

## 5 Run Time

The window run simulates 546 ns, of which the window is 512 ns. Two reference cycles lead it, so that the counters have restarted and the logic has left reset, and two more follow it for the logic's reading, so only 34 ns could be cut. The cost of the run is its Newton iterations times the load of every device at each, and the load took 90% of the analysis time.

The profile in the following table was taken at tt by hand on the bench's own window deck for W = 4 (66 ns, band 9), with `rusage` after the run. The decks as built, at 41.7 ps, with gear and without the counters read 32 from the logic, from ripple3 and from the gated edges. The tables of the four decks with other tolerances were overwritten before they were read. CPU is the user time of ngspice alone.

| Deck | Points | Iterations | CPU (s) |
|------|--------|------------|---------|
| as built, 31.25 ps, trap, default tolerances | 2316 | 11,907 | 61.3 |
| reltol 3e-3 | 2260 | 11,410 | 45.4 |
| reltol 1e-2 | 2260 | 10,997 | 47.7 |
| reltol 1e-2, vntol 1e-4, abstol 1e-9, chgtol 1e-13 | 2260 | 10,677 | 72.7 |
| reltol 3e-3, vntol 1e-5, abstol 1e-10 | 2260 | 11,205 | 74.9 |
| 41.7 ps (6 steps an input period), reltol 1e-2, tank tuned for the step | 1728 | 11,327 | 72.7 (transient) |
| 62.5 ps (4 steps an input period), reltol 1e-2, tank tuned for the step | aborted at 38.4 ns | | |
| gear, order 2 | 4868 | 20,630 | 125.3 |
| counters taken out, MC held low (profile only) | 2338 | 11,765 | 42.0 |

The iterations stay between 10,700 and 11,900, about 170 a simulated nanosecond, whatever the tolerances or the step. A larger step takes fewer points but more iterations at each, and a looser tolerance saves at most 10%. The gear method halves the step through its truncation error. The CPU times moved by up to 60% with the load of the machine, so only the counts of points and iterations compare. The counters hold about a third of the deck's MOS, and the deck without them took the fewest seconds, but the specification runs the whole divider in this bench, so they stay.

The bench is therefore kept as it was. A corner costs 170 to 250 iterations for each of its 546 ns (section 4, more at ff_cold, whose faster edges cut the step), and an iteration took 5 to 7 ms on this machine under load, so a corner takes 8 to 13 minutes. The budget of 4 minutes a corner is out of reach with the divider and ripple3 on transistors for the whole window.

An earlier profile on decks without the logic and 20 ns long gave the same picture (4.6 iterations a point at a limit of 40 ps and 6.3 at 60 ps), with a cost near 0.9 s a simulated nanosecond without the logic and 1.1 s with it. The bench uses a limit of 31.25 ps (eight steps an input period), where the steps are nearly even, so the tank's tuning for the step (section 6.2) holds.

## 6 Failures Met

### 6.1 XSPICE lowered the truncation tolerance

The first run with the logic (tt, W = 4) took a mean step of 12 ps against the 41.7 ps allowed, and the whole bench took 174 s of CPU with a window run of 66 ns. ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in the log). The deck now sets the control variable `xtrtol` to 7, the default of a deck without them. With `xtrtol` at 40 the run diverged and aborted at 10.6 ns.

### 6.2 The trapezoidal rule detuned the tank

At large steps the trapezoidal rule places the tank's resonance lower by a factor of tan(x)/x, with x = π·f·h, which is 9% at 4 GHz and 41.7 ps. The drive at 4.000 GHz then lay well off the tank's peak. In the profile without the logic the differential amplitude fell from 0.97 V at 5 ps to 0.46 V at 41.7 ps and 0.24 V at 62.5 ps, and at 62.5 ps I no longer ran at a quarter of the input in a 60 ns run. The tank capacitor is now tuned to the frequency that the rule maps onto 4.000 GHz at the run's limit of the step, and the drive current is calibrated by runs of the tank with div2fast, div2ms and the bias at that same step, until the fitted fundamental lies within 2% of the oscillator's swing. The fundamental is fitted by least squares at the known frequency, because eight samples a period miss the peaks. In the W = 4 run, whose step had been cut to 12 ps by 6.1, the drive reached only 0.335 V a side against 0.526 V, because a tank tuned for one step is detuned at another. With `xtrtol` restored the steps are nearly even and the drive lies within 0.4% of the target at tt, 0.2% at ss_hot and 0.9% at ff_cold.

### 6.3 The operating point failed at ff_cold

At ff_cold the operating point of the window run did not converge. Source stepping failed, and the transient operating point then ran for 12 minutes without progress before the run was stopped. The deck without its XSPICE devices converged by source stepping, and adding a single adc bridge with an open output made it fail again. The cause was the `.ic` lines that start the dividers from opposite states, as in the prescaler bench. Removed, the deck with the bridge converged. The window run now gives the dividers those start values by `.nodeset`, and they still start, with I at 1 GHz within 2 ns at ff_cold.

### 6.4 Oscillator readings at 2 ps

The fixture runs took 26 s of CPU each at a 2 ps step, so two or three of them cost about a tenth of the bench. At 4 ps the reading lay 2.4 MHz lower at tt (4.0126 against 4.0150 GHz in band 10) and the swing was unchanged to 0.001 V, at 60% of the cost. Both errors are far below a band step of 35 to 45 MHz.

### 6.5 The fixture kept the old fine pins

The segmented fine bank changed the fixture's fine ports from F6 to F0 into T6 to T0 (thermometer cells of 16 steps) and F3 to F0. The bench still named F6 to F0, which left its fixture instance four nodes short. `monitor::fixture_codes` now takes the pins and levels from `tank::bits`, so fine code 64 sets T3 to T0 and leaves the rest off, and a test holds the pin order.

### 6.6 Four steps an input period

At 62.5 ps the window run stopped at 38.4 ns with "Timestep too small" on LP, although the tank was tuned for that step. Eight steps an input period stay the limit.

### 6.7 The operating point failed at ss_cold

At the crossing of ss MOS, -40 °C and 1.14 V with worst-case passives (make crossings, W = 16), the operating point of the window run did not converge. Source stepping failed and the transient operating point stopped with "Timestep too small", after about 4.5 minutes of CPU. The fixture and calibration runs of the same corner converged, and the window run converged at the other three crossings. Gmin stepping in place of `gminsteps=0`, and `itl1=500`, were tried by hand on the failing deck, and a run of the bench whose dac bridge drove EN and CLR low, in place of mid-rail, while the logic's outputs were still unknown before its first clock edge. Each failed the same way. At the same crossing the prescaler bench, which holds the same divider and bias cell with no XSPICE device, failed its operating point too, at node xbias.ng (make crossings, after the AND-OR phase selection landed). The bench is unchanged, and the miss stands in signoff/pending.

### 6.8 No operating point with the AND-OR phase selection

Once phasesel formed F4 in one AND-OR gate, the window run's operating point failed at tt, with source stepping and gmin stepping both failing (schematic). A nodeset on the AND-OR node and F4 did not help. Setting the two by `.ic` to their reset levels (VDD and ground), beside the nodesets of the dividers, gave an operating point at tt, ss_hot and ff_cold (hand runs of the window deck), and the CI run then read 512 at every corner.

## 7 Tests

The readings and the drive's helpers are tested by tests/monitor.test.tcl on synthetic runs. The known answers are 10 gated edges in a window of 10 falling edges, 8 where a count of rising edges would give 9, 9 with I and IB swapped, 512 in a long window, and ripple and logic readings of 10, 17, 16 (wraps alone), 512 and 8193. A ripple3 that misses an edge reads one low. The margin picks the nearer EN edge with either edge nearer. The fit reads 0.400 V through uneven steps and 0.250 V at eight samples a period, and the tuning factor is 1.0548 at eight steps a period. The fixture codes of band 10 and the order of the fine pins (T6 to T0, then F3 to F0) are checked. The band choice is checked with even and uneven band steps, at the top end, and for the nearer of two bands on either side. A run without a window, with two windows, with a window that never closes, with a table that ends early, without DONE, with a bit at mid-level, a missing column, a garbled or missing table, too few samples, a band below the one under it and a frequency that is not a number must each fail, and do.

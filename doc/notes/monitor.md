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

The figures below come from `signoff sim signoff/bulvane.toml monitor --corner CORNER --out build/signoff-sim-CORNER` on the schematic netlists of every block, with no layout extracted. They are given in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| count | 512 | 512 | 512 |
| edges | 512 | 512 | 512 |
| ripple_reading | 512 | 512 | 512 |
| count_error | 0 | 0 | 0 |
| gate_margin_ps | 96.2 | 48.6 | 382.8 |
| band | 10 | 12 | 7 |
| band_ghz | 4.0126 | 3.9835 | 4.0123 |
| Fixture runs for the band | 2 | 3 | 2 |
| oscillator_swing_v | 0.5266 | 0.4880 | 0.5543 |
| drive_swing_v | 0.5286 | 0.4889 | 0.5494 |
| Time points of the window run | 18,753 | 18,481 | 20,755 |
| CPU of the whole bench (min) | 10.1 | 8.5 | 12.8 |
| Wall time of the whole bench (min) | 15.5 | 10.3 | 15.9 |

The CPU times are the user time of signoff sim and the ngspice runs under it, measured with /usr/bin/time, and the wall times are the gap between command.log.cmd and command.log. ss_hot and ff_cold ran at once, tt on its own, each while other simulations shared the machine. The three corners took 31.4 minutes of CPU in all.

An earlier set of runs started the dividers by `.ic` (section 6.3). It read 512 at tt and ss_hot as well, with gate margins of 348.7 and 299.6 ps, so the margin moves with the state in which the dividers start.

## 5 Run Time

The run is bounded by its length and by the cost of a time point. The window alone is 512 ns, and the run is 546 ns. Near 30 ps, the largest mean step that the truncation error allows here, that is about 18,800 points. Each point costs about 30 ms, about five Newton iterations over some 410 PSP devices, so the window run takes 8 to 12 minutes of CPU and the fixture and calibration runs under one more. The budget of 4 minutes a corner is out of reach with the divider and ripple3 on transistors for the whole window.

A larger limit on the step does not help, as the profile in the following table shows. It was taken at tt by hand on the schematic. The decks without the logic held the divider, ripple3 and the bias from the prescaler bench's parts, with a fixed drive and 20 ns of run. The decks with the logic were the bench's own deck for W = 4 cut to 40 ns, before the reading, with the tank tuned for 41.7 ps. In the decks without the logic EN was opened at 3 ns, and the count was right when the bits of ripple3 at the end matched the rising edges of I after EN.

| Deck | Limit of the step (ps) | Points | CPU (s) | Count |
|------|------------------------|--------|---------|-------|
| no logic, 20 ns | 5 | 4056 | 73 | right |
| no logic, 20 ns | 10 | 2057 | 49 | right |
| no logic, 20 ns | 20 | 1063 | 29 | right |
| no logic, 20 ns | 40 | 698 | 27 | right |
| logic, 40 ns, xtrtol 7 | 25 | 1691 | 49 | not read |
| logic, 40 ns, xtrtol 7 | 31.25 | 1423 | 45 | not read |
| logic, 40 ns, xtrtol 7 | 41.7 | 1609 | 47 | not read |
| logic, 40 ns, xtrtol 40 | 41.7 | aborted at 10.6 ns | | |

Above 40 ps each point needs more Newton iterations (4.6 a point at a limit of 40 ps and 6.3 at 60 ps, without the logic and with trtol raised so that the limit held), so the cost per simulated nanosecond stays near 0.9 s without the logic and 1.1 s with it, however large the limit. The CPU times of the profile moved by up to 25% with the load of the machine. The bench uses a limit of 31.25 ps (eight steps an input period), where the steps are nearly even, so the tank's tuning for the step (section 6.2) holds.

## 6 Failures Met

### 6.1 XSPICE lowered the truncation tolerance

The first run with the logic (tt, W = 4) took a mean step of 12 ps against the 41.7 ps allowed, and the whole bench took 174 s of CPU with a window run of 66 ns. ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in the log). The deck now sets the control variable `xtrtol` to 7, the default of a deck without them. With `xtrtol` at 40 the run diverged and aborted at 10.6 ns.

### 6.2 The trapezoidal rule detuned the tank

At large steps the trapezoidal rule places the tank's resonance lower by a factor of tan(x)/x, with x = π·f·h, which is 9% at 4 GHz and 41.7 ps. The drive at 4.000 GHz then lay well off the tank's peak. In the profile without the logic the differential amplitude fell from 0.97 V at 5 ps to 0.46 V at 41.7 ps and 0.24 V at 62.5 ps, and at 62.5 ps I no longer ran at a quarter of the input in a 60 ns run. The tank capacitor is now tuned to the frequency that the rule maps onto 4.000 GHz at the run's limit of the step, and the drive current is calibrated by runs of the tank with div2fast, div2ms and the bias at that same step, until the fitted fundamental lies within 2% of the oscillator's swing. The fundamental is fitted by least squares at the known frequency, because eight samples a period miss the peaks. In the W = 4 run, whose step had been cut to 12 ps by 6.1, the drive reached only 0.335 V a side against 0.526 V, because a tank tuned for one step is detuned at another. With `xtrtol` restored the steps are nearly even and the drive lies within 0.4% of the target at tt, 0.2% at ss_hot and 0.9% at ff_cold.

### 6.3 The operating point failed at ff_cold

At ff_cold the operating point of the window run did not converge. Source stepping failed, and the transient operating point then ran for 12 minutes without progress before the run was stopped. The deck without its XSPICE devices converged by source stepping, and adding a single adc bridge with an open output made it fail again. The cause was the `.ic` lines that start the dividers from opposite states, as in the prescaler bench. Removed, the deck with the bridge converged. The window run now gives the dividers those start values by `.nodeset`, and they still start, with I at 1 GHz within 2 ns at ff_cold.

### 6.4 Oscillator readings at 2 ps

The fixture runs took 26 s of CPU each at a 2 ps step, so two or three of them cost about a tenth of the bench. At 4 ps the reading lay 2.4 MHz lower at tt (4.0126 against 4.0150 GHz in band 10) and the swing was unchanged to 0.001 V, at 60% of the cost. Both errors are far below a band step of 35 to 45 MHz.

## 7 Tests

The readings and the drive's helpers are tested by tests/monitor.test.tcl on synthetic runs. The known answers are 10 gated edges in a window of 10 falling edges, 8 where a count of rising edges would give 9, 9 with I and IB swapped, 512 in a long window, and ripple and logic readings of 10, 17, 16 (wraps alone), 512 and 8193. A ripple3 that misses an edge reads one low. The margin picks the nearer EN edge with either edge nearer. The fit reads 0.400 V through uneven steps and 0.250 V at eight samples a period, and the tuning factor is 1.0548 at eight steps a period. The band choice is checked with even and uneven band steps, at the top end, and for the nearer of two bands on either side. A run without a window, with two windows, with a window that never closes, with a table that ends early, without DONE, with a bit at mid-level, a missing column, a garbled or missing table, too few samples, a band below the one under it and a frequency that is not a number must each fail, and do.

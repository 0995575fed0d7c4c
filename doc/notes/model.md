# Loop model notes

## 1 Design

The loop model is a phase-domain plant (model/oscillator.py, divider.py, detector.py, loop.py) closed around the logic itself: every closed-loop run drives the RTL `ctrl` in Icarus through cocotb (model/closed_loop.py), one reference cycle a step. Its parameters are fitted at each corner from transients of the blocks' schematic netlists, which the model bench (benches/model.py) runs itself through the sign-off header and netlist of that corner. Every figure below therefore comes from the model, fitted from the schematic at the corner, and names the run that made it.

The bench runs in three stages, each timed in CPU seconds, ngspice and the logic simulator included:

1. measure: ngspice transients and noise analyses of the blocks (benches/lib/model_measure.py, decks from benches/lib/model_decks.py), at most two at once.
2. fit: the model's parameters (model/fit.py, model/noise.py, benches/lib/model_loop.py).
3. model: closed-loop runs with the logic and the figures read from them (model/measures.py, model/spur.py).

## 2 Equations

### 2.1 Oscillator

The frequency of a set of codes is

    f = f_B + (f_B / f_ref)^3 (T[fine] + q Q + d D + u P + p P0 PW)

with f_B the band's frequency at fine code 0, T the table of the 128 fine codes, q, d, u and p the weights of a quarter-step cell, the dither cell, a proportional unit and the pulsed unit, all read at the reference band f_ref. The codes of REF edge k reach the banks a code delay after the edge, and the frequency then approaches its target with one lag:

    f(t) = f_T + (f_0 - f_T) exp(-(t - t_0) / tau)

The oscillator's own noise enters as a seeded phase step each reference cycle.

### 2.2 Divider and detector

N = 4P + S. At each phase step the F4 period deviates by the step's deviation d_j (j counted from the restart), so DIV moves by the running sum of the deviations. At N = 32 every DIV period holds all four steps, and at N = 31 the sum repeats every four periods. The detector samples DIV at the REF edge moved by its offset, with a gray zone, a white timing noise and a seeded sequence of sampling offsets (slow noise, or a phase modulation of REF).

### 2.3 Phase noise

A current i(t) injected where the sensitivity is h(x) (rad/C) moves the phase by dphi/dt = h(w0 t) i(t) (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", Section III). With the density S(x, f) of each current at the bias point of phase x, the frequency noise in (rad/s)^2/Hz is

    S_w    = mean_x h_tank(x)^2 S_tank(x, f0) + mean_x h_tail(x)^2 S_tail(x, 2 f0)
    S_b(f) = [mean_x h_tank(x) sqrt(S_tank(x, f) - S_tank(x, f0))]^2 + (2 pi K)^2 mean_x S_tail(x, f)
    L(f)   = (S_w + S_b(f)) / (2 (2 pi f)^2)

where h_tank is the sensitivity to charge moved across the tank, h_tail that to charge put into the tail node, and K (Hz/A) the pushing of the oscillator by the tail current. The first term of S_b takes every bias point's noise with one sign.

## 3 Fits

The parameters come from the runs listed in the following table. Each run is a transient or a noise analysis of the schematic at the corner.

| Parameter | Run | Method |
|-----------|-----|--------|
| Band line | survey_4_64, survey_12_64 (loaded fixture, DC codes, 3.5 ns) | 1/f^2 linear in the band code through the two readings from 1.5 ns |
| Mean fine step | survey_12_32 against survey_12_64 | difference over 32 codes, scaled to the lock band by f^3 |
| Lock band and code | survey line | placed before the oscillator run, while the model's own lock code follows from the fitted table |
| Absolute frequency, local fine steps, cells, delays, lags, pushing | oscillator (loaded fixture, one transient) | phase at each zero crossing of LP - LN, and each code change fitted on its own window with a delayed one-pole step, a quadratic baseline and the offset of falling crossings |
| Impulse sensitivities of tank and tail | oscillator, 24 kicks of 4 fC across the tank and 24 into the tail node, with the codes held | the phase steps of each set tied to a Fourier series of five harmonics in the kick's phase, fitted with the held codes' frequency and a settling term |
| Detector kickback on the tank | oscillator, REF and DIV edges of the detector with its loop loads on the fixture's supplies | phase steps at the REF rise, REF fall and DIV fall |
| Detector offset, hysteresis, gray zone | detector (bbpd with refbuf, the counters' restart flop and output pair, 50 cycles) | 15-cycle binary search on EARLY over +-128 ps, then slides of 0.25 ps a cycle over +-2 ps, later and earlier, with the offsets read at the pins |
| Detector and reference timing noise | stage_* (one a stage of refbuf, bbpd's input paths and the counters' output pair) | `.noise` of each stage held at its switching point, integrated over 1 kHz to 100 GHz, over the stage's edge slope in the oscillator run, with the a/f part kept as slow wander |
| F4 pattern at N = 31 | calibration, divider (prescaler, counters and monitor load driven from the coil at 3.875 GHz with the swing of its band) | step deviations solved from the deviation of whole DIV periods, over four DIV periods |
| Oscillator noise currents | osc_noise (fixture at the lock codes, LP, LN and the tail held at 16 bias points of one cycle) | `.noise` of the differential tank current and of the tail current, the core pair's share taken out of the tail's |

The code delay is the top cell's REF-to-bridge delay (logic input inverter, adc bridge, restore, d_cosim and half the dac edge, 156 ps) plus the fitted delay of the cells, and the code lag that of the cells, which the final gear moves. The fine bank's own delay and lag are printed beside them.

## 4 Figures

Each figure that the bench prints for the specification is made as listed in the following table.

| Figure | Runs | Reading |
|--------|------|---------|
| dj_pp_ps | 96 noiseless runs: N = 32 and 31, eight fractional codes (the target placed 1/16 to 15/16 of the step above the lock code by moving every band), start phases -10 and +10 ps, and the step at the lock code as measured, 0.5 and 1.5 mean steps | peak-to-peak of the output's time error over the last 1024 cycles, all in gear 3, worst run, plus the sawtooth of the detector kicks |
| ref_spur_dbc | the code sequences of the runs with the measured table | excess phase of the oscillator from the codes, PW windows, weights, delay, lag and kicks, line at 125 MHz, worst run |
| rj_rms_ps | one run at N = 32 with the device noise as seeded sequences (2048 + 65536 cycles) | Welch density of the output's time error from 10 kHz to 62.5 MHz, and the free-running oscillator from 62.5 to 100 MHz |
| lock_time_us | eight cold starts at N = 32, start phases within +-0.5 ns and band tables moved within half a band step, fixed seeds | first cycle with lock, slowest run |
| bandwidth_mhz | the noise run again with nine tones of 0.1 ps of REF phase modulation at the detector, 0.25 to 12 MHz | transfer from the difference of the two outputs over the last 32768 cycles, -3 dB point past any peak |

N = 32 starts from the lock band and code in gear 2, which pulls in the start phase before the final gear. A write to S restarts the band search, so N = 31 starts cold. A run that leaves the final gear within its window is counted in `dj_runs_out_of_gear`, a cold start without lock in `lock_runs_unlocked`.

rj_rms_ps is an estimate from device noise, as the specification allows: ngspice has no periodic noise analysis and its devices are silent in transient. It holds the loop's own deterministic wander too, so it bounds the random part from above.

## 5 Results

The figures below come from `signoff sim signoff/bulvane.toml model --corner CORNER --samples 0` at each corner (model, fitted from the schematic at the corner, with the current cells: the binary fine bank F6..F0 and the arbiter detector). The fitted parameters are given in the following table.

| Parameter | tt | ss_hot | ff_cold |
|-----------|----|--------|---------|
| Band step at the lock band (MHz) | 42.45 | 47.40 | 37.36 |
| Mean fine step (MHz) | 0.887 | 0.759 | 1.029 |
| Lock band and code of the oscillator run | 10, 47 | 12, 83 | 7, 48 |
| Local fine steps, smallest and largest (MHz), not settled (section 7.14) | -7.77, 4.01 | -2.66, 1.56 | -3.88, 0.98 |
| Quarter-step cell, dither cell, unit, pulsed unit (MHz) | 0.282, 0.281, 0.279, 0.212 | 0.227, 0.238, 0.229, 0.218 | 0.285, 0.302, 0.276, 0.216 |
| Code delay and lag of the cells (ns) | 0.228, 0.301 | 0.250, 0.301 | 0.216, 0.260 |
| Delay and lag of the fine bank (ns) | 0.164, 0.812 | 0.208, 0.901 | 0.233, 1.154 |
| Largest fit residual (fs), changes not settled in their dwell | 8.42, 1 | 9.17, 1 | 11.20, 2 |
| Detector offset, hysteresis, gray zone (ps) | -0.352, 0.055, 0 | -0.318, -0.102, 0.307 | 0.008, 0.006, 0 |
| Detector timing noise, white (fs rms) | 249 | 397 | 153 |
| F4 step deviations at N = 31 (ps) | -0.42, 0.43, -0.40, 0.39 | -0.55, 0.59, -0.53, 0.49 | -0.28, 0.26, -0.28, 0.30 |
| F4 spread (ps) | 0.85 | 1.14 | 0.59 |
| Kicks on the tank at REF rise, REF fall, DIV fall (fs) | 14.0, -0.3, -2.9 | 2.3, -1.5, 2.8 | 11.2, 1.4, 0.2 |
| Pushing by the tail current (MHz/mA) | 6.0 | 6.3 | 6.6 |
| Sensitivity rms, tank and tail (rad/fC) | 7.3e-4, 2.3e-4 | 7.2e-4, 1.9e-4 | 6.7e-4, 2.2e-4 |
| L(1 MHz), free running (dBc/Hz) | -104.6 | -104.0 | -104.3 |

The figures of the specification's rows are given in the following table.

| Figure | tt | ss_hot | ff_cold | Limit |
|--------|----|--------|---------|-------|
| dj_pp_ps | 10580 | 14920 | 6.74 | at most 8 |
| dj runs out of the final gear, of 96 | 9 | 3 | 0 | 0 (project row) |
| ref_spur_dbc | -75.6 | -77.2 | -76.2 | at most -40 |
| rj_rms_ps | 498.5 | 11.6 | 986.6 | at most 1.5 |
| lock_time_us | 8.63 | 8.89 | 11.42 | at most 10 |
| bandwidth_mhz | not decided | not decided | not decided | 1.5 to 2.5, stretch |

At tt and ss_hot the dj runs that leave the final gear do so with the fine table fitted across the current bank's carries (section 7.14). At every corner the run with device noise leaves the final gear (section 7.15), so rj holds the wander of a loop out of lock and no bandwidth is decided. ff_cold misses the lock time with the slowest of eight cold starts (start phase -473 ps, band table 5.2 MHz high).

The same tt fit with a fine table of mean steps in place of the local steps (the model stage run by hand on the files of an earlier run of the bench at tt, outside the bench) gave dj_pp_ps 4.33 with every run in the final gear, ref_spur_dbc -75.8, lock_time_us 9.91, and again lost lock in the noise run. It shows the runs, not a figure of the design.

The phase noise by source at tt is shown in the following figure (doc/phase_noise_tt.png, made by scripts/plot_phase_noise.py from the folder of a second tt run, which gave the same figures). The closed loop lies above the free-running oscillator because the loop left the final gear.

![Phase noise at tt](../phase_noise_tt.png)

## 6 Cost

The CPU time of each run, measured by the bench itself (getrusage of the bench and of every child it waited for), is given in the following table, in seconds. With two runs at once a corner took 8 to 10 minutes of wall time.

| Stage or run | tt | ss_hot | ff_cold |
|--------------|----|--------|---------|
| survey, three runs | 55 | 56 | 65 |
| oscillator (44 ns at 2 ps) | 282 | 287 | 320 |
| detector search and slides (50 cycles) | 47 | 46 | 50 |
| detector path stages (eight runs) and the bench's own work | 17 | 16 | 17 |
| calibration and divider (50.5 ns at 35 steps an input period) | 124 | 112 | 146 |
| oscillator noise, 16 bias points | 26 | 24 | 29 |
| measure, in all | 551 | 541 | 628 |
| model, closed-loop runs with the logic (139 scenarios) | 135 | 135 | 141 |
| whole bench | 686 | 676 | 769 |

That is 11 to 13 core-minutes a corner, against the 4 aimed at. The oscillator run is long because the current fine bank settles over nanoseconds: it starts with 8 ns of settling and holds each fine code and the tail step for 4 ns (SETTLE and FINE_DWELL in benches/lib/model_measure.py). A bank that settles within a few hundred picoseconds allows 2.5 ns and 1.5 ns, which cuts the run to about 27 ns and some 180 s. The F4 pattern needs four whole DIV periods after the restart, and the model stage some 200,000 cycles of the logic, of which the dj sweep takes two thirds.

## 7 Failures met

### 7.1 Start-up settling taken for code steps
The first oscillator run fitted every state at once, with one exponential for the settling of the bank nodes after the start. That settling ran on for more than 10 ns with more than one time constant, and the quarter-step cells came out between -2.2 and +5.6 MHz at tt. Two exponentials put the cells at 0.25 to 0.29 MHz, but one change that the model did not follow (a carry of the fine bank) still moved every other state through the shared terms. Each change is now fitted on its own window, with a quadratic baseline and the settling of the changes before it taken out.

### 7.2 Kicks that follow the phase between crossings
With one free phase step a kick, the 48 charge kicks could take up any phase between zero crossings, and they absorbed the code steps that overlapped them. Each kick moves the phase by about 0.1 ps, more than a quarter-step cell does within a dwell. The kicks now come after the code changes with the codes held, and the steps of each set are tied to a Fourier series in the kick's phase.

### 7.3 Least squares stopped short
The delays and lags were searched in seconds, where the solver's steps were some 1e-18, and it stopped with a residual of 1 fs on an exact synthetic record, 2% off in the step. The search runs in nanoseconds.

### 7.4 A variable that overwrote EARLY
In the detector's search, `let early = v(early)[...]` replaced the node vector itself in the plot, and the table held NaN from the first cycle. The variable is named `decision`.

### 7.5 Noise plots numbered out of turn
After two DC sweeps the first noise analysis left its spectrum in plot noise2, not noise1, so a table written by plot name failed. Each table is now written from the plot before the one that the analysis leaves current.

### 7.6 Path noise counted through the gain of later stages
Holding a whole input path at one level gave 1 ps of timing noise for refbuf and 10 ps for the DIVB path, because the first stage's noise reached the last node with the gain of every stage after it. Each stage is now held at its own switching point by a source on its input, and its noise is taken over its own edge slope. At tt the decision's noise then came to 249 fs.

### 7.7 Mean fine step from a far code
A last state 32 fine codes away gave the mean step, but the large step of the current fine bank settled over several nanoseconds into the kicks that followed, and the fit's residual rose to 66 fs. The mean step comes from a third survey run (band 12 at fine code 32).

### 7.8 Tail noise with the core pair's in it
With LP, LN and the tail node held, the pair's drain noise reaches the held tail node too, though on chip the tail is a current source and that noise circulates through the tank. The pair's share is taken out of the tail current's noise from the per-device densities of ngspice's summary. At 1 kHz at tt the tail current's noise is 24 nA/sqrt(Hz), mostly from the bias cell's devices mirrored 80 times, and the pair's share is 3 nA/sqrt(Hz) a device.

### 7.9 The dc term of fast kicks for the tail's slow noise
The tail kicks are fitted as phase steps within about 0.3 ns, while a change of the tail current moves the frequency also through the banks' bias nodes over nanoseconds. A step of 40 uA into the tail node now gives the pushing directly: 6.0 MHz/mA at tt from the fit, against 8.5 MHz/mA read by eye from the frequency 3.5 ns after the step, where part of the slow response is still running.

### 7.10 F4 periods that spill past the step
At tt the F4 periods without a step spread by 3.1 ps, because part of a step's deviation moves the next F4 edge. DIV takes one F4 edge a period, so the step deviations are now solved from the deviation of whole DIV periods, which DIV sees. Per-step deviations read from single F4 periods are kept as a check.

### 7.11 Too few whole DIV periods at ff_cold
At ff_cold the first two DIV periods after the restart held steps out of the pattern, so a run of five periods gave three whole ones and the bench stopped. The run now holds six periods (50.5 ns).

### 7.12 The arbiter detector's threshold outside the search
With the arbiter detector the DIV source at the old alignment put DIV 45 ps after REF at the pins, outside the search of +-32 ps. The search spans +-128 ps in 15 cycles.

### 7.13 The detector's search off by more than its slides
At ss_hot the binary search alternated its decisions to the end, and DIV's delay to the pins moved with the last decision by up to 1 ps, so the search settled 0.5 ps or more from the threshold of a slide. The slides of +-0.5 ps then started past it, and the bench stopped. The slides now span +-2 ps in steps of 0.25 ps.

### 7.14 The current fine bank does not follow a one-pole step
At tt the lock code of the survey is 47, so the local steps cross the 47-to-48 carry. Across it the frequency first moves against the step and then settles over 3 to 4 ns, which no delayed one-pole step follows. The local steps came out between -7.8 and +4.0 MHz, and with that table most dj runs at N = 32 left the final gear. This is the current bank's settling (dco: design failures, sections 6 and 8), not fixed here. The rows `model_fit` and `model_fit_settled` hold it, and the local steps are taken again on the repaired bank.

### 7.15 Lock lost under the oscillator's own noise
With the device noise as seeded sequences the loop left the final gear at tt, with the measured fine table and with a plain one alike, while the same run with only the detector's noise held lock with 0.40 ps rms of phase error. The tail current's noise through the pushing gives L(f) of -49, -78 and -105 dBc/Hz at 10 kHz, 100 kHz and 1 MHz, against a final gear whose pulsed unit corrects about 0.07 ps a cycle. This is a finding on the oscillator and its bias (the tail mirror carries the bias cell's noise 80 times, unfiltered), not fixed here. The row `model_rj_held` holds it, and rj stands in signoff/pending.

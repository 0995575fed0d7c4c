# Loop model notes

## 1 Design

The loop model is a phase-domain plant (model/oscillator.py, divider.py, detector.py, loop.py) closed around the logic itself. Every closed-loop run drives the RTL `ctrl` in Icarus through cocotb (model/closed_loop.py), one reference cycle a step. The plant's parameters are fitted at each corner from transients and noise analyses of the blocks' schematic netlists, which the model bench (benches/model.py) runs itself through the sign-off header and netlist of that corner. Every figure below therefore comes from the model, fitted from the schematic at the corner, and names the run that made it.

The bench runs in three stages, each timed in CPU seconds, ngspice and the logic simulator included:

1. measure: ngspice transients and noise analyses of the blocks, one at a time (benches/lib/model_measure.py, decks from benches/lib/model_decks.py).
2. fit: the model's parameters (model/fit.py, model/noise.py, benches/lib/model_loop.py).
3. model: closed-loop runs with the logic and the figures read from them (model/measures.py, model/spur.py).

The ngspice runs of the measure stage are listed in the following table.

| Run | Circuit | Length and step | Gives |
|-----|---------|-----------------|-------|
| survey_4, survey_12 | loaded oscillator fixture (benches/osc_fixture.spice), band 4 at fine code 64, band 12 at 64 and then 32 | 2.6 and 4.2 ns at 4 ps | band line, mean fine step, swing, tail level and start kick |
| oscillator | loaded fixture at the lock band, with the detector and its loop loads on the same supplies | 23.0 ns at 2 ps | absolute frequency, local fine steps, cells, delays and lags, pushing, impulse sensitivities, kickback, bias points, edge slopes |
| calibration, divider | prescaler, counters and the monitor's input stages, driven from the coil at 3.875 GHz with the swing of its band | 3 ns, then 49.9 ns at 25 steps an input period | F4 step pattern at N = 31 |
| detector | refbuf and bbpd with their loop loads | 33 reference cycles, maximum step 50 ps | polarity, offset, hysteresis, gray zone |
| stage_* | one stage of the detector's input paths, held at its switching point | DC sweep and `.noise` | timing noise of the decision |
| osc_noise | fixture at the lock codes, LP, LN and the tail held at 8 bias points of one cycle | `.noise` | noise currents of the tank and the tail |

The detector run first moves the DIV source 120 ps early and then 120 ps late, which gives the detector's polarity, and its search and slides take EARLY with that polarity. The model's detector answers with the polarity measured, so a detector that answers the wrong way round reaches the model as a loop with positive feedback, and the bench still prints every row (section 8).

## 2 Equations

### 2.1 Oscillator

The frequency of a set of codes is

    f = f_B + (f_B / f_ref)^3 (T[fine] + q Q + d D + u P + p P0 PW)

with f_B the band's frequency at fine code 0, T the table of the 128 fine codes, q, d, u and p the weights of a quarter-step cell, the dither cell, a proportional unit and the pulsed unit, all read at the reference band f_ref. The codes of REF edge k reach the banks a code delay after the edge, and the frequency then approaches its target with one lag:

    f(t) = f_T + (f_0 - f_T) exp(-(t - t_0) / tau)

The oscillator's own noise enters as a seeded phase step each reference cycle. The plant takes every code from the logic as the logic drives it, so gear 3's one-sided step (P0 on a late decision only, with P7 to P1 held) is carried as it is.

### 2.2 Divider and detector

N = 4P + S. At each phase step the F4 period deviates by the step's deviation d_j (j counted from the restart), so DIV moves by the running sum of the deviations. At N = 32 every DIV period holds all four steps, and at N = 31 the sum repeats every four periods. With every deviation within a spread s, the running sum moves DIV by at most s peak to peak, which two adjacent steps at +s/2 and two at -s/2 reach (model/divider.py, worst_pattern). The detector samples DIV at the REF edge moved by its offset, with a gray zone, a white timing noise and a seeded sequence of sampling offsets (slow noise, or a phase modulation of REF).

### 2.3 Phase noise

A current i(t) injected where the sensitivity is h(x) (rad/C) moves the phase by dphi/dt = h(w0 t) i(t) (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", Section III). With the density S(x, f) of each current at the bias point of phase x, the frequency noise in (rad/s)^2/Hz is

    S_w    = mean_x h_tank(x)^2 S_tank(x, f0) + mean_x h_tail(x)^2 S_tail(x, 2 f0)
    S_b(f) = [mean_x h_tank(x) sqrt(S_tank(x, f) - S_tank(x, f0))]^2 + (2 pi K)^2 mean_x S_tail(x, f)
    L(f)   = (S_w + S_b(f)) / (2 (2 pi f)^2)

where h_tank is the sensitivity to charge moved across the tank, h_tail that to charge put into the tail node, and K (Hz/A) the pushing of the oscillator by the tail current. The first term of S_b takes every bias point's noise with one sign.

## 3 Fits

The parameters come from the runs listed in the following table.

| Parameter | Run | Method |
|-----------|-----|--------|
| Band line | survey_4, survey_12 | 1/f^2 linear in the band code through the readings at fine code 64 |
| Mean fine step | survey_12 | difference of fine codes 64 and 32, scaled to the lock band by f^3 |
| Survey readings | survey_4, survey_12 | rising crossings from 1.5 ns, or 0.6 ns after the code change, each reading f corrected to tan(pi f h) / (pi h) for the trapezoidal rule at the step h |
| Tail start and kick of the oscillator run | survey_4, survey_12 | mean of the tail in the reading window, and the kick scaled so that the first swing lies 3 % above the settled one, as in the osc bench, linear in frequency between the bands |
| Absolute frequency, local fine steps, cells, delays, lags, pushing | oscillator | phase at each zero crossing of LP - LN, each code change fitted on its own window with a delayed one-pole step, a quadratic baseline and the offset of falling crossings |
| Fine changes that turn some cells on and others off | oscillator | two delayed one-pole ramps with their own delays and lags, whose sum is the step |
| Impulse sensitivities of tank and tail | oscillator, 12 kicks of 0.5 fC across the tank and then 12 into the tail node, one a period with the phase stepped by 5/12 of a cycle, with the codes held | the phase steps of each set tied to a Fourier series of five harmonics in the kick's phase, fitted with the held codes' frequency and two settling terms |
| Detector kickback on the tank | oscillator, REF and DIV edges of the detector with its loop loads on the fixture's supplies | phase steps at the REF rise, REF fall and DIV fall, which the integrator makes (section 7.27) |
| Detector polarity, offset, hysteresis, gray zone | detector | two probes that move the DIV source by -120 and +120 ps, an 11-cycle binary search on EARLY over +-128 ps, then slides of 0.5 ps a cycle over +-2 ps, later and earlier, with the offsets read at the pins |
| Detector and reference timing noise | stage_* | `.noise` of each stage held at its switching point, integrated over 1 kHz to 100 GHz, over the stage's edge slope in the oscillator run, with the a/f part kept as slow wander |
| F4 pattern at N = 31 | calibration, divider | step deviations solved from the deviation of whole DIV periods, over four DIV periods |
| Oscillator noise currents | osc_noise | `.noise` of the differential tank current and of the tail current, the core pair's share taken out of the tail's |

The fine code is held 1 ns at each step and 1.5 ns at the last, and each cell, the pulsed unit and the tail step 1.5 ns. The fit window of a code change starts 0.1 ns after the change before it, or 0.5 ns after a split change, and ends at the next change. Its delay is bounded by 0.3 ns and its lag by the dwell, and the search starts from several delays and keeps the best. The lag of a split change is that of one ramp that leaves the same share of the step unsettled at the end of the dwell. The code delay is the top cell's REF-to-bridge delay (logic input inverter, adc bridge, restore, d_cosim and half the dac edge, 156 ps) plus the fitted delay of the cells, and the code lag that of the cells, which the final gear moves. The fine bank's own delay and lag are printed beside them.

## 4 Figures

Each figure that the bench prints for the specification is made as listed in the following table.

| Figure | Runs | Reading |
|--------|------|---------|
| dj_pp_ps | 44 noiseless runs, listed below | peak-to-peak of the output's time error over the last 1024 of 1400 cycles, all in gear 3, worst run, plus the sawtooth of the detector kicks |
| ref_spur_dbc | the code sequences of the dj runs with the measured table and F4 pattern | excess phase of the oscillator from the codes, PW windows, weights, delay, lag and kicks, line at 125 MHz, worst run |
| rj_rms_ps | one run at N = 32 with the device noise as seeded sequences (2048 + 32768 cycles) | Welch density of the output's time error from 10 kHz to 62.5 MHz, and the free-running oscillator from 62.5 to 100 MHz |
| lock_time_us | eight cold starts at N = 32, start phases within +-0.5 ns and band tables moved within half a band step, fixed seeds | first cycle with lock, slowest run |
| bandwidth_mhz | the noise run's first 2048 + 16384 cycles again with nine tones of 0.1 ps of REF phase modulation at the detector, 0.25 to 12 MHz | transfer from the difference of the two outputs over the 16384 cycles, -3 dB point past any peak |

The dj runs are listed in the following table. Each runs at N = 32 and at N = 31, and every run starts from the lock band and code in gear 2, N = 31 through the swallow strap (preset S = 3), since a write to S would restart the band search. A fractional code places the target that fraction of the step above the lock code, by moving every band.

| Runs at each N | Fractional codes | Start phase | Step at the lock code | F4 pattern |
|----------------|------------------|-------------|-----------------------|------------|
| 8 | 1/16 to 15/16 in steps of 1/8 | +10 ps | measured | measured |
| 4 | 1/16, 5/16, 9/16, 13/16 | -10 ps | measured | measured |
| 4 | the same four | +10 ps | 0.5 mean steps | measured |
| 4 | the same four | +10 ps | 1.5 mean steps | measured |
| 4, at N = 31 only | the same four | +10 ps | measured | worst within the spread bound |

The steps of 0.5 and 1.5 mean steps are the bounds of the project rows on the worst step of the fine range (fine_step_low and fine_step_high, with their mismatch rows). The spread bound is 1.0 ps, the quadrature line of the jitter budget (Bulvane Architecture, section 6). The prescaler's own row on f4_spread_ps is not in the configuration yet, so the bound is held as F4_SPREAD_BOUND in benches/lib/model_loop.py until it is. A run that leaves the final gear within its window is counted in `dj_runs_out_of_gear` or `rj_runs_out_of_gear`, a cold start without lock in `lock_runs_unlocked`. For every run that leaves, the bench prints the cycle and the reason read from its trace: a loss of lock by sign windows (with the last four window sums), by an end of the integral or by the lock reading, a fall-back to gear 2, or a final gear first reached inside the record.

rj_rms_ps is an estimate from device noise, as the specification allows: ngspice has no periodic noise analysis and its devices are silent in transient. It holds the loop's own deterministic wander too, so it bounds the random part from above.

## 5 Results

The figures below come from `signoff sim signoff/bulvane.toml model --corner CORNER --samples 0 --out build/model-CORNER` at each corner, run on the schematic netlists with the segmented fine bank (ports T6..T0 and F3..F0), the present logic and the dcocore whose tail mirror is not filtered. They are model figures, fitted from the schematic at the corner. The fitted parameters are given in the following table.

| Parameter | tt | ss_hot | ff_cold |
|-----------|----|--------|---------|
| Band step at the lock band (MHz) | 41.29 | 46.98 | 36.92 |
| Mean fine step (MHz) | 0.833 | 0.798 | 0.862 |
| Lock band and code of the oscillator run | 9, 80 | 12, 86 | 6, 52 |
| Local fine steps from code - 2 to code + 2, smallest and largest (MHz) | 0.863, 0.911 | 0.623, 0.867 | 0.911, 0.960 |
| Quarter-step cell, dither cell, unit, pulsed unit (MHz) | 0.282, 0.257, 0.258, 0.288 | 0.268, 0.266, 0.298, 0.265 | 0.326, 0.310, 0.308, 0.319 |
| Code delay and lag of the cells (ns) | 0.223, 0.002 | 0.271, 0.040 | 0.156, 0.003 |
| Delay and lag of the fine bank (ns) | 0.281, 0.037 | 0.305, 0.053 | 0.219, 0.103 |
| Largest fit residual (fs), changes not settled in their dwell | 1.89, 0 | 1.68, 0 | 1.70, 0 |
| Detector polarity, offset, hysteresis, gray zone (ps) | +1, -0.003, -0.102, 0.000 | +1, -0.254, 0.320, 1.079 | +1, -0.114, -0.149, 0.000 |
| Detector timing noise, white (fs rms) | 248 | 397 | 153 |
| F4 step deviations at N = 31 (ps) | -0.07, -0.27, 0.15, 0.20 | -0.14, -0.15, -0.09, 0.38 | -0.07, -0.13, 0.07, 0.13 |
| F4 spread (ps) | 0.467 | 0.525 | 0.265 |
| Kicks on the tank at REF rise, REF fall, DIV fall (fs) | 2.35, 0.75, 1.66 | 2.32, 1.02, 1.16 | 1.96, 0.84, 1.24 |
| Pushing by the tail current (MHz/mA) | 8.45 | 7.39 | 10.12 |
| Sensitivity rms, tank and tail (rad/fC) | 7.1e-04, 2.1e-04 | 8.0e-04, 1.9e-04 | 7.1e-04, 2.0e-04 |
| L(1 MHz), free running (dBc/Hz) | -101.7 | -102.6 | -100.6 |

The figures of the specification's rows are given in the following table.

| Figure | tt | ss_hot | ff_cold | Limit |
|--------|----|--------|---------|-------|
| dj_pp_ps | 1.534 | 1.721 | 2.027 | at most 8 (stretch 4) |
| dj runs out of the final gear, of 44 | 0 | 0 | 0 | 0 (project row) |
| ref_spur_dbc | -74.77 | -75.62 | -74.16 | at most -40 (stretch -45) |
| rj_rms_ps | 47.63 | 2112 | 1349 | at most 1.5 |
| noise runs out of the final gear | 1 | 1 | 1 | 0 (project row) |
| lock_time_us | 6.936 | 7.320 | 6.296 | at most 10 |
| cold starts without lock, of 8 | 0 | 0 | 0 | |
| bandwidth_mhz | not decided | not decided | not decided | 1.5 to 2.5, stretch |

The worst dj run of each kind is given in the following table, before the sawtooth of the kicks is added (ps).

| Runs | tt | ss_hot | ff_cold |
|------|----|--------|---------|
| N = 32, measured table | 1.312 | 1.235 | 1.441 |
| N = 32, 0.5 mean steps at the lock code | 1.201 | 1.592 | 2.023 |
| N = 32, 1.5 mean steps at the lock code | 0.761 | 1.158 | 0.718 |
| N = 31, measured table and F4 pattern | 1.529 | 1.232 | 1.295 |
| N = 31, 0.5 mean steps at the lock code | 1.114 | 1.716 | 1.779 |
| N = 31, 1.5 mean steps at the lock code | 0.794 | 1.196 | 0.807 |
| N = 31, worst F4 pattern within 1.0 ps | 1.103 | 1.150 | 0.818 |

The worst run was at N = 31 with the measured table and F4 pattern at tt (fractional code 15/16), and with half a mean step at the lock code at ss_hot (N = 31, 1/16) and ff_cold (N = 32, 13/16). The worst F4 pattern within the 1.0 ps bound, run at four fractional codes, gave 0.82 to 1.15 ps, against 1.23 to 1.53 ps for the measured pattern over all eight. The F4 spread with mismatch reaches 3.4 to 29 ps in the prescaler bench (five samples at tt, 4.3 GHz), far beyond the bound, and no model run covers it.

At every corner the run with device noise leaves the final gear (section 7.15), so rj holds the wander of a loop out of lock and no bandwidth is decided. The slowest of the eight cold starts locked after 6.30 to 7.32 us at the three corners, with the present logic.

The phase noise by source at tt is shown in the following figure (doc/phase_noise_tt.png, made by scripts/plot_phase_noise.py from the folder of the tt run above). The closed loop lies far above the free-running oscillator because the loop left the final gear.

![Phase noise at tt](../phase_noise_tt.png)

## 6 Cost

### 6.1 CPU of the bench

The bench times itself with getrusage, for its own process and for every ngspice run that it waited for. Its CPU time before and after the change of the noise run (section 6.2) is given in the following table, in seconds. Each column is one run of `signoff sim signoff/bulvane.toml model --corner CORNER --samples 0` on the schematic netlists, at commit 851f6ae (before) and b0c434d (after). Every figure that the two runs printed is the same at each corner (section 6.4).

| Stage or run | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|--------------|-----------|----------|---------------|--------------|----------------|---------------|
| survey, two runs | 15.6 | 13.4 | 17.4 | 13.0 | 13.9 | 14.0 |
| oscillator (23.0 ns at 2 ps) | 82.4 | 95.6 | 90.5 | 91.1 | 79.0 | 97.7 |
| calibration and divider (49.9 ns at 25 steps an input period) | 48.5 | 54.9 | 50.1 | 49.7 | 46.3 | 59.9 |
| detector (33 cycles) | 8.7 | 9.3 | 7.9 | 8.5 | 9.7 | 9.3 |
| detector path stages, eight runs | 7.4 | 8.0 | 9.4 | 8.1 | 9.5 | 6.7 |
| oscillator noise, 8 bias points | 8.8 | 5.7 | 10.6 | 4.7 | 6.9 | 4.4 |
| measure, in all | 174.5 | 190.9 | 188.3 | 177.5 | 170.4 | 195.8 |
| model, closed-loop runs with the logic (58 scenarios, 136,448 cycles) | 27.8 | 26.5 | 33.5 | 25.6 | 28.0 | 25.1 |
| whole bench | 202 | 217 | 222 | 203 | 198 | 221 |

CPU time on this machine depends on how many other simulations share it. Every run shared the 8 cores with one to seven other simulations, and the three runs after the change were made together, so the whole bench moves by up to 20 s either way between the columns although only the noise run changed. The oscillator deck of the tt run took 84 s of CPU alone and 108 to 120 s beside four to six other simulations. In the earlier record of this section, with 8 to 14 other processes, the same run took 224 s and the whole bench 466 to 511 s. The bench therefore takes 3.3 to 3.7 core-minutes a corner on a lightly loaded machine and about 8 beside 8 to 14 other processes, against the 4 aimed at. The oscillator and divider runs take two thirds of it.

### 6.2 Noise run

Every operating point of the noise run, two at each bias point, failed its direct Newton attempt after 100 iterations before source stepping found it. The run now goes straight to source stepping (`noopiter`) and takes 1251 Newton iterations in all against 2871, with spectra that are the same to the last digit. Run side by side four times, the two decks took 7.5 and 5.3 s on average.

### 6.3 Levers measured and not taken

The other levers were measured on the decks of the tt run before the change, one at a time, and each oscillator run was fitted again from the same survey. They are given in the following table, with time points and Newton iterations, which do not depend on the load.

| Change | Time points or iterations | Effect | Taken |
|--------|---------------------------|--------|-------|
| Oscillator run at 4 ps | 6640 points and 23,306 iterations, against 11,899 and 36,148 | cells -0.64 to -1.23 MHz, residual 4.85 fs, five changes not settled (section 7.18) | no |
| Oscillator run at 3 ps | 8287 points, 26,569 iterations | local step at the lock code 2.84 MHz against 0.91 MHz, residual 2.94 fs, one change not settled | no |
| `reltol=2e-3` or `abstol=1e-10` in the oscillator run | 0.7 % and 1.1 % fewer iterations | not fitted | no |
| KLU in the oscillator run | factor time 6.4 s against 9.0 s, of 80 s in the analysis | first local step 1.4 % lower, lag of the fine bank 11.5 ps against 8.4 ps | no |
| Tank and tail kicks 7/12 of a period apart, a set of 7 periods in place of 13 | 10,632 points | tank sensitivity -4.6 %, tail sensitivity +25 % (section 7.28) | no |
| The same, 5/12 of a period apart | 10,170 points | tank -27 %, tail +7.6 % | no |
| Oscillator run without the detector's devices, with the REF and DIV sources kept | 2474 equations against 2758, the same iterations, 16 and 29 % less CPU in two runs side by side | every parameter within 0.6 %, the first local step within 2.3 %, kicks within 0.5 % | no (section 7.27) |
| Detector run at a maximum step of 100 ps | 4748 points and 16,626 iterations, against 6989 and 21,405 | offset and hysteresis within 0.02 ps, early probe read at the pins at -107.3 ps against -75.5 ps | no |
| Divider run at 20 steps an input period | 3919 points and 15,843 iterations, against 4875 and 18,877 | F4 steps up to 0.10 ps from a run at 35 steps, against 0.036 ps at 25, worst dj runs with the measured pattern up to 0.5 ps apart, rows unchanged | no |
| Survey runs at 6 and 8 ps | about 1/3 and 1/2 fewer points | band 4 read 2.4 and 6.6 MHz higher, lock code 70 and 64 against 73 | no |

In the oscillator run the device evaluation takes 82 % of the analysis time, at 3.0 Newton iterations a time point whatever the tolerances, so its cost follows the number of time points and of devices. The 4 ps and 3 ps runs fail on the trapezoidal rule (section 7.18), and the layout of the kicks sets the sensitivities (section 7.28), so neither its step nor its length was changed. The divider run at 20 steps would save about a sixth of that run but reads the F4 pattern three times less accurately, and the detector run at 100 ps reads a probe 32 ps off at the pins, where the polarity check keeps a margin of 20 ps. No deck of the bench holds an XSPICE device, so ngspice keeps trtol at its default and `xtrtol` has nothing to restore. Reading the corner's model libraries and the OSDI models takes 0.17 s a run, about 2.5 s over the 15 runs, and a detector stage run spends 0.56 s loading its deck against 0.4 s in its analyses, so merging runs would save a few seconds a corner. The closed-loop runs take about 170 us a cycle in the logic simulator. Their counts were kept, because the dj runs cover the fractional codes, the step bounds and the worst F4 patterns, and the noise run needs its 32,768 cycles for the density down to 10 kHz. The lock runs spend more than half of their 16,000 cycles after lock, about 1.5 s.

The runs were cut earlier as follows: two survey runs at 4 ps instead of three at 2 ps, the divider at 25 steps an input period instead of 35 with the monitor's input stages in place of the whole ripple3, a detector run of 33 cycles with a maximum step of 50 ps instead of 50 cycles at 20 ps, 8 bias points instead of 16, and 44 dj runs of 1400 cycles instead of 96 of 1800 to 2400 (48 since the split F4 pattern, section 7.26). The oscillator run was cut from 44 ns to 18.6 ns, and then grew back to 23.0 ns, because the cells needed dwells of 1.5 ns (section 7.17) and the tail kicks a set of their own (section 7.20).

### 6.4 Figures against the CI run

The figures of the bench at commit 851f6ae, before the change, and the figures that the README then gave from the CI run (commit 7a1b3bc at tt and ff_cold, and the run after the divider's operating point was mended at ss_hot) are given in the following table. The runs after the change printed the same figures as those before it.

| Figure | tt, CI | tt, 851f6ae | ss_hot, CI | ss_hot, 851f6ae | ff_cold, CI | ff_cold, 851f6ae |
|--------|-------|------------|-----------|----------------|------------|-----------------|
| dj_pp_ps | 7.678 | 7.821 | 5.742 | 5.210 | 8.287 | 7.890 |
| rj_rms_ps | 0.336 | 0.335 | 0.515 | 0.514 | 0.271 | 0.2715 |
| lock_time_us | 6.296 | 6.296 | 7.704 | 6.936 | 6.680 | 6.680 |
| bandwidth_mhz | 2.542 | 2.610 | 1.522 | 1.927 | 3.327 | 3.368 |
| fit_residual_fs | 1.945 | 1.945 | 1.248 | 1.248 | 1.775 | 1.775 |

dj, bandwidth and the ss_hot lock time differ from the CI run, while the fit's residual is the same, and the detector's offset, hysteresis, gray zone and timing noise equal those of section 5. The plant's change since (section 7.24) does not account for it, because the fit and model stages of the commit before that change, run again on the measured files of each corner, printed the same figures as 851f6ae. The worst dj run takes the split F4 pattern, so the divider's operating point (section 7.25), which moved the measured pattern, does not reach it either. The cause was not traced. At 851f6ae dj at ff_cold is 7.890 ps, within its limit of 8.

The bench now sets NumPy's dispatch and OpenBLAS to their AVX2 kernels on one thread before NumPy loads, because on a processor with AVX-512 both take other kernels, whose last digits can differ. On an AMD EPYC host without AVX-512, the clean-clone CI run of commit 9fe2baf printed dj 8.043 ps and lock_time 6.168 us at tt, and signoff sim signoff/bulvane.toml model --corner tt with the setting printed the same; the clean-clone CI run of commit 0051694, on that host, read dj 8.043 ps at tt and 5.981 ps at ss_hot. No host with AVX-512 has run the bench with it, so whether those kernels moved dj between the CI hosts is not known.

## 7 Failures Met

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
A last state 32 fine codes away gave the mean step, but the large step of the first fine bank settled over several nanoseconds into the kicks that followed, and the fit's residual rose to 66 fs. The mean step comes from a third survey run (band 12 at fine code 32).

### 7.8 Tail noise with the core pair's in it
With LP, LN and the tail node held, the pair's drain noise reaches the held tail node too, though on chip the tail is a current source and that noise circulates through the tank. The pair's share is taken out of the tail current's noise from the per-device densities of ngspice's summary. At 1 kHz at tt the tail current's noise is 24 nA/sqrt(Hz), mostly from the bias cell's devices mirrored 80 times, and the pair's share is 3 nA/sqrt(Hz) a device.

### 7.9 The dc term of fast kicks for the tail's slow noise
The tail kicks are fitted as phase steps within about 0.3 ns, while a change of the tail current moves the frequency also through the banks' bias nodes over nanoseconds. A step of 40 uA into the tail node now gives the pushing directly: 6.0 MHz/mA at tt from the fit, against 8.5 MHz/mA read by eye from the frequency 3.5 ns after the step, where part of the slow response is still running.

### 7.10 F4 periods that spill past the step
At tt the F4 periods without a step spread by 3.1 ps, because part of a step's deviation moves the next F4 edge. DIV takes one F4 edge a period, so the step deviations are now solved from the deviation of whole DIV periods, which DIV sees. Per-step deviations read from single F4 periods are kept as a check.

### 7.11 Too few whole DIV periods at ff_cold
At ff_cold the first two DIV periods after the restart held steps out of the pattern, so a run of five periods gave three whole ones and the bench stopped. The run now holds six periods (49.9 ns).

### 7.12 The arbiter detector's threshold outside the search
With the arbiter detector the DIV source at the old alignment put DIV 45 ps after REF at the pins, outside the search of +-32 ps. The search spans +-128 ps, in 11 cycles since the cuts of section 6.

### 7.13 The detector's search off by more than its slides
At ss_hot the binary search alternated its decisions to the end, and DIV's delay to the pins moved with the last decision by up to 1 ps, so the search settled 0.5 ps or more from the threshold of a slide. The slides of +-0.5 ps then started past it, and the bench stopped. The slides now span +-2 ps, in steps of 0.5 ps since the cuts of section 6.

### 7.14 The first fine bank does not follow a one-pole step
At tt the lock code of the survey is 47, so the local steps cross the 47-to-48 carry. Across it the frequency first moves against the step and then settles over 3 to 4 ns, which no delayed one-pole step follows. The local steps came out between -7.8 and +4.0 MHz, and with that table most dj runs at N = 32 left the final gear. This was the first bank's settling (dco notes, sections 2.6 and 2.8). The segmented bank replaced it, and its carries needed the split fit of section 7.16.

### 7.15 Lock lost under the oscillator's own noise
With the device noise as seeded sequences the loop left the final gear at tt, with the measured fine table and with a plain one alike, while the same run with only the detector's noise held lock with 0.40 ps rms of phase error. The tail current's noise through the pushing gives L(f) of -49, -78 and -105 dBc/Hz at 10 kHz, 100 kHz and 1 MHz, against a final gear whose pulsed unit corrects about 0.07 ps a cycle. This is a finding on the oscillator and its bias (the tail mirror carries the bias cell's noise 80 times, unfiltered), not fixed here. It still holds with the segmented bank and the present logic (section 5), the row `model_rj_held` holds it, and rj stands in signoff/pending.

### 7.16 The carry glitch of the segmented bank
With the segmented bank in place, the first oscillator run at tt (band 9, codes 76 to 80) fitted the change from 79 to 80, which swaps the binary part for a thermometer cell, as a step of 3.56 MHz with a residual of 25 fs, against about 0.9 MHz read from the settled periods. The frequency read 4006 MHz for one period after the change and then settled 1 MHz up. The pull-up of a cell's control node is faster than its pull-down, so the cell that turns on acts some tens of picoseconds before the cells that turn off, and no single delayed step follows that. A change that turns some cells on and others off is now fitted with two ramps, each with its own delay and lag, whose sum is the step (section 3). The same change then fitted to 0.33 fs.

### 7.17 Cell fits taken over by the start-up drift
With dwells of 1 ns and a window that began half a dwell before each change, the fits of the quarter-step cell and of the units came out between -20 and +39 MHz at tt, with lags at the bound of 20 ns. The core's bias drifted by about 1 MHz over the first 2 ns after the start kick, and a window of 0.5 ns before a change left the quadratic baseline free to take the step. The oscillator run now starts the tail at the level that the survey read, with the kick scaled as in the osc bench, takes the fine changes first and the cells after them, and begins each window 0.1 ns after the change before it (0.5 ns after a split change). At ff_cold the dither cell and the units still came out at -0.3 to -0.6 MHz with delays of 0.35 to 0.42 ns, because a window of 1.9 ns holds only 15 crossings and a late ramp let the quadratic baseline take the step. The cells now hold 1.5 ns each, and a delay is bounded by 0.3 ns.

### 7.18 A longer step in the oscillator run
The oscillator run was first tried at a fixed step of 4 ps (tt), which halves its time points. The residual of the fine changes rose to 1.2 to 2.3 fs, against 0.2 to 0.5 fs in the runs at 2 ps. With the segmented bank and the filtered tail, the tt deck at 4 ps put every cell at -0.64 to -1.23 MHz, with a residual of 4.85 fs and five changes not settled, and at 3 ps the step at the lock code came out at 2.84 MHz with a residual of 2.94 fs. The trapezoidal rule runs the tank 3.4 MHz slow at 4 ps against 0.84 MHz at 2 ps, and that slowing changes wherever a breakpoint of a code ramp or a kick, or a rejected point (148 at 4 ps against 3 at 2 ps), cuts the step. This is the likely cause, since a cell moves the frequency by only 0.25 to 0.3 MHz. The run stays at 2 ps. The survey runs are made at 4 ps, because they only place the codes and give the band line, and their readings are corrected for the trapezoidal rule (section 3). At 6 and 8 ps that correction no longer holds, band 4 read 2.4 and 6.6 MHz higher, and the lock code moved from 73 to 70 and 64.

### 7.19 Kicks that move the swing
Each charge kick moves the swing as well as the phase, and the swing moves the frequency for about a nanosecond after it. With 14 kicks of 4 fC a set, in order of phase, the frequency swung by up to 3 MHz across the kicks, and the held fit left 4.4 fs (tt). With the kicks in order of phase, a slow drift of the phase also lines up with the first harmonic of the sensitivity: at 1 fC the tank's rms sensitivity came out 6.0e-4 rad/fC with one settling term and 4.4e-4 rad/fC with two. The kicks now step their phase by 5/12 of a cycle from one to the next, carry 0.5 fC each, and are fitted with two settling terms.

### 7.20 Tail kicks too close behind the tank kicks
With each tail kick a quarter period behind its tank kick, the two sets could be told apart only by the crossings between them. At 0.5 fC the fit gave 1.65e-3 rad/fC for the tank and 1.88e-3 rad/fC for the tail with two settling terms, against 4.9e-4 and 3.2e-4 with one. The tail kicks now follow all the tank kicks as a set of their own, which gave 7.1e-4 and 2.1e-4 rad/fC at tt (section 5).

### 7.21 Polarity probes short of the pins' offset
The first polarity probes moved the DIV source by 100 ps and asked for DIV at least 50 ps to each side at the pins. At ss_hot DIV reaches the pins 62 ps after REF at the source's own alignment, so the early probe read -41.5 ps and the bench stopped. The probes now move the source by 120 ps, and each must put DIV at least 20 ps to its side, well outside any offset that the detector's row allows.

### 7.22 The lag of a split change
A split change first took as its lag the latest settling of its two ramps. At ff_cold the change from 51 to 52 then lagged 0.42 ns in a dwell of 1 ns and counted as not settled, though only 2 % of its step was left at the end of the dwell. The two ramps of a split fit are not unique, and one of them may carry a long lag at a small size. The lag of a split change is now that of one ramp which leaves the same share of the step at the end of the dwell, 0.25 ns there.

### 7.23 A false loss of lock in the noise run
The tt run with the filtered tail gave rj_rms_ps = 0.538 with `rj_runs_out_of_gear` = 1. Its fit and RTL stage was run again from the measured files of that run folder, with no ngspice run. Both runs with device noise, the quiet run and the run with REF tones, lost lock at cycle 5060 and relocked at cycle 5385 after a restart from gear 0. The last two sign windows before the loss summed -24 and +24 (-26 and +26 with the tones). No carry, trim, end of the integral or fall-back took part, the fine code held 73 throughout, and DIV stayed within about 1 ps of REF. After an excursion of the detector's slow wander the final gear slews for about 30 decisions and then overshoots, and the loss rule counted that swing although its windows have opposite signs. Each source alone (the oscillator's phase steps, the detector's white noise or its wander) held the final gear, with window sums of at most 18, 10 and 20. Of 16 noise seeds with the same model and the former rule, only the bench's own seed lost lock, and the other 15 held with rj of 0.32 to 0.37 ps. The loop therefore follows this noise, and the fault lay in the loss rule. A loss now takes three consecutive windows of 24 or more (Control logic notes, section 12). The same run then holds the final gear with rj_rms_ps = 0.336, and all 16 seeds hold. The whole bench with the change (`signoff sim signoff/bulvane.toml model --corner tt --samples 0`) gave the same rj, `rj_runs_out_of_gear` = 0 and bandwidth_mhz = 2.542, and at ss_hot rj_rms_ps = 0.514 and bandwidth_mhz = 1.522.

### 7.24 A late landing read one cycle late

In the loop bench's CI run at ss_hot the counters landed DIV 392.8 ps after REF edge 4, and the model's repeat stopped with a DIV that had not landed. The plant runs each cycle only to the code delay (0.2 ns) after REF, so a rise later than that was not yet known when the edge was decided. It reported no phase at the landing edge and then paired every later DIV with the next REF (-7.6 ns), and it took the held-high DIV of the restart as early while the transistors' DIV was low until it landed. The phase error now takes the pending landing, or the next rise at the present frequency, whichever lies nearest REF, and a DIV that lands after REF reads late. Decisions in lock and every logic bench case are unchanged. tests/model_plant.test.py checks landings 0.35 and 0.45 ns late.

### 7.25 No operating point in the divider run at ss_hot

With the AND-OR phase selection the divider run, which reads the F4 pattern, found no operating point at ss_hot in the CI run of commit 7a1b3bc, and the bench stopped there. The run now starts phasesel's AND-OR node at VDD and F4 at ground by `.ic`, as the prescaler bench does, and the bench ran through at ss_hot.

### 7.26 The worst F4 pattern did not split the DIV edges

The dj runs at N = 31 took one pattern at the spread bound, two adjacent steps at +s/2 and two at -s/2, which moves DIV furthest but keeps two DIV edges together in the middle. A review of the phase selection pointed out that the same spread can split the four edges into two pairs s/2 apart, which leaves the bang-bang detector a dead zone. That pattern (0, -s/2, 0, +s/2) now runs as well, and it is the worst run at every corner: 7.678, 5.742 and 8.287 ps at tt, ss_hot and ff_cold in the CI run of commit 7a1b3bc (7.821, 5.210 and 7.890 ps in that of commit 357880e), against about 1.5 to 2 ps with the measured pattern. tests/model_plant.test.py checks that no pattern inside the spread leaves a wider middle gap.

### 7.27 Detector kicks made by the integrator

The oscillator run fits phase steps at the detector's REF rise, REF fall and DIV fall, which give the model's kicks on the tank (2.09, 0.85 and 0.89 fs at tt). The fixture and the detector share only ideal supply sources, so the detector has no path to the tank. With the detector's devices taken out and only the REF and DIV sources left, the same steps came out within 0.5 %, and at a 3 ps step they grew to 6.6, 1.7 and 3.8 fs. The steps therefore come from the breakpoints of the two sources in the trapezoidal integration, not from the detector. Without them the model moved dj by -4 fs and ref_spur from -74.66 to -74.82 dBc at tt (fit and model stages run again on the measured files of the tt run). A kickback figure needs the supply or substrate path that couples the detector to the tank, which the fixture does not hold, so this is not fixed here. Without the detector's devices the oscillator run took 16 and 29 % less CPU in two runs side by side with the present deck, and the edge slopes of section 3 would then come from the detector run.

### 7.28 Kicks closer together

Sets of 7 and 5 periods in place of 13, with the kicks 7/12 and 5/12 of a period apart and the same twelve phases, would have cut the oscillator run's time points by 11 and 15 %. Every code change fitted the same, but the tank's sensitivity moved by -4.6 and -27 % and the tail's by +25 and +7.6 % (tt). The sensitivities therefore depend on the layout of the kicks by tens of percent, far more than the held fit's residual shows, and the layout was kept.

## 8 Planted Fault

The fault bbpd_pair_crossed (tests/faults/bbpd_pair_crossed.patch) crosses the gates of the StrongARM input pair in bbpd, so EARLY answers with the opposite sign. Its [[fault]] entry in the Model section of signoff/bulvane.toml expects spec:model_dj_held to fail. It was aimed there while dj itself missed at ff_cold without the fault, once the dj runs at N = 31 took the F4 pattern that splits the DIV edges at the 15 ps bound (8.287 ps in the CI run of commit 7a1b3bc). dj is met at every corner since (section 6.4), and the clean-clone CI run of commit 357880e caught the fault on model_dj_held. It was checked on a patched copy of the project, with its netlists made again by `make netlists`, by `signoff sim signoff/bulvane.toml model --corner CORNER --samples 0` at each corner. The figures of the patched copy and of the clean runs of section 5 are given in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| Detector polarity, patched | -1 | -1 | -1 |
| dj_pp_ps, patched (ps) | 10740 | 14220 | 10710 |
| dj_pp_ps, clean (ps) | 1.534 | 1.721 | 2.027 |
| dj runs out of the final gear, patched, of 44 | 44 | 44 | 44 |
| lock_time_us, patched | 7.192 | 16 (no lock) | 7.064 |
| CPU of the patched run (s) | 477 | 459 | 477 |

With the fault every dj run left the final gear (44 of 44), so model_dj_held fails at every corner, and it passes at every corner without the fault. spec:dj failed with the fault too. lock_time is no guard against this slip: at tt and ff_cold the logic declared lock in every cold start with the detector's sign reversed, though no dj run held the final gear. How the sign windows came to balance was not traced.

# Bulvane

Bulvane is a 4.000 GHz integer-N bang-bang digital PLL that makes the forwarded clock of a die-to-die link, on IHP SG13G2 at 1.2 V ±5% from -40 to 105 °C. An NMOS cross-coupled LC oscillator with binary and thermometer capacitor banks is divided by a phase-switching 4/5 prescaler and TSPC program and swallow counters (N = 4P + S, 32 at the link rate). A bang-bang detector (a NAND arbiter between equal REF and DIV buffers, captured by a StrongARM latch) compares the divided clock with the 125 MHz reference, and SystemVerilog control logic turns its signs into oscillator codes through a proportional-integral filter with gear shifting. Every analog block is a transistor circuit, and the logic runs in ngspice through d_cosim.

```
 REFIN ─► refbuf ─ REF ─┬──────────────────────────► bbpd ── EARLY ──► ctrl (SystemVerilog, 125 MHz)
                        └─► ctrl clock                 ▲ DIV             │ coarse fine quarter dither prop restart
                                                       │                 ▼
   counters (P, S) ◄── F4 ◄── phasesel ◄── div2ms ◄── div2fast ◄── dco (coil, core, banks) ──► cmlbuf ──► cml2cmos ──► CLKOUT
        │ MC ──► pscctrl ──► C0 C1 C2 ──┘      │ I (f/4)
        ▼                                      └─► ripple3 ── MON[2:0] ──► ctrl
 bias ──► dco tail, div2fast input bias, div2ms, phasesel, cmlbuf
```

## 1 Results

Every figure below comes from the schematic netlists of the blocks, with no layout extracted. The osc, fine, prescaler, detector, monitor, model and loop figures of this section were printed in the clean-clone CI run of commit 357880e (`signoff run signoff/bulvane.toml` through .ci/run, with an empty HOME), and the other figures name their runs. Since that run the estimated wires inside the drawn prescaler core were dropped from the prescaler level, which moved the figures of hand runs at tt by about 0.5 % or less, and settle_error from 0.0032 to 0.0198 MHz (prescaler: phase selection and design failures, section 3.3). The rows of the specification are given in the following table.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|-----|-------|----|--------|---------|-------|
| coverage_low, lowest frequency (GHz) | at most 3.85 | 3.623 | 3.482 | 3.759 | osc |
| coverage_high, highest frequency (GHz) | at least 4.03 | 4.315 | 4.178 | 4.454 | osc |
| band_overlap, smallest (% of the band step) | at least 30 | 166 | 119 | 215 | osc |
| osc_stress, largest device voltage (V) | at most 1.65 | 1.470 | 1.345 | 1.580 | osc |
| fine_step, stretch (MHz) | 0.5 to 2 | 0.846 | 0.734 | 0.974 | osc |
| prescaler_count, miscounts at 3.6, 4.0 and 4.3 GHz, N = 31 and 32 | 0 | 0 | 0 | 0 | prescaler |
| prescaler_checked, periods a run | at least 8 | 8 | 8 | 8 | prescaler |
| prescaler_mismatch, miscounts in 5 fixed-seed samples, 4.3 GHz, N = 31 | 0 | 0 | | | prescaler |
| prescaler_transfer (project row), smallest lead of a make or break over the old phase's edge (ps) | at least 100 | 355.7 | 217.4 | 437.1 | prescaler |
| prescaler_f4_spread (project row), spread of the four F4 step periods in 5 fixed-seed samples, 4.3 GHz, N = 31 (ps) | at most 15 | 5.28 to 14.36 | | | prescaler |
| lock_tt and lock, locked (two-run form) | 1 | 1 | 1 | 1 | loop |
| power, in lock (mW) | at most 50 | 14.337 | | | loop |
| model_agreement, model against transistors on a 20 ps REF step (%) | at most 20 | 3.89 | 72.36 | 1.36 | loop |
| monitor, reading over a 64-cycle window at N = 32 | 511 to 513 | 512 | 512 | 512 | monitor |

The clean-clone CI run of commit 1797ac9 (schematic), after the estimated wires inside the drawn prescaler core were dropped and the oscillator fixture was loaded by the whole core held in reset, met every row that the run of commit 357880e met, in this table and the model's below, except dj at tt, which read 8.043 ps against its limit of 8 (5.981 ps at ss_hot, 7.717 ps at ff_cold). In that run, at tt, ss_hot and ff_cold, lock_time read 6.168, 7.064 and 6.680 us, model_fit 1.931, 1.240 and 1.770 fs, settle_error 0.0198, 0.0118 and 0.0162 MHz, and model_agreement 3.57, 59.93 and 1.60 %, and power read 14.333 mW at tt. The clean-clone CI run of commit 96d992f (schematic), with the same model, benches and netlists on a slower host, printed the same model_fit, settle_error, model_agreement and power, but dj read 7.781, 5.978 and 7.718 ps, which meets its limit at every corner, and lock_time 6.680, 7.704 and 6.680 us. The clean-clone CI run of commit 9fe2baf, on another host, read dj 8.043, 5.981 and 7.717 ps and lock_time 6.168 and 7.064 us at tt and ss_hot again, so dj at tt stands in signoff/pending as missed. What moves them is not traced. The model bench now has NumPy and OpenBLAS take their AVX2 kernels on one thread on every host, so that a processor with AVX-512 runs the same code as one without; the clean-clone CI run of commit 0051694 (schematic), on an AMD EPYC host without AVX-512, read dj 8.043 ps at tt and 5.981 ps at ss_hot again, and the bench has not been run on the host of commit 96d992f since (signoff/pending, dj-scatter).

The power row is set at tt only. The loop bench printed 12.603 mW at ss_hot and 16.100 mW at ff_cold in the CI run. The loop figures are described in section 2.

The monitor row was met at every corner in the CI run, with the filtered tail and the AND-OR phase selection (schematic). Earlier runs of `signoff sim signoff/bulvane.toml monitor --corner CORNER`, one corner at a time and before the filtered tail, took 12.1, 10.5 and 12.5 minutes of CPU at tt, ss_hot and ff_cold, against the 4 a corner that CI allots to it, because its 546 ns window run needs 170 to 250 Newton iterations a simulated nanosecond over the whole divider and ripple3 (Monitor bench notes, section 5). That cost stands in signoff/pending.

The model rows (dj, ref_spur, rj, lock_time, bandwidth) come from the model bench and model_agreement from the loop bench, as given in their sections. The flow rows need the OpenROAD flow of the logic, which is not built yet, so they fail and stand in signoff/pending with every other open item.

The oscillator's own rows are given in the following table, from the osc and fine benches of the clean-clone CI run of commit 357880e (schematic, filtered tail).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|-----|-------|----|--------|---------|-------|
| settle_error, band 8 at fine code 64, reading against one 30 ns later (MHz) | at most 0.1 | 0.0032 | 0.0034 | 0.0001 | osc |
| band_overlap_low_gain, smallest overlap with the fine gain 30 % low (%) | at least 30 | 86 | 54 | 121 | osc |
| fine_step_low, smallest step of the fine range (mean steps) | at least 0.5 | 0.956 | 0.911 | 0.889 | fine |
| fine_step_high, largest step of the fine range (mean steps) | at most 1.5 | 1.130 | 1.177 | 1.098 | fine |
| fine_step_low_mismatch, 5 fixed-seed samples (mean steps) | at least 0.5 | 0.810 to 0.956 | | | fine |
| fine_step_high_mismatch, 5 fixed-seed samples (mean steps) | at most 1.5 | 1.143 to 1.396 | | | fine |

Further figures of the same runs are given in the following table.

| Figure | tt | ss_hot | ff_cold | Bench |
|--------|----|--------|---------|-------|
| Swing a side, lowest band to highest (V) | 0.427 to 0.570 | 0.324 to 0.526 | 0.496 to 0.597 | osc |
| Mean fine step in band 8 (MHz) | 0.845 | 0.733 | 0.963 | fine |
| Every step of the fine range, band 8 (mean steps; nominal, and 5 fixed-seed samples at tt), unfiltered tail | 0.924 to 1.091, samples 0.819 to 1.226 | 0.902 to 1.186 | 0.842 to 1.171 | make fine-carry |
| Quadrature skew at div2ms, largest over 6 runs (ps) | 0.32 | 0.42 | 0.39 | prescaler |
| Quadrature skew with mismatch, 5 fixed-seed samples at 4.3 GHz, N = 31 (ps) | 0.26 to 2.75 | | | prescaler |
| Spread of the four F4 step periods at N = 31, largest over 3 runs (ps) | 1.11 | 2.15 | 0.51 | prescaler |
| Spread of the four F4 step periods with mismatch, 5 fixed-seed samples at 4.3 GHz, N = 31 (ps) | 5.28 to 14.37 | | | prescaler |
| Transfer margin with mismatch, 5 fixed-seed samples at 4.3 GHz, N = 31 (ps) | 345.3 to 355.8 | | | prescaler |
| Oscillator band taken at 3.6, 4.0 and 4.3 GHz | 0, 9, 15 | 3, 12, 15 | 0, 6, 13 | prescaler |
| Its swing a side at 3.6, 4.0 and 4.3 GHz (V) | 0.437, 0.511, 0.559 | 0.361, 0.478, 0.513 | 0.511, 0.546, 0.585 | prescaler |
| MC change to the falling F4 edge that samples it, smallest over 6 runs (ps) | 349 | 282 | 396 | prescaler |
| CPU time of one prescaler run, its ngspice processes (min) | 4.0 to 4.9 | 4.1 to 4.4 | 4.6 to 4.8 | prescaler |
| Detector offset, DIV after REF where EARLY changes (ps), project row within +-5 | -0.42 | -0.52 | -0.26 | detector |
| Detector offset with mismatch, 5 fixed-seed samples (ps), project row within +-5 | -2.42 to 1.12 | | | detector |

The osc and fine benches read every frequency once the tank has settled. The banks settle within about 0.3 ns of a code edge, and the core's bias recovers from the start-up kick within about a nanosecond when each run starts the core's tail and the tail of cmlbuf at their oscillating means with a kick scaled to the swing (dco notes, sections 1.3, 1.7 and 3.5.3). Both benches run at a fixed step of 4 ps, which reads every frequency about 3 MHz below a 2 ps run and puts every step ratio within 0.06 of one. The loop bench searches its band on the same fixture at 4 ps and takes the preset's last reading and its sweep at 2 ps. In the CI run the osc bench's runs took 14.9 core-minutes and the fine bench's, with KLU, 9.1 (section 4).

The prescaler figures come from `signoff sim signoff/bulvane.toml prescaler --corner CORNER` on the committed netlists, with `--samples 0` at ss_hot and ff_cold. Each input frequency is driven with the swing of the band that gives it at the corner, or of the nearer end band outside the band range. The swing at ss_hot in the lowest band (0.32 V a side) is below the 0.45 V that the plan aimed at, and the prescaler divides correctly from 0.361 V at 3.6 GHz, where band 3 gives that frequency. The ngspice processes of the 23 prescaler runs, mismatch samples included, took about 104 CPU minutes together, with three runs at a time on a shared machine. phasesel forms F4 in one AND-OR gate behind make-before-break enable latches, and every break ramps the old enable down on a mirrored current, which keeps the paper's slope-limited deselection (prescaler: phase selection and design failures, section 1.4). The four F4 step periods at N = 31 spread by up to 2.15 ps with nominal devices and by 5.28 to 14.37 ps with mismatch, above the 1.0 ps that the plan allots to the quadrature error seen through phasesel (same notes, section 19). The project row prescaler_f4_spread bounds the spread at 15 ps, and the gap to the budget stands in signoff/pending.

The logic rows come from the logic bench, which closes the RTL in Icarus around the model's phase-domain plant and holds no transistor, so they are judged at one corner. The figures printed by `signoff sim signoff/bulvane.toml logic --out build/logic` are given in the following table.

| Row | Limit | Figure | Bench |
|-----|-------|--------|-------|
| logic_bench, failed checks of the self-checking bench | 0 | 0 | logic |
| logic_cases, cases run, among them calibrations that cannot succeed | at least 6 | 18 | logic |
| logic_reset, outputs unknown after reset in Icarus | 0 | 0 | logic |

In the same run the cold starts locked within 5.27 to 6.30 us and the preset starts within 2.85 to 3.49 us (Control logic notes, section 6). Two cases drift the target across a fine carry in gear 3 with local steps of 0.5 and 1.5 mean steps, and both held lock with 6.17 and 3.68 ps of DIV peak-to-peak (Control logic notes, section 11). The run took 21.8 s of CPU. The cold-start sweep of the logic around the model's plant (benches/lock_sweep.py, 1000 plants drawn from seed 31 over ranges that hold the fits at the three corners) is given in the following table, beside the logic before its rework for lock time on the same plants. Both are model figures with the RTL.

| Figure | Before the rework | Rework, lock sum 12 | Present logic |
|--------|-------------------|---------------------|---------------|
| Starts locked after 10 us, or never | 33 | 0 | 0 |
| Median lock time (us) | 7.80 | 5.78 | 5.91 |
| 99th percentile (us) | 12.19 | 6.81 | 7.45 |
| Slowest start that locked (us) | 18.20 | 7.45 | 8.34 |

The present logic has the lock sum of 8 that the plan gives, the carry trim of the last gear and the loss after three windows, and its column was run after the plant read a late landing against its own REF edge (Loop model notes, section 7.24). A sweep took 9.5 to 13 core-minutes. It is run by hand and is not part of CI.

The model rows come from the loop model, fitted at each corner from the schematic netlists of the blocks and closed around the RTL in Icarus (Loop model notes). The figures were printed by the model bench in the clean-clone CI run of commit 357880e, and are given in the following table. rj is an estimate from device noise. lock_time counts from the release of RSTN after a supply ramp of up to about 2 us. After a slower ramp RSTN must stay low for about 1 ms, or the band search starts on a starved oscillator (Control logic notes, section 2.1).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|-----|-------|----|--------|---------|-------|
| dj, worst of 48 noiseless runs (ps) | at most 8 | 7.821 | 5.210 | 7.890 | model |
| dj_stretch (ps) | at most 4 | 7.821 | 5.210 | 7.890 | model |
| ref_spur (dBc) | at most -40 | -74.66 | -75.67 | -73.93 | model |
| ref_spur_stretch (dBc) | at most -45 | -74.66 | -75.67 | -73.93 | model |
| rj, 10 kHz to 100 MHz (ps rms) | at most 1.5 | 0.335 | 0.514 | 0.272 | model |
| lock_time, slowest of 8 cold starts (us) | at most 10 | 6.296 | 6.936 | 6.680 | model |
| bandwidth, stretch (MHz) | 1.5 to 2.5 | 2.610 | 1.927 | 3.368 | model |
| model_fit (project row), largest residual of the oscillator run's fits (fs) | at most 2 | 1.945 | 1.248 | 1.775 | model |
| model_fit_settled (project row), code changes that lag over a third of their dwell | 0 | 0 | 0 | 0 | model |
| model_dj_held (project row), dj runs that left the final gear | 0 | 0 | 0 | 0 | model |
| model_rj_held (project row), noise runs that left the final gear | 0 | 0 | 0 | 0 | model |

The worst dj run at every corner is at N = 31 with the F4 pattern that splits the four DIV edges into two pairs, the widest gap that the prescaler's project row on the F4 spread (15 ps) allows. With the pattern measured on nominal devices dj lies near 1.5 to 2 ps, so the spread of the F4 periods with mismatch, not the loop, sets dj, and at ff_cold it leaves 0.11 ps to the limit. In the CI run of commit 7a1b3bc dj read 8.287 ps at ff_cold, with the same fit residuals and detector figures. Neither the plant's change since nor the divider run's operating point accounts for the difference, and its cause was not traced (Loop model notes, section 6.4). The runs with device noise hold the final gear at every corner with the filtered tail and the loss of lock after three sign windows. The model bench took 3.3 to 3.7 core-minutes a corner with one to seven other simulations on the 8 cores, and 7.8 to 8.5 with 8 to 14 (same notes, section 6).

The shortest bench of each block was also run once at the four crossings of the corner ranges, by `make crossings` outside CI: ss MOS at -40 °C and 1.14 V with worst-case passives (ss_cold), ff MOS at 105 °C and 1.14 V with best-case passives (ff_hot), and the ss_hot and ff_cold corners with their passives crossed (ss_bcs at 1.14 V and 105 °C, ff_wcs at 1.26 V and -40 °C). Coil Q follows temperature as in the sign-off corners. The corners are defined in benches/crossings.toml, which takes the sign-off configuration's benches, cells and rows and lies outside signoff/ so that CI does not run it whole. The record, with the figures that the sign-off tool printed and its table of each run's rows, is doc/crossings.txt, and all figures are from the schematic. The results are given in the following table.

| Block | Bench, figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|-------|---------------|---------|--------|--------|--------|
| Detector | detector, offset (ps), every detector row met | -1.75 | +0.23 | -0.61 | -0.19 |
| Monitor | monitor16, reading over 16 cycles (row 127 to 129) | operating point failed | 128 | 128 | 128 |
| Bias | bias, ICML and IDCO (uA), filtered tail | 32.8, 128 | 79.7, 270 | 75.0, 220 | 38.1, 150 |
| Reference buffer | refbuf, duty cycle (%) and rise delay (ps) | 50.1, 145 | 50.0, 103 | 50.0, 149 | 50.0, 85 |
| Ripple counter | ripple3, miscounts over 64 edges | 0 | 0 | 0 | not finished |
| Output path | clkout, duty at 4 GHz (%) and largest cmlbuf VGS or VGD (V) | 52.4, 1.367 | 51.2, 1.566 | 48.0, 1.571 | 51.2, 1.426 |
| Oscillator | fine, smallest and largest step (mean steps), filtered tail | 0.666, 1.303 | 0.915, 1.169 | 0.937, 1.238 | 0.929, 1.066 |
| Prescaler | prescaler at N = 31, miscounts at 3.6 and 4.3 GHz, and smallest transfer margin (ps), AND-OR phase selection | operating point failed | 0 and 0, 386.4 | 0 and 0, 233.4 | 0 at 3.6 GHz, 558.0; 4.3 GHz not finished |

At ss_cold the operating point of the monitor's window run failed, while its fixture and calibration runs converged (Monitor bench notes, section 6.7), and the prescaler bench's operating point failed there too, at node xbias.ng of the bias cell. Neither the monitor reading nor the prescaler's count is therefore shown at ss_cold. The monitor16 and ripple3 runs were made before the filtered tail landed. The monitor16 run started on a version of the monitor bench that retried a failed operating point, which was taken out after it failed at ss_cold, and the record names the commit at the end of that run. The prescaler run was stopped at 14:06 UTC before the ff_wcs run at 4.3 GHz had begun its simulations, so the record holds none of its figures, and the prescaler figures above are read from each point's command.log in build/crossings/prescaler/spec. The ripple3 run was stopped by its 20-minute time-out while ff_wcs was running, so the record holds none of its figures, and the ripple3 figures above are read from the count check's logs of that run (build/crossings/ripple3/spec). The counters' hand bench, the osc bench and the loop bench were not run at the crossings, for the reasons given in the record. The runs whose figures the record holds took 32.0 core-minutes, the stopped prescaler run ran for 29 minutes of wall time with two simulations at once, and the stopped ripple3 run and the first four of the counters' 30 transients ran for about 20 and 4 more minutes of wall time, one simulation at a time, whose CPU time was not recorded. These open points stand in signoff/pending.

The prescaler core, which holds div2fast, div2ms and phasesel with the 4 GHz and quadrature wiring between them, is drawn in Magic by one script a cell in `layout/` (`make layout`, plot in doc/prescaler_layout.png) and judged alone by the configuration signoff/prescaler.toml of kind analog. Its spread bench drives the core from the tank's impedance and swing at 4.0 GHz, with pscctrl and the counters running N = 31, and holds the spread of the four F4 step periods to the 1.0 ps that the quadrature line of the deterministic jitter budget allows. The figures of the drawn core are given in the following table. The layout figures were printed by `signoff run signoff/prescaler.toml --only drc,lvs,pex -v` and the spread on the extracted layout by `signoff sim signoff/prescaler.toml spread --corner CORNER`, both at commit 181885d, and the spread on the schematic by the same bench with `--schematic` at commit 6809b93.

| Figure | Limit | tt | ss_hot | ff_cold |
|--------|-------|----|--------|---------|
| DRC errors in the kit's KLayout deck | 0 | 0 | | |
| LVS against the schematic of the core | match | match | | |
| prescaler_core.area_um2 (µm²) | | 4072.1 | | |
| prescaler_core.wiring_fF, extracted wiring (fF) | | 575.44 | | |
| f4_spread, extracted layout (ps) | at most 1.0 | 3.914 | no value, every step lasts 9 input periods | 6.963 |
| f4_spread, schematic (ps) | at most 1.0 | 1.004 | 1.071 | 0.443 |

The spread bench builds the divider from the prescaler and divider levels, so I, IB, Q and QB carry 6 fF of estimated wire outside the core.

The extraction loses an F4 pulse on every phase step at ss_hot. The drawn core also miscounts at tt at 4.15 and 4.3 GHz, and at 4.3 GHz at the ss_cold crossing. With it the loop does not lock at ss_hot. These counts and the loop were run by hand on the drawing of commit f5855cd, which differs from the present one only in the couplers of div2fast (Layout notes, section 2.1), and were not repeated on the present drawing. The break of the old amplifier comes after the old phase has risen again, because the latch, window and enable nets of phasesel carry 3 to 15 fF of wiring each, which its schematic leaves out (Layout notes, sections 1.2.5 and 5.2.4). The sign-off configuration signoff/bulvane.toml therefore still simulates the schematic of the core, so every other prescaler, loop and monitor figure of this README comes from the schematic, and the fix stands in signoff/pending (prescaler-extracted). The layout fault q_run_detour draws Q the long way round, 16.2 fF more than its three twins with DRC and LVS passing. It is aimed at f4_spread, which the clean core misses as well, so it stands in signoff/pending until that row is met. The circuit fault pscctrl_polarity_crossed, two output pins of pscctrl in each other's order, replaces the crossing that phasesel_iq_crossed planted on the line that now lies inside the drawn core. With it every one of the five mismatch samples at tt and 4.3 GHz miscounted (8 or 9 periods), against none on the clean netlists (prescaler bench, schematic, commit bb12dcf).

## 2 Closed Loop on Transistors

The whole transistor run from a 30 ps phase error takes over an hour a corner, above the 30 minutes that the specification allows, so CI uses the two-run form, bench `loop` (`python3 benches/model.py loop`, the model bench's script). Its settling run keeps refbuf, bbpd and the logic as built, with a behavioural oscillator and dividers that carry the local fine steps, sub-step weights and code lag read on the loaded oscillator fixture at the corner. It starts from the preset codes with DIV 30 ps late, goes through the gears and must hold DIV within 10 ps of REF, with 32 oscillator periods a cycle, over its last 16 cycles, all in gear 3. The whole transistor top then runs ten cycles in gear 1 from the band and fine code that the settling run held, after a REF step of about 20 ps placed from the DIV edge that the tank's own period in the run predicts. Each cycle must hold 32 oscillator periods, and the corrections on the fine code and on the phase must have the right sign. The bench and its failures are described in the Closed loop notes.

The model repeats the ten transistor cycles with its plant fitted to the same fixture readings, from the same band, fine code, gear, counter landing and REF step, through the same logic in Icarus. Its frequency at the start code is the tank's in the transistor run between REF edges 4 and 5, and the fixture's readings give the steps from it. `model_error_pct` is the largest difference of DIV - REF between the two responses over the ten cycles (REF edges 6 to 15), as a percentage of the step (DIV - REF at edge 5, where both start).

The figures of the loop bench, from the clean-clone CI run of commit 357880e on the schematic netlists, are given in the following table. The fixture rows come from the loaded oscillator fixture, the settling rows from the behavioural settling run and the transistor rows from the ten transistor cycles.

| Figure | tt | ss_hot | ff_cold | Run |
|--------|----|--------|---------|-----|
| Preset band and fine code | 9, 74 | 12, 83 | 6, 50 | fixture, CI run |
| Preset error (MHz) | 0.134 | 0.262 | -0.136 | fixture, CI run |
| Quarter step and unit (MHz) | 0.240, 0.239 | 0.206, 0.206 | 0.275, 0.272 | fixture, CI run |
| Code lag after the kit buffer (ps) | 142.0 | 213.5 | 113.2 | fixture, CI run |
| Gear 3 from REF edge | 196 | 164 | 179 | settling, CI run |
| Worst and mean DIV - REF over the last 16 cycles (ps) | -1.51, -0.49 | -2.18, -1.24 | -1.33, -0.56 | settling, CI run |
| Settling run locked, and its fine code at the end | 1, 74 | 1, 83 | 1, 50 | settling, CI run |
| REF step, DIV - REF at edge 5 (ps) | 19.54 | 14.81 | 20.04 | transistor, CI run |
| Tank at the start code between REF edges 4 and 5, against the settled reading (MHz) | -0.083 | -1.077 | -0.356 | transistor and fixture, CI run |
| Oscillator periods in each of the 10 cycles | 32 | 32 | 32 | transistor, CI run |
| Code steps and phase moves of the wrong sign | 0, 0 | 0, 0 | 0, 0 | transistor, CI run |
| locked, as printed | 1 | 1 | 1 | settling and transistor, CI run |
| model_error_pct (%), and the edge of the largest difference | 3.89, 14 | 72.36, 15 | 1.36, 14 | transistor and model, CI run |
| Supply power over the last 8 cycles (mW) | 14.337 | 12.603 | 16.100 | transistor, CI run |
| CPU of the loop runner (core-minutes, cpu_runner_s) | 29.8 | 27.9 | 31.1 | all, CI run |

The CI run is the clean-clone run of commit 357880e, on the schematic. Its settling runs locked at every corner with the presets, gear-3 edges and offsets of the earlier CI run of commit 7a1b3bc, and its ten transistor cycles held 32 periods each with no correction of the wrong sign. The model follows the transistors within 0.8 ps over the ten cycles at tt and ff_cold, through the zero crossing. At ss_hot the tank lay 1.08 MHz below the settled reading between REF edges 4 and 5 and was still rising as the top's bias recovered from the start of the run, so the transistors moved DIV about 1.5 ps a cycle faster than the model and model_agreement misses there (Closed loop notes, section 2, with the three attempts). It stands in signoff/pending. The ten transistor cycles took 24 to 30 of the runner's core-minutes in hand runs of the same bench, and their mean step lies near 2.4 ps, where ngspice's truncation tolerance for the XSPICE devices holds it (same notes, section 3.12).

In the ten cycles of the CI run, gear 1 moves DIV by 1.9 to 4.4 ps a cycle, more as the integral ramps, and at tt and ff_cold DIV crosses REF eight and ten cycles after the step.

The whole transistor run at tt (`make loop`, bench `loop_full`, commit c9ef4c7 on the schematic) is shown in the following figure (doc/lock_transient_tt.png, made by scripts/plot_lock.py from that run). Every analog block is on transistors and the logic runs in Icarus through d_cosim. From the preset (band 9, fine code 74) and a start error of 29.5 ps, DIV came in at about 4 ps a cycle, crossed REF after ten cycles and then held the gear-1 limit cycle between -8.31 and +5.03 ps. The worst offset over the last 16 cycles was -8.31 ps, inside the 10 ps window, with 32 oscillator periods in each of them, so the run printed locked = 1. It took 69.9 minutes on one core, over the 30 minutes a corner that the specification allows for CI, and is run by hand. The run is too short for the logic to leave gear 1, which it holds for at least 64 cycles.

![Lock transient at tt](doc/lock_transient_tt.png)

## 3 Blocks

Every block is a first-cut transistor circuit of sg13_lv MOS and kit passives, drawn as an xschem leaf cell. The levels above the leaf cells are hand-written SPICE in `spice/`. The blocks are listed in the following table, with their MOS count and the notes that hold their design, bench results and design failures.

| Block | Leaf cells | MOS | Function | Notes |
|-------|------------|-----|----------|-------|
| Oscillator | coil, dcocore, capcoarse, capfine, capsub, capprop | 145 | 1.6 nH tank, NMOS pair with a filtered tail, 4-bit coarse, fine bank of seven 16-step thermometer cells and a 4-bit binary part, three quarter-step cells and a dither cell, 8 proportional units, every MOS capacitor driven from a rail inverter | dco: banks and design failures |
| Prescaler | prescaler_core (with div2fast, div2ms, phasesel), pscctrl | 173 | Tail-less and master-slave CML dividers, phase selection through enable latches written only where F4 cannot see the write, slope-limited breaks and one AND-OR gate into F4, rotation state | prescaler: phase selection and design failures |
| Counters | counters (with cnt_dff, cnt_dffn, cnt_back, cnt_backd, cnt_maj) | 176 | TSPC program and swallow counters, restart from REF, PW window | Counters notes |
| Detector | bbpd | 59 | NAND arbiter behind equal REF and DIV buffers, StrongARM capture on a delayed REF, NOR latch, output latch | Bang-bang detector notes |
| Reference buffer | refbuf | 4 | Two inverters from REFIN to REF | Reference buffer notes |
| Output path | cmlbuf, cml2cmos | 18 | CML isolation buffer, self-biased CML-to-CMOS chain into the forwarding driver | clkout: cmlbuf and cml2cmos |
| Monitor front end | ripple3 (with rip_front, rip_div2) | 72 | Gated CML-to-CMOS input on I with a dummy on Q, three TSPC divide-by-two stages, held off in lock | ripple3: monitor front end and ripple counter |
| Bias | bias | 13 | Beta multiplier with rppd and start-up, 50 uA outputs, a 200 uA output for the oscillator's tail mirror, and VB | bias: reference, mirrors and VB |
| Logic | ctrl, sequencer, band_search, pi_filter, sigma_delta, lock_detector, monitor_counter, register_block, ctrl_cosim (SystemVerilog) | | Band search, PI filter with four gears shifted on balanced sign windows, held fine code, sigma-delta on the dither cell, lock detector with one fall-back, counter restart, monitor counter, registers, d_cosim wrapper | Control logic notes |

In the loop at tt, VDDA (oscillator and dividers) draws 6.9 mA and VDD (everything else) 4.6 mA, 13.8 mW in all, averaged over the last 8 transistor cycles of the loop bench at tt from the supply currents that it saves (schematic). The counters hold 176 MOS against a budget of 150 (Counters notes, section 4), and ripple3 holds 72 against about 70.

The bench of each block is a plain ngspice deck or a Tcl script in `benches/`. The osc, fine, prescaler, detector and loop benches are judged by `signoff`, and the others (bias, clkout, counters, refbuf, ripple3) are run by hand, with their results in the notes of each block. The detector bench carries project rows on the offset, hysteresis, gray zone and EARLY timing (Bang-bang detector notes, section 2).

## 4 Use

The project needs the tools of the `chip` machine (ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog, tclsh with tcllib, Python 3 with NumPy, SciPy and matplotlib, and a Python with the klayout module, named by `PYTHON_EXE`, which `.ci/run` installs from pip where it is missing) and the IHP SG13G2 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands on the open list in `signoff/pending`, which CI prints.

Two commands set up the tools and run the tests:

```
.ci/run          # installs the packages, then runs make test
make test        # netlists, logic, layout, unit tests, and signoff run on each configuration
```

`.ci/run` prints the CPU time of the whole run, user and system time of its children, as its last line. The whole CI must stay within 300 core-minutes. The clean-clone CI run of commit 1797ac9 on the 8 cores printed 240.6 core-minutes and took 68.6 minutes of wall time, with up to four simulations of a design run beside it for its first 35 minutes. The run before the drawn core, of commit 357880e, printed 217.6 core-minutes in 50.1 minutes. The run of commit 96d992f, with the same benches and netlists on a slower host, printed 445.1 core-minutes and took 129 minutes, and that of commit f89f1dd on the same host 510.4 core-minutes in 133 minutes, over both the 300 core-minutes and CI's 120 minutes, while the run of commit 0051694, on a host with an AMD EPYC processor, printed 270.7 core-minutes in 68 minutes, within both. The spread bench of the drawn core reached its 10-minute time-out at every corner in the runs of commits 96d992f and f89f1dd (signoff/pending, ci-host-time). Every simulation runs on one core, so the sum of the wall times of a bench's runs bounds its CPU from above. These sums in the run of commit 1797ac9 are given in the following table beside the minutes that the specification's plan allots.

| Runs | Core-minutes, CI run | Allotted |
|------|----------------------|----------|
| osc, 3 corners | 16.2 | 24 |
| fine, 3 corners and 5 samples | 9.3 | 12 |
| prescaler, 23 runs | 56.5 | 110 |
| Fault pscctrl_polarity_crossed, 5 prescaler runs | 9.3 | 24 |
| detector, 8 runs | 2.0 | |
| monitor, 3 corners | 23.8 | 12 |
| model, 3 corners, and the fault bbpd_pair_crossed, 3 model runs | 17.0 and 10.6 | 24 |
| loop, 3 corners | 102.2 | 45 |
| logic bench and its fault | 0.3 | 4 |
| prescaler core alone (signoff/prescaler.toml): the spread bench at 3 corners and the fault q_run_detour, 3 runs | 14.9 and 14.7 | |

The loop and monitor benches exceed their shares, and both stand in signoff/pending (loop-cpu, monitor-cost). Earlier estimates of about 470 core-minutes were read from benches that shared the 8 cores with 8 to 14 other processes, under which one run took up to 2.7 times its CPU alone (Loop model notes, section 6).

Further targets are listed in the following table.

| Target | Action |
|---|---|
| `make` | Netlists every leaf cell from its xschem schematic, compiles the logic for d_cosim and builds the drawn prescaler core's GDS |
| `make layout-plot` | Redraws doc/prescaler_layout.png from the core's GDS |
| `make test` | Unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make loop` | Whole transistor loop at tt from a 30 ps phase error, and the lock-transient plot |
| `make phasesel-sweep` | Sweep of the phase selection by the load on C0 and C0B and by the break current, at ff_cold and ss_hot with 3.6 and 4.3 GHz, recorded in `doc/phasesel_sweep.txt` |
| `make fine-carry` | Every step of the fine range at tt, ss_hot and ff_cold and in five fixed-seed mismatch samples at tt, recorded in `doc/fine_carry.txt` |
| `make crossings` | Shortest bench of each block at the four crossings of the corner ranges, recorded in `doc/crossings.txt` (`BENCHES` picks some, `CROSSINGS_JOBS` sets the runs at once, `CROSSINGS_RECORD` and `CROSSINGS_BUILD` give another record and run folder) |

Leaf cells are in `cells/` (xschem), the drawn prescaler core's Magic scripts in `layout/`, the levels above them in `spice/` (dco, prescaler, divider, pll_analog, bulvane), the logic in `rtl/`, the benches in `benches/` and the design-failure notes of each block in `doc/notes/`. The review of the plan and the test or run that covers each finding are in `doc/design_review.rst`.

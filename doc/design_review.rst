.. ------------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and where each is covered
.. ------------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

Findings R1 to R10 come from the review of the architecture before design work, and R11 and R12 from a second set of cases worked from the architecture and the specification. Sections 2 and 3 hold the reviews of the changed banks, detector and phase selection, and section 4 the findings R13 to R21 of the review of the first loop. Each finding carries its failing case, its severity, the fix and the test or run that covers it. A finding whose part is not built yet is marked pending, with the part that will bring it, and stands in signoff/pending.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1 Cold start does not pull in
     - Counters free-running through the band search leave DIV anywhere within 4 ns of REF with up to 60 MHz of error, and gear 0 winds its integral to the end before the phase crosses zero.
     - High
     - A 128-cycle monitor reading presets the fine code. At gear-0 entry the counters restart from a REF edge with a preload that lands DIV within 0.5 ns. Gains and gear lengths come from a model Monte Carlo.
     - The logic bench (cases cold_n32 and cold_n31, lock at 5.40 and 5.91 us) and the cold-start sweep of the logic around the phase-domain plant (benches/lock_sweep.py, 1000 fixed-seed starts over the plant ranges of the three corners, worst lock 8.34 us, none unlocked; model with the RTL). The restart landing is measured on transistors (benches/counters.sp, -434 to +320 ps over the corners). lock_time of the model bench at every corner.
   * - R2 Half the planned swing
     - 1.6 mA in the core gives 0.225 V a side, which underdrives div2fast at 4.3 GHz.
     - High
     - The tail carries about 4 mA. The prescaler bench drives div2fast from the swing that the loaded oscillator gives at its corner, through the tank's source impedance.
     - osc bench swing_min_v and swing_max_v at every corner, osc_stress at every corner, prescaler bench (drive swing measured on the loaded oscillator in each run), prescaler_count.
   * - R3 Band search error and endless retry
     - A plain binary search leaves up to 60 MHz, more than the fine half-range with the gain 30% low, and the same band is chosen again after each loss without cal_fail.
     - High
     - A 128-cycle reading after the search, one band move when the implied fine code lies over half a band from mid-range, and cal_fail after a second search followed by a loss.
     - The logic bench cases fine_gain_low_r3 and midway_gain_low_r3 (the fine gain 30 % low, lock), beyond_top_cal_fail and beyond_bottom_cal_fail (cal_fail set with the codes held) and dead_fine_cal_fail (cal_fail after a second search and a loss), model with the RTL.
   * - R4 A change of N is never seen
     - Switching N in lock slips one REF period a window, so the sign sum stays near zero.
     - High
     - Any write to P or S drops lock and restarts at the band search, and lock also needs a 64-cycle monitor reading within W N/4 plus or minus 2.
     - The logic bench cases write_s_r4 (a write to S in lock drops lock, searches again and locks with a 64-cycle reading of 496) and write_s_searching, model with the RTL, and its planted fault band_search_reversed, which fails spec:logic_bench.
   * - R5 Transistor loop step error and preset
     - 5.1 ps steps run the tank 5.5 MHz slow, and a gear-2 run from 30 ps meets 10 ps only within about 1 MHz of the right code.
     - High
     - A fixed maximum step of 2 ps in the osc and loop decks, an osc fixture loaded as in the loop, preset codes read from it in each loop run, and gear 1 as the start gear, which holds a preset error of about 1 fine step.
     - loop bench (preset_error_mhz, read over 16 periods from 10 ns, after the bank nodes settle: +0.09, -0.11 and +0.45 MHz at tt, ss_hot and ff_cold on the schematic, and the two-run form because the whole run exceeds 30 minutes), make loop (the whole transistor run, run time recorded in the README). A preset read from 1.5 ns lay 1.6 MHz above the settled frequency at tt, which the whole run exposed.
   * - R6 Dither and limit cycle do not add
     - A 2 ps dither cell with a 0.5 ps proportional unit gives 5.9 ps at the worst fractional code, 8.6 ps in total.
     - High
     - The sigma-delta drives a quarter-step cell (capsub D), and the jitter total comes from the model.
     - The quarter-step dither is built (capsub, sigma_delta). dj of the model bench, swept over the fractional code, the start phase, N = 32 and 31, the worst steps that the fine rows allow and the worst F4 pattern, gave 1.53, 1.72 and 2.03 ps at tt, ss_hot and ff_cold (model fitted from the schematic).
   * - R7 Final-gear bandwidth near 20 MHz
     - A 0.5 ps proportional step against a few hundred femtoseconds of detector noise gives a loop gain near 1.3 a cycle.
     - Medium
     - The last gear enables one 0.25 MHz unit for one F4 period each reference cycle (capprop unit 0 gated by PW from the counters).
     - The gated unit is built. bandwidth_mhz of the model bench is not decided while the run with device noise leaves the final gear (signoff/pending, rj).
   * - R8 Monitor reading wrong for most remainders
     - Counting rising edges of the ripple MSB reads 519 for 511 edges.
     - High
     - The logic counter advances on the wrap of an up-counting ripple chain, the falling edge of its MSB.
     - ripple3 counts up and its MSB falls on the wrap (benches/ripple3.sp, 64 edges in windows of 7, 9 and 16 with no miscount at five corners). The logic bench cases monitor_n32 (128, 512 and 8192 at windows 16, 64 and 1024) and monitor_n31 (496 at 64), and the monitor bench on transistors with the counter logic through d_cosim (row monitor at every corner, 512 on the schematic).
   * - R9 The monitor loads only I
     - ripple3 on I and IB alone moves their crossings by 2.3 to 3.5 ps against Q.
     - Medium
     - An identical dummy of ripple3's input stage sits on Q and QB inside ripple3.
     - prescaler bench quadrature_skew_ps at every corner. dj at N = 31 comes from the model bench, which starts N = 31 through the swallow strap.
   * - R10 Phase rotation inside the slow C0 transition
     - Changing C0, C1 and C2 on the same F4 edge inverts the I amplifier while the slow C0 still selects I, which adds an F4 pulse.
     - Medium
     - C1 and C2 change on the falling F4 edge after each step.
     - make phasesel-sweep (C0 launch over a whole F4 period in steps of 10 ps or less, at ff_cold with 3.6 GHz and ss_hot with 4.3 GHz, recorded in doc/phasesel_sweep.txt). On the schematic no run misses from 137 ps early to 283 ps late at ff_cold, and from 396 ps early to 286 ps late at ss_hot, around the design's own launch. prescaler_count at every corner, and the planted fault pscctrl_polarity_crossed, which the prescaler bench catches (R21).
   * - R11 Carry errors of the binary fine bank
     - A 64-step bit 1% large leaves a 0.64 MHz gap at the 63-to-64 carry near mid-range. The integral dithers across it, about 10 ps peak-to-peak, and a dj figure swept only over the fractional code misses it.
     - High
     - Carry steps measured on transistors, with mismatch, must feed dj. The binary fine bank measured worse than the case assumed (settled 63-to-64 carry from -0.94 to +2.95 mean steps in five fixed-seed samples at tt, with a fold), so the bank was rebuilt: seven thermometer cells of 16 steps and a 4-bit binary part, every MOS capacitor driven from a rail inverter, settling within about 0.3 ns (dco notes, section 1).
     - The fine bench (rows fine_step_low, fine_step_high and their mismatch rows, 0.5 to 1.5 mean steps, settled, at every corner and in five fixed-seed samples at tt) and make fine-carry (every step of the range at three corners and five samples, recorded in doc/fine_carry.txt: 0.82 to 1.23 mean steps, no fold, schematic). dj of the model bench takes the measured local steps and the worst step that the rows allow.
   * - R12 Band correction can alternate for ever
     - With a 45 MHz band step and the target midway, each 128-cycle reading implies about 23 fine steps, more than half a band, on either side, so the band moves back and forth without lock or cal_fail.
     - High
     - Allow one band move at most, never past an end band, and keep the band whose reading is nearer mid-range. The logic bench gets a midway target with a 45 MHz step.
     - The logic bench case midway_r12 (a target midway between two bands 45 MHz apart locks after at most one band move, at 6.30 us), model with the RTL.

2 Review of the changed banks and detector
==========================================

The fine bank and the detector were changed from the plan (a segmented fine bank with every MOS capacitor driven from a rail inverter, and a NAND arbiter resolved by a StrongARM in place of the StrongARM that samples DIV). A reviewer who had no part in either worked cases through the specification, the plan and the changed design, with hand calculations and a phase-domain sketch of the last gear, and no circuit simulation. The departures were judged sound and must be recorded beside the plan. The review's findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Finding
     - Case
     - Verdict
     - Covered by
   * - B1 Fine-code boundary in the last gear
     - The last gear carries from fine code c to c + 1 with a frequency change of the local step less the span of the quarter cells and dither (1.16 to 1.28 steps with the quarter unit at 0.29 to 0.32 step). A target that drifts across the boundary leaves the 0.06 ps proportional kick unable to hold the phase while the integral climbs, 21 to 215 ps peak-to-peak in the review's own gear-3 sketch.
     - Fails, high
     - Fixed in the logic: every carry of the held code in gear 3 starts a trim of six stages with a halving integral step (Control logic notes, section 11). The logic bench cases drift_carry_low and drift_binary_high (0.5 and 1.5 mean steps, lock held, 6.17 and 3.68 ps peak-to-peak) and benches/logic_drift.py (162 drift runs, worst 6.34 ps), model with the RTL. Still open in part (review-b1), because the model bench's dj runs do not cross a boundary.
   * - B2 Carry with mismatch at the corners
     - At ss_hot the carries lie at 1.10 to 1.16 mean steps, so a 3-sigma carry with mismatch reaches about 1.49. A skew of 100 ps between a T cell and the binary part at a carry kicks the phase by about 0.32 ps.
     - Holds with a condition, medium
     - Pending: fine_all with mismatch samples at ss_hot and ff_cold, and the kick of a carry at ss_hot (review-b2). The fine rows hold with mismatch at tt.
   * - B3 Tracking range and the low fine gain
     - The overlap with the fine gain 30 % low is 54 % at ss_hot, above 30 %. The mean step is 0.73 to 0.98 MHz in band 8, below the specification's about 1 MHz, so the logic's preset and gains must take the measured step.
     - Holds, low
     - osc bench row band_overlap_low_gain at every corner, and lock_time of the model bench, whose gains are fitted at the corner.
   * - B4 Settling and code lag
     - The frequency is within 0.05 MHz 0.6 ns after a code edge, which the loop sees as one cycle plus the lag.
     - Holds with a condition, low
     - osc bench row settle_error, and the code lag fitted by the model bench at every corner.
   * - B5 VL under code activity and at power-up
     - Gear 0 kicks raise VL by 7 to 14 mV through its divider, 0.2 to 0.44 step at mid-code, relaxing with 200 ns. At power-up VL starts near VDDA and is about 0.3 V high at the first band trial.
     - Holds with a condition, low
     - Pending: the start-up of VL against the sequencer's wait (review-b5).
   * - B6 Supply noise through the drivers
     - Below about 1 to 2 MHz the units on see 0.72 of a VDDA change, about 20 kHz/mV. The divider's thermal noise gives about -143 dBc/Hz at 1 MHz.
     - Holds, low
     - ref_spur and rj of the model bench.
   * - B7 Stress on the MOS capacitors
     - 1.574 V at ff_cold leaves 76 mV below the limit. A band change near a voltage peak can lift the swing by up to 8 % until the tail settles.
     - Holds with a condition, low
     - osc_stress at every corner. The band-search transient is not run on transistors (review-b7).
   * - B8 Unit 0 of capprop
     - The gated unit is on only while P0 and PW are high, so its kick in the last gear is one-sided.
     - Holds with a condition, low
     - The model carries the one-sided gear-3 pulse (R19).
   * - B9 Detector offset
     - The first inverters' threshold spread gives about 1 ps sigma, 3 ps at 3 sigma (estimate). A 10 ps difference of the REF and DIV rise times moves the threshold by about 2 ps.
     - Holds with a condition, low
     - detector bench rows detector_offset at every corner and detector_offset_mismatch in five fixed-seed samples (within +-5 ps).
   * - B10 Near ties
     - A balanced arbiter is resolved by the StrongARM, which has over 3.5 ns to regenerate before EARLY is used.
     - Holds, low
     - detector bench rows detector_gray_zone and detector_hysteresis.
   * - B11 Memory across cycles
     - Both inputs are low for 4 ns each cycle, so the arbiter keeps no state, but the latched StrongARM must hold while its inputs swap.
     - Holds with a condition, low
     - detector bench row detector_hysteresis (at most 0.5 ps). Long runs of one sign at a hot fast corner are not run (review-b11).
   * - B12 Sign window
     - An early DIV gives the right sign only while DIV is still high at the StrongARM clock, -3.07 ns at tt, so the window is -2.9 to +4.9 ns, not +-4 ns. The restart landing puts DIV within 0.5 ns.
     - Holds with a condition, low
     - detector bench row detector_early_margin, and the restart landing on transistors (R1).
   * - B13 Kickback and pin loads
     - The new detector slows DIV to 93 ps and REF to 93 ps, and draws more supply charge a cycle.
     - Holds with a condition, medium
     - Pending: the prescaler bench loads DIV and DIVB with one small inverter each, not the detector's inputs, so only the loop bench's transistor cycles count with the detector's load, near 4 GHz (review-b13). The loop bench's power row takes the detector's supply charge.
   * - B14 EARLY against the logic's sampling edge
     - EARLY changes after the falling REF edge and holds across the next rising one, so the logic has about 3.8 ns and the REF duty cycle must be bounded.
     - Holds with a condition, low
     - Pending with the logic flow, whose constraints give EARLY that input delay (logic-flow).

3 Review of the changed phase selection
=======================================

The phase selection was rebuilt from the plan's slope-limited C0 into enable latches that make the new phase before the old one is broken, with the fall of each enable slope-limited and F4 formed in one AND-OR gate. pscctrl launches its request on the falling F4 edge. A reviewer who had no part in it worked cases through the specification, the plan, the changed design and the prescaler paper, with hand calculations and a loop sketch of its own, and no circuit simulation. The review found the departure from the plan's launch timing sound in principle, because the windows move with the phases and not with a delay, but not sound as written (P1 and P2). Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Finding
     - Case
     - Verdict
     - Covered by
   * - P1 Make window of the amplifier switched in
     - While an amplifier's enable is low its NAND output is high whatever the phase does, so the term of its make window that should read the phase low cannot be formed from it, and the window stands open. A request more than 218.6 ps late at ss_hot (4.3 GHz), or early by more than 20 to 110 ps at ff_cold (3.6 GHz, the reviewer's scaling), would then make the new phase while it is high and add an F4 pulse.
     - Fails, high
     - Pending (review-p1). The launch sweep at ss_hot and 4.3 GHz missed with 50 fF added on C0 and C0B, where the first latched selection passed up to 100 fF (doc/phasesel_sweep.txt). The fix is to take the window term from the phase output through its own inverter, and a make_early_ps figure with a sweep of the request over five input periods.
   * - P2 Break tied to the make at ss_hot
     - At ss_hot and 4.3 GHz the break lead (217.5 ps) follows the make lead (218.6 ps), because the latch and ramp take about two input periods. A request just late enough to still make the step puts the break ramp on the next rise of I, and for about 65 ps of arrival times F4 can carry a runt.
     - Fails, high
     - Pending (review-p2): a faster break, and a launch sweep in steps of 2 ps or less across the zero of the make lead.
   * - P3 Slope limit in the paper's sense
     - The break window, not the ramp, keeps the old phase in until the new one has risen (the ramp did not show at F4 in any bench run), so the slope limit meets the purpose of the smooth phase transfer (A 1.75-GHz/3-V Dual-Modulus Divide-by-128/129 Prescaler in 0.7-um CMOS, Section III) in name more than in effect, and costs break lead.
     - Holds with a condition, medium
     - Prescaler notes, section 1.4, state the ramp and the window. Whether to keep the ramp is open (review-p3).
   * - P4 Polarity gate opened by the top of the ramp
     - The transmission gate that passes C1 to the I amplifier conducts once its enable falls below about 61 % of the supply, while the enable still holds the AND gate, so at ss_hot the I output can turn while its enable conducts and notch the falling F4 edge that clocks pscctrl.
     - Holds with a condition, medium
     - Pending (review-p4): merged monotonic and the falling F4 delay after a step equal to that after none, at ss_hot with mismatch.
   * - P5 Margin against load, supply and mismatch
     - The 218 ps lead at ss_hot less about 70 ps for a 5 % droop on every delay and about 32 ps for mismatch at 4.5 sigma leaves about 116 ps against the 100 ps of the margin row.
     - Holds with a condition, medium
     - prescaler_transfer at every corner (217.5 ps at ss_hot). Mismatch at ss_hot and a droop case are not run (review-p5).
   * - P6 Latch write ratio
     - The break writes its latch through a 1 um stack against the hold, and its start spreads over 134 ps in a nominal run.
     - Holds with a condition, medium
     - Pending (review-p6): static write margins at ss_hot with local mismatch.
   * - P7 Lead formula
     - The make lead is four input periods less the F4 delay and the launch delay for every step, not three periods less the launch delay.
     - Holds, low
     - The prescaler bench measures every step's lead.
   * - P8 Reset and start-up
     - A reset device that clears the Q latch also fights the I latch's make, so F4 is a train of shortened pulses during reset and the state at release depends on the phase of I.
     - Holds with a condition, low
     - Pending as prescaler-reset, with a release sweep over four input periods.
   * - P9 F4 pattern at N = 31 against the deterministic jitter
     - At N = 31 the selected phase moves one place each reference cycle, so DIV carries a four-cycle pattern. Split into two pairs of edges it leaves the detector a dead zone of half the step spread, and the reviewer's loop sketch gave 7.35 ps peak-to-peak at the output for a 14 ps spread, about 10.8 ps with the rest of the budget.
     - Fails above about 2 ps of spread, high
     - The model bench's dj runs at N = 31 take the measured pattern, the pattern of the widest swing and the pattern that splits the edges in two pairs, each at the 15 ps of the prescaler_f4_spread row. The spread itself (5.3 to 14.4 ps with mismatch) stands in signoff/pending (prescaler-f4-pattern), and retiming DIV on a fixed phase is not built.
   * - P10 Write-up
     - The rule that merged must complete the fall of F4 within one input period has no number, and the timeline leaves 2 to 11 ps of slack where it binds.
     - Holds with a condition, low
     - Pending (review-p10).

4 Review of the first loop
==========================

Findings R13 to R21 come from the review of the first closed loop on transistors. The fix as built and the test or run that covers each are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Fix as built
     - Covered by
   * - R13 The settling run stands in for more than the oscillator and dividers
     - The settling run keeps refbuf, bbpd and the logic as built, and only the oscillator, dividers and the monitor's ripple count are behavioural. Its oscillator carries the fine steps at the preset plus and minus four codes, the quarter step, the unit and the code lag, all read in one transient of the loaded fixture at the corner. The ten transistor cycles start from the settled codes in gear 1 with a REF step of about 20 ps placed from the DIV edge that the tank's period in the run predicts, and the model's repeat takes the tank's frequency in the run at the start code (Closed loop notes).
     - loop bench at every corner: locked (lock_tt, lock), power_mw, the count of each cycle, the sign checks on phase and code, and model_error_pct on the same ten cycles. In the clean-clone CI run of commit 357880e (schematic) the settling run locked and the ten cycles held 32 periods with no correction of the wrong sign at every corner, and model_error_pct was 3.89, 72.36 and 1.36 % at tt, ss_hot and ff_cold. The miss at ss_hot follows the start-up drift of the top's bias, which the model's frequency read between REF edges 4 and 5 does not carry, and stands in signoff/pending (Closed loop notes, section 2).
   * - R14 The fine bank tracks across its major binary carry
     - The fine bank was rebuilt as seven thermometer cells of 16 steps and a 4-bit binary part, every MOS capacitor driven from a rail inverter (dco notes, section 1).
     - fine bench rows fine_step_low and fine_step_high, and their mismatch rows over five fixed-seed samples at tt (0.5 to 1.5 mean steps, settled); make fine-carry (doc/fine_carry.txt, every step at three corners and five samples, 0.82 to 1.23 mean steps); dj of the model bench, whose runs take the measured local steps and the 0.5 and 1.5 mean steps that the rows allow at the lock code.
   * - R15 The osc bench reads before the bank settles
     - The banks settle within about 0.3 ns. The osc and fine benches read every frequency after settling, and the osc bench's first run reads band 8 at code 64 against a reading 30 ns later. Both benches start the core's tail and the tail of cmlbuf at the oscillating means that a short first run reads, because the start-up kick of cmlbuf's tail drifted the frequency by 0.1 MHz over 30 ns at ff_cold (dco notes, section 3.5.3). The trims were redone and doc/tuning_curves_tt.png was redrawn from the settled osc run at tt.
     - osc bench row settle_error (at most 0.1 MHz): 0.0032, 0.0034 and 0.0001 MHz at tt, ss_hot and ff_cold (signoff sim of the osc bench at commit 9338ffa, schematic).
   * - R16 The phase selector enables the new phase after the old one has fallen
     - Enable latches make the new phase while the old one holds F4 and break the old one only once the new one is high, with the break slope-limited on a mirrored current and F4 formed in one AND-OR gate (Prescaler notes, section 1). Its own review found two failing cases (P1, P2 in section 3).
     - prescaler bench row prescaler_transfer (smallest lead of a make or break, at least 100 ps) at every corner; make phasesel-sweep at ff_cold and ss_hot with 3.6 and 4.3 GHz and pscctrl clocked by F4 (doc/phasesel_sweep.txt), whose miss at ss_hot and 4.3 GHz with 50 fF added stands in signoff/pending.
   * - R17 The prescaler bench drives one swing and measures skew at the wrong node
     - Each input frequency is driven with the swing of the band that gives it at the corner. The bench measures the F4 period at each phase step at N = 31 over four or more reference cycles, nominal and in five fixed-seed samples.
     - prescaler bench figure f4_spread_ps and the project row prescaler_f4_spread (at most 15 ps, the design's own bound, against the 1.0 ps of the budget line, which stands in signoff/pending); the model bench measures the nominal pattern at its corner and runs dj at N = 31 with it and with the two worst patterns that the row allows.
   * - R18 CI will not land on a smaller machine
     - Benches were profiled and cut: several codes read in one transient (osc, fine, model), a fine bench of its own with KLU, faults aimed at the 5-run prescaler_mismatch row and at the model's model_dj_held row, the model bench down from 11 to 13 core-minutes a corner to about 5, and the loop bench's band search at 4 ps.
     - .ci/run prints the CPU time of the whole run (README, section 4). The clean-clone CI run of commit 357880e took 217.6 core-minutes and 50.1 minutes on the 8 cores. The loop bench (90.9 core-minutes against 45) and the monitor bench (23.9 against 12) exceed their shares and stand in signoff/pending (loop-cpu, monitor-cost).
   * - R19 Smaller faults of the first loop
     - The model runs the real logic, so it carries gear 3's one-sided step on P0. make loop runs with pipefail and checks for one history of its own. .ci/run runs apt-get update.
     - tests/model_plant.test.py (test_pulsed_step_is_one_sided), the loop target of the Makefile, .ci/run.
   * - R20 The lock window leaves little room for the detector's offset
     - The detector was rebuilt as a NAND arbiter between equal REF and DIV paths, resolved by a StrongARM (Bang-bang detector notes, section 1).
     - detector bench rows detector_offset (within +-5 ps at every corner) and detector_offset_mismatch (five fixed-seed samples at tt), with detector_hysteresis, detector_gray_zone and detector_early_margin.
   * - R21 Faults that the drawing would break
     - The fault that crossed C1 and C2 on the pscctrl instance line of the prescaler deck held the instance lines that the drawn core replaces as its context, so it is replaced by pscctrl_polarity_crossed, which places the C1 and C2 output pins of pscctrl in each other's order. The prescaler joins pscctrl by position, so the circuit is the same crossing, but the patch lies in pscctrl, which stays a schematic when the prescaler core is drawn. It is aimed at row prescaler_mismatch, five fixed-seed samples at tt, against 18 runs for prescaler_count, which it fails as well. The faults on bbpd and on the band search lie outside the drawn cells.
     - Fault pscctrl_polarity_crossed. In signoff sim of the prescaler bench at tt, 4.3 GHz and N = 31 with five samples on a copy of commit bb12dcf with the patch applied (schematic), every sample counted 8 or 9 of its 8 or 9 DIV periods wrong, with periods of 27 to 29 input periods against 31. The same run at commit bb12dcf met the row with no miscount in any sample. The run on the drawn core is pending, because the extracted core loses F4 pulses at ss_hot (prescaler-extracted). The layout fault q_run_detour is built, and stays pending while its row f4_spread is missed on the clean core.

5 Departures from the plan
==========================

The design departs from Bulvane Architecture where the following table says, each for the reason given.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - Plan
     - As built, and why
   * - Fine bank
     - Binary-weighted, 7 bits
     - Seven thermometer cells of 16 steps and a 4-bit binary part, driven from rail inverters, because the binary carries spanned -0.94 to +2.95 steps with mismatch (R11, R14, section 2).
   * - Detector
     - StrongARM that samples DIV at the rising REF edge
     - NAND arbiter between equal REF and DIV paths, resolved by a StrongARM, because the sampling detector's offset spread 9.7 ps over the corners (R20, section 2).
   * - Phase selection
     - Slope-limited C0 launched after the rising F4 edge
     - Enable latches written where F4 cannot see the write, make before break, with the break slope-limited and C0 launched on the falling F4 edge (R16, section 3).
   * - Oscillator tail
     - Mirror of the bias cell's current
     - Mirror fed 200 uA with its gate filtered by 4 MOhm and 60 pF, bypassed for about a microsecond after power-up, because the unfiltered tail's flicker noise left the final gear unable to hold lock (dco notes, section 3).
   * - Last gear
     - Integral of one LSB a decision
     - The same, with a trim of six halving stages after every carry of the held fine code, because a slow drift across a boundary lost lock (B1, Control logic notes, section 11).
   * - Loss of lock
     - Two windows with a sum of 24 or more
     - Three such windows, because the detector's slow wander gave a false loss of two opposite windows in the model's noise run (Control logic notes, section 12). A real loss is seen 32 cycles later.

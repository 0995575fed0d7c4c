.. ------------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and where each is covered
.. ------------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

Findings R1 to R10 come from the review of the architecture before design work, and R11 and R12 from a second set of cases worked from the architecture and the specification. Each finding carries its failing case, its severity, the fix and the test or run that covers it. A finding whose part is not built yet is marked pending, with the part that will bring it, and stands in signoff/pending.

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
     - The restart landing is built and measured (benches/counters.sp, -434 to +320 ps over the corners, and the first DIV edge of every loop bench run). The fine preset, the Monte Carlo and the cold-start cases are pending with the band search, sequencer and loop model.
   * - R2 Half the planned swing
     - 1.6 mA in the core gives 0.225 V a side, which underdrives div2fast at 4.3 GHz.
     - High
     - The tail carries about 4 mA. The prescaler bench drives div2fast from the swing that the loaded oscillator gives at its corner, through the tank's source impedance.
     - osc bench swing_min_v and swing_max_v at every corner, osc_stress at every corner, prescaler bench (drive swing measured on the loaded oscillator in each run), prescaler_count.
   * - R3 Band search error and endless retry
     - A plain binary search leaves up to 60 MHz, more than the fine half-range with the gain 30% low, and the same band is chosen again after each loss without cal_fail.
     - High
     - A 128-cycle reading after the search, one band move when the implied fine code lies over half a band from mid-range, and cal_fail after a second search followed by a loss.
     - Pending with the band search and the logic bench.
   * - R4 A change of N is never seen
     - Switching N in lock slips one REF period a window, so the sign sum stays near zero.
     - High
     - Any write to P or S drops lock and restarts at the band search, and lock also needs a 64-cycle monitor reading within W N/4 plus or minus 2.
     - Pending with the register block, the lock detector and the logic bench.
   * - R5 Transistor loop step error and preset
     - 5.1 ps steps run the tank 5.5 MHz slow, and a gear-2 run from 30 ps meets 10 ps only within about 1 MHz of the right code.
     - High
     - A fixed maximum step of 2 ps in the osc and loop decks, an osc fixture loaded as in the loop, preset codes read from it in each loop run, and gear 1 as the start gear, which holds a preset error of about 1 fine step.
     - loop bench (preset_error_mhz, read over 16 periods from 10 ns, after the bank nodes settle: +0.09, -0.11 and +0.45 MHz at tt, ss_hot and ff_cold on the schematic, and the two-run form because the whole run exceeds 30 minutes), make loop (the whole transistor run, run time recorded in the README). A preset read from 1.5 ns lay 1.6 MHz above the settled frequency at tt, which the whole run exposed.
   * - R6 Dither and limit cycle do not add
     - A 2 ps dither cell with a 0.5 ps proportional unit gives 5.9 ps at the worst fractional code, 8.6 ps in total.
     - High
     - The sigma-delta drives a quarter-step cell (capsub D), and the jitter total comes from the model.
     - The quarter-step dither is built (capsub, sigma_delta). dj is pending with the loop model.
   * - R7 Final-gear bandwidth near 20 MHz
     - A 0.5 ps proportional step against a few hundred femtoseconds of detector noise gives a loop gain near 1.3 a cycle.
     - Medium
     - The last gear enables one 0.25 MHz unit for one F4 period each reference cycle (capprop unit 0 gated by PW from the counters).
     - The gated unit is built. bandwidth is pending with the loop model.
   * - R8 Monitor reading wrong for most remainders
     - Counting rising edges of the ripple MSB reads 519 for 511 edges.
     - High
     - The logic counter advances on the wrap of an up-counting ripple chain, the falling edge of its MSB.
     - ripple3 counts up and its MSB falls on the wrap (benches/ripple3.sp, 64 edges in windows of 7, 9 and 16 with no miscount at five corners). The monitor counter and the monitor bench are pending.
   * - R9 The monitor loads only I
     - ripple3 on I and IB alone moves their crossings by 2.3 to 3.5 ps against Q.
     - Medium
     - An identical dummy of ripple3's input stage sits on Q and QB inside ripple3.
     - prescaler bench quadrature_skew_ps at every corner. dj at N = 31 is pending with the loop model.
   * - R10 Phase rotation inside the slow C0 transition
     - Changing C0, C1 and C2 on the same F4 edge inverts the I amplifier while the slow C0 still selects I, which adds an F4 pulse.
     - Medium
     - C1 and C2 change on the falling F4 edge after each step.
     - make phasesel-sweep (C0 launch over a whole F4 period in steps of 10 ps or less, at ff_cold with 3.6 GHz and ss_hot with 4.3 GHz, recorded in doc/phasesel_sweep.txt). On the schematic no run misses from 137 ps early to 283 ps late at ff_cold, and from 396 ps early to 286 ps late at ss_hot, around the design's own launch. prescaler_count at every corner, and the planted fault phasesel_iq_crossed, which the prescaler bench catches.
   * - R11 Carry errors of the binary fine bank
     - A 64-step bit 1% large leaves a 0.64 MHz gap at the 63-to-64 carry near mid-range. The integral dithers across it, about 10 ps peak-to-peak, and a dj figure swept only over the fractional code misses it.
     - High
     - Carry steps measured on transistors, with mismatch, must feed dj. Hysteresis of the integral at a carry needs a fourth quarter-step cell, because three quarter cells and the dither cell span exactly one fine step.
     - Still open, and worse than the case assumed. make fine-carry (recorded in doc/fine_carry.txt) runs the loaded oscillator fixture at tt in band 10 with five fixed-seed mismatch samples. With settled readings the 63-to-64 carry came out between -0.94 and +2.95 mean fine steps, with a fold in one sample, against 1.53 with nominal devices. The nominal carries are already 1.4 to 1.5 steps in that band, because the trim of the bank was set on readings taken before its nodes settle. The cause within the bank is not isolated yet. A bank whose capacitance depends less on device thresholds, segmented upper bits and the fourth quarter-step cell are the candidates. Listed in signoff/pending (review-r11) with the loop model, which must take the measured carry steps.
   * - R12 Band correction can alternate for ever
     - With a 45 MHz band step and the target midway, each 128-cycle reading implies about 23 fine steps, more than half a band, on either side, so the band moves back and forth without lock or cal_fail.
     - High
     - Allow one band move at most, never past an end band, and keep the band whose reading is nearer mid-range. The logic bench gets a midway target with a 45 MHz step.
     - Pending with the band search and the logic bench.

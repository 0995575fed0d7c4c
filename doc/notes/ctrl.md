# Control logic notes

## 1 Design

The control logic (`ctrl`) runs on the rising edge of REF (125 MHz), with one exception: the wrap counter of the monitor is clocked by the falling edge of MON2. It calibrates the oscillator band from the frequency monitor, presets the fine code, restarts the counters, runs the proportional-integral filter through its four gears and watches the detector's signs for lock. A small register port sets the divider program and the monitor window and reads the status. Every output is registered and has a defined value after one REF edge with `rst_n` low.

The logic is split into one module a file, as listed in the following table.

| Module | Function |
|--------|----------|
| `ctrl` | Top level, divider program, owner of the monitor |
| `sequencer` | Bias wait, band search start, counter restart, losses, `cal_fail` |
| `band_search` | Binary band search, preset reading in two halves, one band move, fine preset |
| `pi_filter` | Bang-bang PI filter with four gears, shift on balanced sign windows, held fine code, quarter cells and units |
| `sigma_delta` | First-order modulator of the dither cell |
| `lock_detector` | Sign sums over 32-cycle windows, frequency check, fall-back to gear 2, loss |
| `register_block` | Register port and table |
| `monitor_counter` | Monitor window and wrap counter |
| `ctrl_cosim` | d_cosim wrapper for Icarus |

The ports of `ctrl` are given in the following table. The straps and the register port are static levels or change half a cycle away from the rising REF edge.

| Port | Direction | Function |
|------|-----------|----------|
| clk | in | REF |
| rst_n | in | synchronous reset, active low |
| early | in | detector decision, presented half a cycle after the REF edge that took it |
| mon[2:0] | in | ripple3 count bits |
| preset_en | in | strap: start from the presets instead of a cold start |
| preset_coarse[3:0], preset_fine[6:0], preset_gear[1:0] | in | straps: start band, fine code and gear |
| preset_swallow[2:0] | in | strap: S out of reset when `preset_en` is high |
| reg_addr[2:0], reg_wdata[15:0], reg_we | in | register port, written at the REF edge |
| coarse[3:0] | out | band |
| fine_therm[6:0] | out | thermometer cells of the fine bank, 16 steps each, T0 on from code 16, T6 from code 112 |
| fine_low[3:0] | out | binary part of the fine code, 1, 2, 4 and 8 steps |
| quarter[2:0] | out | quarter-step cells, thermometer |
| dither | out | sigma-delta quarter-step cell |
| prop[7:0] | out | P7..P1 thermometer of units, P0 the unit gated by PW |
| restart, rotate_rstb | out | counter restart and phase rotation reset |
| p_out[2:0], s_out[2:0] | out | P and S to the counters |
| mon_en, mon_clr | out | ripple3 gate and clear |
| reg_rdata[15:0] | out | register read data, one cycle after the address |
| locked, cal_fail | out | status |

## 2 Start-Up and Lock

### 2.1 Cold start

With `preset_en` low the logic leaves reset with band 8, fine code 64, the quarter cells at mid-scale (011), four units on, N = 32 and the counters held in restart. It then runs the following steps:

1. The bias settles for 25 cycles. This covers supply ramps of up to about 2 us. After a slower ramp, RSTN must stay low for about 1 ms (dco notes, section 3.3).
2. The band search sets the coarse bits from the top. Each trial band is read over a 32-cycle monitor window with the fine code at 64, and its bit is kept when the reading is at or below 8N.
3. The chosen band is read over 64 cycles. If twice that reading lies more than 5 counts (about half a band) from 32N, the band moves by one towards the target and the new band is read over 128 cycles. The band whose reading lies nearer 32N is kept, and a tie keeps the first. Only one move is made, never past band 0 or 15. Without a move a second 64-cycle half is read and added to the first.
4. The fine code is preset to 64 + 4 (32N - R), clipped to the bank, where R is the kept band's reading scaled to 128 cycles.
5. The counters and phase rotation restart. RESTART stays high at the first edge of the restart and falls at the second, so the counters start on the third edge and the filter acts from the fifth.
6. The filter runs gears 0 to 3.

Every reading is requested in the cycle that its predecessor is handed back, with the band already set for it, and the monitor grants a request in the cycle it arrives. Note that when a move is made and the first band is kept, its fine preset comes from the doubled half reading, whose count is 7.8 MHz.

If the band kept in step 3 is band 0 or 15 and its reading lies more than 10 counts (about 39 MHz) from 32N, `cal_fail` is set and every code is held. The tolerance is about the reach of the fine bank from mid-range with its gain 30% low (63 codes of 0.66 MHz, 42 MHz). The counters then stay in restart.

A cold start reaches gear 0 at cycle 322 without a band move and at cycle 386 with one (sweep of section 7, every start). Gears 0 to 2 take at least 192 decisions and the lock windows at least 129 cycles, so the earliest lock is at cycle 643 (5.14 us).

### 2.2 Gears

The gains and lengths of each gear are listed in the following table. A late decision (EARLY low) raises the frequency, and both ends of the integral and of the fine code are clipped. The integral holds the fine code in its top seven bits and ten bits below it, so its step is given in 1/1024 of a fine step.

| Gear | Proportional path | Integral step | Shortest (decisions) | Balance | Longest (decisions) |
|------|-------------------|---------------|----------------------|---------|---------------------|
| 0 | 16 fine steps on the fine code | 512 | 32 | 4 | 256 |
| 1 | 2 fine steps on the fine code | 64 | 64 | 2 | 256 |
| 2 | one unit up or down, and P0 high on a late decision | 8 | 96 | 2 | 512 |
| 3 | P0 high on a late decision | 1 | until a loss | | |

The decisions of gears 0 to 2 are summed in windows of 16 from the start of the gear. A gear ends at the end of a window once it has run its shortest length, when the sign sum of that window and of the window before both lie within the balance. It ends at its longest length in any case. In a gear that follows its error the mean sign is the frequency error over the proportional step, so two balanced windows leave an error that the next gear's smaller step still follows. One window is not enough because it can straddle the crossing of a large swing. The lengths must be multiples of 16, and the last decision of a gear takes that gear's own proportional path.

In gear 2 the pulsed unit P0 is driven as in gear 3 (GEAR2_PULSE), so the mean of gear 2 already holds the pulse's bias of half a unit for one F4 period. Gear 3 still steps P0 alone, half a unit about that bias (R19).

### 2.3 Held fine code

The fine code follows the integral only when the integral lies more than two cells (half a fine step) outside the held step. Between those bounds the level of the integral against the held code sets the quarter cells and the units, as given in the following table, where a cell is a quarter of a fine step (256 LSB of the integral).

| Level from the held code (cells) | Quarter cells | Units on P7..P1 |
|----------------------------------|---------------|-----------------|
| -2 | 000 | 2 |
| -1 | 000 | 3 |
| 0 | 000 | 4 |
| 1 | 001 | 4 |
| 2 | 011 | 4 |
| 3 | 111 | 4 |
| 4 | 111 | 5 |
| 5 | 111 | 6 |

Within the held step (levels 0 to 3) the quarter cells follow the level as without hysteresis and the units stay at four, so in lock only the quarter cells, the dither cell and the pulsed unit switch. Below and above the held step the units carry the level. When the integral leaves the bounds, the held code takes the integral's top seven bits and the level restarts from its fraction. A load puts the level at 2 cells, the reset pattern of two quarter cells and four units. The hysteresis is needed because four cells and a fine step differ by up to half a step over the corners. A carry that toggled with the integral would trap the loop where four cells exceed the step and dither across the gap where they fall short.

The fine code drives a segmented bank of seven thermometer cells of 16 steps above a 4-bit binary part. Both parts are decoded ahead of their registers, so no decode glitch reaches the tank, and a carry at a multiple of 16 switches one cell and the four binary bits. Bits 7 to 0 of the integral feed the sigma-delta, and every load sets the ten bits below the fine code to half a step.

### 2.4 Lock, fall-back and loss

The lock detector counts windows of 32 decisions while the filter runs in gear 3. A late decision counts +1 and an early one -1. Lock is declared after four consecutive windows whose sum has a magnitude of 8 or less, together with a 64-cycle monitor reading within 16N ± 2. The reading is requested after the first of those windows, so it is back before the fourth ends and lock comes at the end of the fourth window. A window with a larger sum starts the count again and discards a reading under way.

Before the first lock, gear 3 may still be pulling in the error that gear 2 left, which its small steps take a few windows to remove. The first three consecutive windows whose sums have a magnitude of 24 or more (section 12) then send the filter back to gear 2 with its integral kept, with no counter restart and no loss counted. This fall-back acts once. Its flag is cleared only with the lock detector (by a loss, a write to P or S, or leaving the run state), so the next such pair is a loss.

Lock is lost after three consecutive windows whose sums have a magnitude of 24 or more (section 12) once the fall-back is spent or lock has been declared, when the integral is clipped at either end of its range, or when the lock reading is off by more than 2. A loss restarts the counters and returns the filter to gear 0 with its integral kept. A second loss with no lock between the two starts the band search again. A loss before lock after that second search sets `cal_fail` and holds every code, the dither cell included.

Any write to P or S drops lock, clears `cal_fail` and the record of earlier losses, and starts the band search at once with the counters held (a write during the bias wait only sets the value, which the coming search uses), because a change of N slips exactly one REF period in a 32-cycle window and leaves the sign sum near zero (R4).

### 2.5 Preset start and swallow strap

With `preset_en` high the logic leaves reset with the preset band, fine code and gear, skips the bias wait, band search and preset reading, and starts at step 5. S then comes from `preset_swallow` with P at 7, so a preset start can be strapped at N = 28 to 35 (N = 31 with S = 3). With `preset_en` low, S resets to 4 whatever the strap. The lock detector and the register block work as in a cold start, and a write to P or S still starts the band search. This start serves the transistor benches.

### 2.6 Parameters

The gains, lengths and thresholds are module parameters of `ctrl`, so that a sweep can set them. They are listed in the following table with their defaults. The hysteresis of two cells is a local parameter of `pi_filter`.

| Parameter | Default | Meaning |
|-----------|---------|---------|
| GEAR0_PROP, GEAR1_PROP | 16, 2 | proportional kick on the fine code, fine steps |
| GEAR0_INTEGRAL to GEAR3_INTEGRAL | 512, 64, 8, 1 | integral step, 1/1024 fine step |
| GEAR0_CYCLES to GEAR2_CYCLES | 32, 64, 96 | shortest length of each gear, decisions |
| GEAR0_LIMIT to GEAR2_LIMIT | 256, 256, 512 | longest length of each gear, decisions |
| SHIFT_WINDOW | 16 | decisions in a shift window |
| GEAR0_BALANCE to GEAR2_BALANCE | 4, 2, 2 | largest sign sum of a balanced shift window |
| GEAR2_PULSE | 1 | gear 2 drives P0 on a late decision |
| BIAS_CYCLES | 25 | bias wait of a cold start |
| HALF_BAND_COUNTS | 5 | preset reading error, scaled to 128 cycles, that moves the band |
| END_TOLERANCE_COUNTS | 10 | preset reading error at an end band that sets `cal_fail` |
| PRESET_GAIN | 4 | fine codes a count of the 128-cycle reading |
| LOCK_WINDOW, LOCK_WINDOWS, LOCK_SUM | 32, 4, 8 | lock windows |
| LOSS_WINDOWS, LOSS_SUM | 3, 24 | loss and fall-back windows |
| READ_TOLERANCE | 2 | lock reading tolerance, counts |

## 3 Monitor

The monitor gates I into ripple3 for a window of W reference cycles. ripple3 counts up, and `monitor_counter` advances its wrap counter on the falling edge of MON2, which is the wrap of the ripple count (R8). Two cycles after the gate closes the reading is taken as 8 × wraps + MON[2:0], and CLR is raised again. ripple3 is held gated off and cleared whenever no reading is under way.

The band search, the lock detector and the register port share the monitor. The search and the lock detector never read at the same time, and each goes ahead of a register request. A reading whose owner has started over (a search begun again by a write to P or S, a lock detector cleared by a loss) is dropped when it ends.

## 4 Registers

The register port is synchronous to REF. A write takes effect at the REF edge with `reg_we` high, and `reg_rdata` shows the addressed register one cycle after the address. The registers are given in the following table.

| Address | Name | Bits | Reset | Access | Function |
|---------|------|------|-------|--------|----------|
| 0 | PROGRAM | [2:0] | 7 | read, write | P of the counters. A write restarts the band search |
| 1 | SWALLOW | [2:0] | 4, or `preset_swallow` in preset mode | read, write | S of the counters, at most P. A write restarts the band search |
| 2 | WINDOW | [10:0] | 64 | read, write | monitor window in REF cycles, a write below 16 or above 1024 is clipped to the range |
| 3 | MONITOR | [0] | 0 | write | writing 1 requests a reading over WINDOW cycles |
| | | [2:0] | 0 | read | valid (bit 2), under way (bit 1), waiting (bit 0) |
| 4 | READING | [13:0] | 0 | read | last requested reading, 8 × wraps + ripple bits |
| 5 | STATUS | [10:0] | | read | sequencer state [10:8] (0 bias, 1 search, 2 restart, 3 run, 4 hold), losses since reset [7:4] (stops at 15), gear [3:2], `cal_fail` [1], lock [0] |
| 6 | CODES | [10:0] | | read | held fine code [10:4], band [3:0] |
| 7 | | | 0 | read | reads 0 |

## 5 Co-Simulation Wrapper and Top

`ctrl_cosim` is compiled by `make rtl` to build/rtl/ctrl_cosim.vvp and loaded as follows, with the image linked into the folder ngspice runs in:

```
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=100p
```

The Icarus shim passes each port in one 32-bit word, so the 43 inputs arrive on two ports and the 55 outputs leave on three (section 9.1). d_cosim joins them in declaration order, with the first node of each vector on the most significant bit of the first port. The input vector is given in the following table, first node first.

| Nodes | Port bits | Signal |
|-------|-----------|--------|
| 1 | loop_in[22] | clk (REF) |
| 2 | loop_in[21] | rst_n |
| 3 | loop_in[20] | early |
| 4..6 | loop_in[19:17] | mon[2:0] |
| 7 | loop_in[16] | preset_en |
| 8..11 | loop_in[15:12] | preset_coarse[3:0] |
| 12..18 | loop_in[11:5] | preset_fine[6:0] |
| 19..20 | loop_in[4:3] | preset_gear[1:0] |
| 21..23 | loop_in[2:0] | preset_swallow[2:0] |
| 24 | register_in[19] | reg_we |
| 25..27 | register_in[18:16] | reg_addr[2:0] |
| 28..43 | register_in[15:0] | reg_wdata[15:0] |

The output vector is given in the following table, first node first.

| Nodes | Port bits | Signal |
|-------|-----------|--------|
| 1..4 | codes_out[26:23] | coarse[3:0] |
| 5..11 | codes_out[22:16] | fine_therm[6:0] |
| 12..15 | codes_out[15:12] | fine_low[3:0] |
| 16..18 | codes_out[11:9] | quarter[2:0] |
| 19 | codes_out[8] | dither |
| 20..27 | codes_out[7:0] | prop[7:0] |
| 28 | control_out[9] | restart |
| 29 | control_out[8] | rotate_rstb |
| 30..32 | control_out[7:5] | p_out[2:0] |
| 33..35 | control_out[4:2] | s_out[2:0] |
| 36 | control_out[1] | mon_en |
| 37 | control_out[0] | mon_clr |
| 38 | status_out[17] | locked |
| 39 | status_out[16] | cal_fail |
| 40..55 | status_out[15:0] | reg_rdata[15:0] |

In spice/bulvane.spice every logic output that reaches an analog block goes through a kit buffer (sg13g2_buf_1), and REF, EARLY and MON[2:0] reach the logic through a kit inverter load. The straps (RSTN, PRESET_EN, PRESET_COARSE3..0, PRESET_FINE6..0, PRESET_GEAR1..0, PRESET_SWALLOW2..0) and the register port (REG_WE, REG_ADDR2..0, REG_WDATA15..0) are pins of the top, read as digital levels through adc bridges. The fine outputs drive FINET6..FINET0 and FINE3..FINE0 of `pll_analog`. The status outputs and the read data stay digital nodes of the top (d_locked, d_calfail, d_rd15..d_rd0) with no analog pin.

A 3 ns run of the top at tt (every analog block on the schematic, logic through d_cosim, straps for band 9, fine code 62 and gear 1) parsed and ran in ngspice 45 with 52.6 s of CPU. It was made before the swallow strap was added, with a copy of spice/pll_analog.spice from outside the project whose fine ports followed the segmented bank, which the project's copy has since taken. After the first REF edge the bank pins read band 9, three thermometer cells and 14 on the binary part, four units on, P0 low and RESTART, MONCLR and PCOUNT2 high. That run has not been repeated with the present logic.

## 6 Logic Bench

The logic bench (benches/logic.py, bench `logic`) closes `ctrl` in Icarus around the model's plant (model.Plant, one call a REF edge) through the closed-loop harness model/closed_loop.py, which runs every scenario in one cocotb call. The plant parameters are the case file tests/cases/logic_plant.json, written for this bench near the typical corner of the first loop: bands from 3.600 GHz in steps of 38 MHz, a fine step of 0.946 MHz, quarter and dither cells of 0.235 MHz, units of 0.240 MHz (each at 4 GHz, scaling with the cube of the band frequency), 0.3 ns of code delay, no code lag, 0.2 ps rms of detector noise and a counter landing 0.2 ns late. The variants change the bands or the fine step as named in the table below.

The harness records every DIV rise with the cycle that holds it and every PW window in which the pulsed unit can act, and it can move each REF edge by a phase sequence of one value a cycle (`ref_phase_s`) on top of REF steps.

Each case checks the figures given in the following table. Lock must come within 1250 cycles (10 us) of reset, or of the event that starts it again, and hold to the end, with DIV within 5 ps of REF and the mean frequency within 10 kHz of N × 125 MHz while locked. The results are those of `signoff sim signoff/bulvane.toml logic --out build/logic` (the model's plant and the RTL, no transistor), in which every case passed.

| Case | Plant | Checks | Result |
|------|-------|--------|--------|
| cold_n32 | case file | lock, no `cal_fail`, four trials, the preset read in two halves or in a half and a whole reading of the band moved to | lock at cycle 675 (5.40 us) |
| monitor_n32 | case file | register readings after lock, each equal to the plant's ripple edges | W = 16, 64, 1024 read 128, 512, 8192 |
| cold_n31 | case file, S = 3 written in the bias wait | lock at 3.875 GHz, no `cal_fail` | lock at cycle 739 (5.91 us) |
| monitor_n31 | case file, N = 31 | readings equal to the ripple edges, 1 and 7 edges past a wrap (R8) | W = 64, 28, 36 read 496, 217, 279 |
| midway_r12 | bands 45 MHz apart, target midway | a half and a whole preset reading (one move), band 8 or 9 kept, lock | lock at cycle 787 (6.30 us) |
| beyond_top_cal_fail | band 15 reads about 3.91 GHz at mid-code | `cal_fail` within 400 cycles and held, codes held, band 15, counters held, never locked | `cal_fail` at cycle 318 |
| beyond_bottom_cal_fail | band 0 starts at 4.036 GHz | as above with band 0 | `cal_fail` at cycle 318 |
| write_s_r4 | case file, S = 3 written in lock at cycle 1300 | lock drops and the search starts within 2 cycles with the counters held, lock at 3.875 GHz, reading 496 | lock at cycle 675, again 5.73 us after the write, W = 64 reads 496 |
| write_s_searching | case file, S = 3 written during the second trial | one search begun again, six trials, no reading outside the search and lock check, lock | lock 5.88 us after the write |
| jump | every band 6 MHz higher from cycle 1300 | lock lost within 200 cycles, gear 0 and no search, lock regained within 1000 cycles, one loss counted | lost at cycle 1379, locked again 3.62 us later |
| fine_gain_low_r3 | fine step 0.662 MHz | lock, no `cal_fail` | lock at cycle 659 (5.27 us) |
| midway_gain_low_r3 | as midway_r12 with the fine step 0.662 MHz | one band move, lock | lock at cycle 755 (6.04 us) |
| dead_fine_cal_fail | fine step 0 | two searches, `cal_fail` after the second, codes held, never locked | `cal_fail` at cycle 853 |
| preset_start | case file, preset band 9, code 62, gear 1 | restart at the first edge only, presets out of reset, filter from the fifth edge, no search, band held, lock within 700 cycles | lock at cycle 356 (2.85 us) |
| preset_n31 | case file, preset band 6, code 55, gear 1, swallow strap 3 | S reads 3 out of reset, no search, band held, lock at 3.875 GHz within 700 cycles, no `cal_fail` and no loss | lock at cycle 436 (3.49 us) |
| harness_trace | as preset_start, with REF moved by a 0.5 ps sine of 500 cycles (250 kHz) and a 1 ps step at cycle 700 | each phase error equals its DIV rise less the moved REF edge within 1 fs, a PW window opens `pw_delay_s` after every DIV rise and lasts five oscillator cycles (the phase step of the first F4 period at S = 4), lock within 700 cycles | lock at cycle 372 (2.98 us) |

Every reading of the logic in every case, band search and lock readings included, is also compared with the number of ripple edges that the plant counted in its window. The bench printed `cases = 18`, `failures = 0` and `reset_unknowns = 0`, with the two drift cases of section 11, and the whole signoff run took 21.8 s of CPU (22.1 s of wall time on a shared machine).

The reset test (benches/logic_reset.py) drives the wrapper `ctrl_cosim` in Icarus. It applies one REF edge with `rst_n` low, first with `preset_en` low and then high, and then 300 cycles each of random decisions, monitor bits and register writes, and reads all 55 output bits after every edge. It fails when it sees no unknown output before the first reset edge, because it would then not be reading the outputs. It printed `reset_unknowns = 0` over 602 samples.

The measurements of the bench (lock cycle, held codes, monitor windows, unknown bits, the split of a cold start) are in benches/logic_checks.py and are tested by tests/logic_checks.test.py (16 tests, passed). The harness's decoding of the outputs into the plant's codes, its REF phase sequence, DIV rises and PW windows are tested by tests/closed_loop.test.py (18 tests, passed).

The planted fault tests/faults/band_search_reversed.patch keeps a trial band when it reads at or above the target. On a copy of the tree with the patch applied, the bench printed `failures = 31`, with 12 of its 18 cases missed (run before the two drift cases were added, which pass under the fault because they run no band search). The four cases that still passed are the three preset starts, which run no band search, and dead_fine_cal_fail, which reached `cal_fail` from the wrong band as well. The clean logic printed `failures = 0`.

## 7 Cold-Start Sweep

### 7.1 Plants

benches/lock_sweep.py runs cold starts of the logic through the same harness, each against its own plant drawn from one fixed seed (31), for 1500 cycles (12 us). A start that has not locked by the end counts as unlocked. The ranges of the draw are given in the following table. Each value is uniform over its range, and the weights are given at 4 GHz and scale with the cube of the band frequency.

| Parameter | Range |
|-----------|-------|
| Band step | 37 to 47 MHz |
| Band nearest the target | 5 to 12 |
| Target from that band's mid-range | within half a band step, and 0.48 to 0.5 of a step (midway) in a quarter of the starts |
| Mean fine step | 0.79 to 1.10 MHz, 30% lower in a quarter of the starts |
| Each fine step | 0.9 to 1.1 mean steps, 0.5 to 1.5 at the carries of the thermometer cells |
| Cell | 0.20 to 0.30 MHz, with the quarter cells within 3% of it and the dither cell and units within 8% |
| Pulsed unit | 0.20 to 0.30 MHz |
| Code delay | 0.22 to 0.25 ns |
| Code lag | 0.26 to 0.30 ns |
| Detector offset | -5 to +5 ps |
| Detector noise | 0.15 to 0.40 ps rms |
| Detector gray zone | 0 to 0.3 ps |
| DIV phase before the restart | -4 to +4 ns |
| DIV landing after the restart | -0.5 to +0.5 ns |
| PW delay after DIV | 0.1 to 0.3 ns |
| Monitor phase | 0 to 4 oscillator cycles |

The fine step and cell ranges hold the fits of the first loop's bench at tt, ss_hot and ff_cold (0.789 to 1.100 MHz a fine step, 0.200 to 0.265 MHz a quarter step and 0.200 to 0.270 MHz a unit), and the offset range is the limit of the detector's project row.

### 7.2 Lock time

The record is the 1000-start run `python3 benches/lock_sweep.py --runs 1000 --seed 31 --jobs 4` of the reworked logic with a lock sum of 12 (section 7.3). The same 1000 plants were run with the logic as it stood before the rework (gear lengths of 64, 128 and 256, no hysteresis, no fall-back, one whole preset reading, lock sum 8), for 2500 cycles so that the slow starts could finish. Both are model plants around the RTL, with no transistor. The distributions are given in the following table, where a start that never locked counts as the slowest.

| Figure | Before the rework | Rework, lock sum 12 |
|--------|-------------------|---------------|
| Starts | 1000 | 1000 |
| Never locked in the run | 2 (20 us) | 0 (12 us) |
| Locked after 10 us, or never | 33 | 0 |
| Starts with a loss before lock | 26 | 0 |
| Starts that fell back to gear 2 | no fall-back | 3 |
| Starts with more than four lock windows | 862 | 420 |
| Shortest (us) | 7.29 | 5.14 |
| Median (us) | 7.80 | 5.78 |
| 90th percentile (us) | 8.89 | 6.30 |
| 99th percentile (us) | 12.19 | 6.81 |
| Slowest that locked (us) | 18.20 | 7.45 |

The present logic, with the lock sum of 8 and the carry trim of section 11, locked every one of the same 1000 starts, with a median of 5.91 us, a 99th percentile of 7.45 us (7.32 us before the plant read a late landing against its own REF edge, Loop model notes, section 7.24) and a slowest start of 8.34 us (the same command). With a lock sum of 12 the logic locked 225 starts within 5.0 to 5.5 us, 443 within 5.5 to 6.0 us, 292 within 6.0 to 6.5 us, 38 within 6.5 to 7.0 us and 2 within 7.0 to 7.5 us. The mean cycles spent in each step are given in the following table.

| Step | Before the rework | Rework, lock sum 12 |
|------|-------------------|---------------|
| Bias | 24.0 | 24.0 |
| Trials | 165.0 | 155.0 |
| Preset reading | 179.0 | 166.4 |
| Restart | 4.0 | 4.0 |
| Gear 0 | 64.0 | 48.5 |
| Gear 1 | 128.0 | 81.9 |
| Gear 2 | 256.0 | 100.3 |
| Lock windows | 187.6 | 145.2 |
| Recovery from a loss | 18.4 | 0.0 |

The preset reading took 133 cycles without a band move and 269 with one before the rework, and 139 and 203 in the present logic. A move came in 338 of the starts before and in 428 now, because the move is decided on the coarser half reading. The gears took 448 decisions in every start before the rework, and 192 to 352 (mean 230.7) now.

The five slowest starts of each run are split in the following table, in cycles. The bias (24) and restart (4) are the same in every start.

| Run | Start | Lock | Trials | Preset | Gear 0 | Gear 1 | Gear 2 | Windows | Recovery | Plant |
|-----|-------|------|--------|--------|--------|--------|--------|---------|----------|-------|
| before | cold_14 | never | 165 | 269 | 64 | 128 | 256 | 65 | 1525 | band 10, target midway, fine gain 30% low, 2 losses |
| before | cold_718 | never | 165 | 269 | 64 | 128 | 256 | 833 | 757 | band 8, 2 losses |
| before | cold_649 | 2275 | 165 | 133 | 64 | 128 | 256 | 65 | 1436 | band 5, target midway, 2 losses |
| before | cold_419 | 1724 | 165 | 269 | 64 | 128 | 256 | 65 | 749 | band 6, target midway, 1 loss |
| before | cold_261 | 1628 | 165 | 269 | 64 | 128 | 256 | 65 | 653 | band 7, 1 loss |
| present | cold_851 | 931 | 155 | 139 | 48 | 112 | 128 | 321 | 0 | band 5, offset +4.66 ps |
| present | cold_446 | 883 | 155 | 203 | 48 | 112 | 112 | 225 | 0 | band 12, offset +3.75 ps |
| present | cold_181 | 867 | 155 | 203 | 32 | 64 | 192 | 193 | 0 | band 9, target midway, one fall-back |
| present | cold_333 | 867 | 155 | 203 | 80 | 80 | 128 | 193 | 0 | band 6, target midway, fine gain 30% low |
| present | cold_686 | 867 | 155 | 203 | 64 | 80 | 112 | 225 | 0 | band 7, fine gain 30% low |

Before the rework, 26 of the 33 starts that took longer than 10 us had a loss before their first lock. Each loss cost a counter restart and every gear again, and a second one a new band search. In the present logic no start lost lock, and the slowest spent 10 windows in gear 3 (six more than lock needs) with the detector offset near its +5 ps end.

The sweep of the present logic took 556 s of user and 11 s of system CPU (2 min 25 s of wall time on 4 processes), and the 2500-cycle sweep of the earlier logic 872 s and 13 s (5 min of wall time on 4 processes, with other runs sharing the machine). The fall-backs were counted in a separate run of the same 1000 plants that kept each start's gear trace.

### 7.3 Lock sum

The rework first raised the lock sum from 8 to 12, and the record of section 7.2 was run at 12. The lock sum is back at the 8 of Bulvane Architecture (section 5), because a sum of 12 accepts a larger mean sign in lock and the lock time does not need it. Run with LOCK_SUM at 8 (`--parameters '{"LOCK_SUM": 8}'`), the same 1000 plants all locked, with a median of 5.91 us, a 99th percentile of 7.32 us and a slowest start of 8.34 us, against 5.78, 6.81 and 7.45 us at 12. The gears took the same cycles, and the difference lies in the lock windows (163.6 cycles on average against 145.2, and 631 starts with more than four windows against 420). A sum of 12 in 32 decisions accepts a mean sign of up to 0.375, where 8 accepted 0.25. That run took 802 s of user and 18 s of system CPU.

## 8 Unit Testbench

The Icarus testbench (tests/rtl/ctrl_tb.sv, run by tests/ctrl.test.tcl) checks `ctrl` in preset mode with a 1 GHz ripple counter on MON, and a separate `pi_filter` and `sigma_delta`. Its cases are the reset values, the restart timing, the registers (reset values, window clipping, P and S to the counters, search restart), a register reading of 40 cycles (320), lock after exactly 129 decisions from four windows of +8, no loss after windows of 24 and 22, loss after two windows of -24, neither lock nor loss from windows of +10, lock from windows of -8, loss from a lock reading 4 off, the fine segments of all 128 codes, the proportional sign and size in each gear, the quarter cells, the held fine code with its carries two cells past either end of the step, the integral steps, clipping and its flag, the sigma-delta average and its hold, the gear lengths (shortest with balanced decisions, longest with one-sided ones), the balance rule of the shift windows, the return to gear 0, the fall-back to gear 2 and the loss after it, and the swallow strap. Every cycle it checks that no output is unknown, that the fine segments form a thermometer and that the wrapper's vectors match `ctrl`. It ran 23 cases and 15,620 checks with no failure and no unknown output, and tests/ctrl.test.tcl passed its 5 tests.

## 9 Failures Met

### 9.1 A 33-bit output port hangs ngspice

A wrapper with one 33-bit output port hung ngspice at the first transient step, while the same test with 32 bits ran. The Icarus shim of d_cosim keeps each port's value in one 32-bit word. The signals therefore leave the wrapper on ports of 32 bits or fewer, which d_cosim joins into one vector.

### 9.2 `$isunknown` is wrong on wide operands

In Icarus 13, `$isunknown` returned 1 for a fully known operand wider than 32 bits, so the testbench counted every output as unknown. The testbench tests a reduction XOR against `1'bx` instead.

### 9.3 Constant selects in `always_comb`

Icarus warned that part selects inside `always_comb` were not fully supported. The saturating adders and the quarter decode were rewritten as continuous assignments, which compile without warnings.

### 9.4 Keywords as names

A register named `program` and a loop variable named `cell` gave syntax errors in Icarus, because both are keywords of SystemVerilog and of Verilog configurations. They were renamed `program_count` and `index`.

### 9.5 A false wrap at the start of a window

The first closed-loop run read band 12 as 272 where the plant had counted 264 edges. Plant.cycle reports no event for the clear of the ripple count, because it empties its event list after applying the controls, so MON kept the last count of the previous window (5, MON2 high). The first edge of the next window then drove MON from 5 to 1, a falling edge of MON2 and a false wrap. The harness now drives MON to zero when CLR arrives, and the bench checks every reading against the plant's edge count.

### 9.6 Dither toggling with the codes held

With the lock window shortened by one cycle on a copy, while a slip was chosen for the planted fault, the case dead_fine_cal_fail reached `cal_fail` with the fraction of the integral not zero, and the bench found the dither cell still toggling after `cal_fail`, because the sigma-delta ran on. The modulator now stops with `cal_fail`, so every code holds.

### 9.7 A stale reading after a write to S

With S written while a trial reading was under way, the restarted search took that reading, of band 12, as the result of its first trial of band 8. Its own request then started one reading too many, which ran into the restart after the search (case write_s_searching). The monitor's owner now drops a reading whose owner has started over.

### 9.8 Start phase of the behavioural loop

The first behavioural run started 44 ps late instead of 30 ps. The dac bridges hold every code at 0 V until the first REF edge has reset the logic, so the oscillator ran 380 MHz low for about 0.2 ns. That deck runs the oscillator at the preset frequency for the first nanosecond.

### 9.9 linearize and cutout limits

`linearize` and `cutout` ignored limits given with `set`, and wrote every time point. They read the limits from vectors of the current plot (`let lin-tstep = 10p`, `let cut-tstart = ...`), which the behavioural deck uses.

### 9.10 Gears that ran their whole length

Every gear ran its fixed length of 64, 128 and 256 decisions, so gears 0 to 2 took 448 of the 975 cycles of the median cold start in the sweep, whatever error the preset left. A gear now ends on two balanced shift windows once it has run its shortest length (section 2.2), and gears 0 to 2 took 192 to 352 cycles (mean 230.7) over the same plants.

### 9.11 Losses before the first lock

Gear 3 could still be pulling in the error that gear 2 left when two windows of 24 or more came, and the loss restarted the counters and ran every gear again. A second loss started a new band search. In the sweep of the earlier logic 26 of 1000 starts had a loss before their first lock, and 2 did not lock within 20 us. Before the first lock the first such pair now sends the filter back to gear 2 (section 2.4). In the sweep of the present logic 3 starts fell back and none lost lock.

### 9.12 A toggling fine carry

The fine code followed the integral's top bits, so a carry toggled whenever the integral crossed a step. Four cells and a fine step differ by up to half a step over the corners, so the loop could be trapped where four cells exceed the step and dither across the gap where they fall short. The fine code is now held with two cells of hysteresis, and the units carry the level outside the held step (section 2.3). The sweep does not separate the effect of this change from the others.

### 9.13 A band move cost a whole reading

The preset reading was one 128-cycle window, and a band move read the new band over another 128 cycles, so a start with a move spent 269 cycles in the preset reading against 133 without. The first 64-cycle half now decides the move, which gave 203 and 139 cycles. Each reading is also requested in the cycle its predecessor is handed back and granted in the cycle it arrives, which took the four trials from 165 to 155 cycles.

### 9.14 A late lock reading

The lock reading was requested after the second good window and came back 8 cycles after the fourth, so lock came at decision 137 of gear 3 at the earliest. It is now requested after the first good window, and lock comes with the fourth window (decision 129).

### 9.15 No preset start at N = 31

The counters take P and S from registers that reset to 7 and 4, and a write to either starts the band search, so a preset start could only run at N = 32. The swallow strap now sets S out of reset in preset mode (section 2.5), and the case preset_n31 locks at 3.875 GHz from it.

### 9.16 The next gear's kick on a gear's last decision

In the first version of the balanced shift, the last decision of a gear took the proportional path of the next gear. Over the 1000 plants of the sweep that version locked every start with the same median and 99th percentile (5.78 and 6.81 us), but its slowest start took 8.47 us (cold_905, with 256 decisions in gear 2 and 10 windows in gear 3) and 7 starts took longer than 7 us. With each decision on its own gear's path, as in the earlier logic, the slowest took 7.45 us and 2 starts took longer than 7 us.

## 10 Open Items

The loop bench's settling run and ten transistor cycles follow the present ports and straps (Closed loop notes). The model bench runs the present logic, so its cold starts, dj runs and rj runs carry the present gears, trim and loss rule. The cold-start sweep is run by hand, and its record is not kept in the repository. Gear 3 steps the pulsed unit alone, half a unit about a bias of half a unit for one F4 period, and the model carries that step because it runs this logic (R19).

## 11 Last Gear Across a Fine Boundary

### 11.1 Case

In gear 3 the integral moves one LSB (1/1024 of a fine step) a decision, and the held fine code changes only when the integral lies two cells past either end of its step. At a carry up from code c to c + 1 the cells below drop by four, so the frequency changes by the local step s less the four cells 4w. The fine bench holds every settled step within 0.82 to 1.23 mean steps, the project rows allow 0.5 to 1.5, and a quarter-step unit weighs 0.29 to 0.32 of a fine step at the three corners (dco: banks and design failures, sections 1.4 to 1.6). The change can therefore reach 0.78 step, about 1.4 ps of DIV a cycle. The pulsed unit of gear 3 moves DIV by only about 0.06 ps a cycle, and the integral takes hundreds of decisions to follow. When the target drifts slowly across a boundary, as it does with temperature and supply, the signs stay one-sided after the carry and the lock detector declares a loss.

### 11.2 Trim after a carry

Every carry of the held code in gear 3 starts a trim. The trim first waits one decision in plain gear 3, because the decision that arrives next was taken before the new code acted. It then runs six stages of 16 decisions. During these the units follow the sign for the whole cycle as in gear 2, one unit more on a late decision and one less on an early one, and the integral step starts at 64 LSB and halves at each stage (64, 32, 16, 8, 4 and 2). Gear 3 then resumes with its step of 1 LSB and the pulsed unit. The trim needs no knowledge of the step, so no register was added.

The first stage moves the frequency by 0.06 to 0.08 step a decision, which takes up a change of 0.78 step within about a dozen decisions while one unit (0.25 to 0.32 step, about 0.5 ps a cycle) holds DIV. The halving leaves the integral within a few LSB of the target when gear 3 resumes. A stage of 16 decisions lets the limit cycle of each stage settle before the next.

The gear stays 3 and the lock windows go on counting, so lock stays asserted through a trim, and a trim that does not settle still ends in a loss. A carry during a trim starts it again, and a regear or a fallback ends it. A carry in gears 0 to 2 starts none, because those gears follow any change with their own steps.

The trim is set by the module parameters of `ctrl` and `pi_filter` given in the following table.

| Parameter | Default | Meaning |
|-----------|---------|---------|
| TRIM_INTEGRAL | 64 | integral step of the first stage, 1/1024 fine step |
| TRIM_STAGE | 16 | decisions a stage |
| TRIM_STAGES | 6 | stages, at most 7, with 0 turning the trim off |

### 11.3 Drift runs

The sweep benches/logic_drift.py runs the RTL in Icarus around the model's plant through the closed-loop harness (the model with the RTL, no transistor). The plant is that of the logic bench's case file with one local step s at the boundary and the quarter, dither and unit cells all at the weight w. Two boundaries are crossed, code 63 to 64 (a thermometer carry) and code 71 to 72 (a binary carry that turns F3 on and F2 to F0 off). Each run starts in gear 3 at the boundary code, with band 9 placed so that the preset level meets the target and the counters landing on REF. From cycle 400 REF raises the target by 4e-4 fine step a cycle until the level stands 24 LSB under the carry, and by 1e-5 fine step a cycle from there to cycle 7000. The figure is DIV peak-to-peak from the start of the slow ramp to the end of the run, or up to the loss where lock was lost. The detector has 0.2 ps rms of noise with seed 11.

The results are given in the following table, as lock held or lost and DIV peak-to-peak in ps. The runs before the trim used the same sweep on the logic as it stood before the trim was added.

| Step s | Weight w | 4w | Thermometer, before | Thermometer, after | Binary, before | Binary, after |
|--------|----------|----|---------------------|--------------------|----------------|---------------|
| 0.50 | 0.25 | 1.00 | lost, 50.43 | held, 3.59 | lost, 50.16 | held, 3.57 |
| 0.50 | 0.29 | 1.16 | lost, 81.48 | held, 4.58 | lost, 81.06 | held, 4.55 |
| 0.50 | 0.32 | 1.28 | lost, 77.84 | held, 6.17 | lost, 77.44 | held, 6.14 |
| 0.82 | 0.25 | 1.00 | lost, 14.71 | held, 3.34 | lost, 14.64 | held, 3.32 |
| 0.82 | 0.29 | 1.16 | lost, 36.92 | held, 3.21 | lost, 36.73 | held, 3.19 |
| 0.82 | 0.32 | 1.28 | lost, 42.55 | held, 3.33 | lost, 42.33 | held, 3.31 |
| 1.00 | 0.25 | 1.00 | held, 1.30 | held, 2.80 | held, 1.29 | held, 2.78 |
| 1.00 | 0.29 | 1.16 | lost, 12.58 | held, 3.76 | lost, 12.51 | held, 3.74 |
| 1.00 | 0.32 | 1.28 | lost, 23.35 | held, 4.11 | lost, 23.23 | held, 4.09 |
| 1.23 | 0.25 | 1.00 | lost, 22.10 | held, 3.10 | lost, 21.99 | held, 3.09 |
| 1.23 | 0.29 | 1.16 | lost, 3.88 | held, 3.79 | lost, 3.86 | held, 3.77 |
| 1.23 | 0.32 | 1.28 | held, 1.40 | held, 3.82 | held, 1.39 | held, 3.80 |
| 1.50 | 0.25 | 1.00 | lost, 52.82 | held, 4.43 | lost, 52.54 | held, 4.41 |
| 1.50 | 0.29 | 1.16 | lost, 40.52 | held, 3.79 | lost, 40.31 | held, 3.68 |
| 1.50 | 0.32 | 1.28 | lost, 19.73 | held, 3.18 | lost, 19.63 | held, 3.17 |

Before the trim, lock was lost 61 to 77 cycles after the carry wherever s and 4w differed by 0.07 step or more, and held only where they differed by 0.05 or less. A difference of 0.07 step lost lock with DIV within 3.9 ps, because the signs stayed one-sided for two lock windows while the integral caught up. After the trim every run held lock with 2.78 to 6.17 ps peak-to-peak, against the 8 ps limit of the specification, and no run had more than 21 decisions of one sign in a row. The two boundaries gave nearly the same figures, since the plant differs between them only in where the step lies.

The static runs park the target 24 LSB under the carry and read DIV from 1000 cycles after the fast ramp to the end. They gave 0.87 to 1.17 ps at every step and weight, the same before and after, because no carry is made. Where the step matches four cells the trim raises the excursion of a carry from about 1.3 ps to about 2.8 ps, because it drives the units whatever the step.

Further runs of the same sweep with the trim are given in the following table. Each varies one setting of the runs above, over both boundaries unless a step range is named.

| Run | Points | Lock | DIV peak-to-peak (ps) | Longest run of one sign |
|-----|--------|------|-----------------------|-------------------------|
| Falling ramp across the step under the code (`--falling`) | 30 | all held | 2.51 to 6.18 | 31 |
| Detector seed 3 (`--seed 3`) | 30 | all held | 2.60 to 6.14 | 27 |
| Detector seed 7 (`--seed 7`) | 30 | all held | 2.50 to 6.34 | 25 |
| Slow ramp 2e-5 step a cycle, thermometer, s of 0.5, 1.0 and 1.5, w of 0.29 and 0.32 | 6 | all held | 3.25 to 6.13 | 27 |
| Slow ramp 3e-6 step a cycle over 17,000 cycles, same points | 6 | all held | 3.11 to 6.14 | 17 |

The worst point was s = 0.5 with w = 0.32 in every run, the largest difference between the step and four cells. Its figure moved by less than 0.2 ps with the ramp rate and the detector's seed.

### 11.4 Bench cases

The logic bench carries two drift cases, built as in section 11.3 with the steps that the rows allow at their ends. Their plants are given in the following table.

| Case | Boundary | Step s | Weight w | s less 4w |
|------|----------|--------|----------|-----------|
| drift_carry_low | 63 to 64, thermometer | 0.5 | 0.32 | -0.78 |
| drift_binary_high | 71 to 72, binary | 1.5 | 0.29 | +0.34 |

Each case checks that lock comes before the ramp and holds to the end, that DIV stays within 5 ps of REF while locked, that the mean frequency lies within 10 kHz of the moving target, that the gear stays 3, that exactly one carry is made, from the boundary code up and on the slow ramp, and that DIV stays within 8 ps peak-to-peak on the slow ramp. In `signoff sim signoff/bulvane.toml logic --out build/logic` both passed, drift_carry_low with the carry at cycle 5383 and 6.17 ps, drift_binary_high with the carry at cycle 4983 and 3.68 ps. With the trim turned off (TRIM_STAGES = 0) both cases missed five of their six checks. The bench printed `cases = 18` and `failures = 0`. The two cases add 14,000 cycles, and the run took 21.8 s of CPU (21.1 s user, 0.7 s system, 22.1 s of wall time) with other runs sharing the machine, where `python3 benches/logic.py` took 15.6 s before they were added. On a copy with tests/faults/band_search_reversed.patch applied the bench printed `failures = 31`. Both drift cases passed there, since they start from a preset and run no band search.

The measurements of the cases (excursion, code changes, longest run) are tested in tests/logic_checks.test.py, and the plant and REF of the cases in tests/logic_drift.test.py. The Icarus testbench has a case carry_trim, which checks the wait, the six stages of integral steps and units, the return to gear 3, a carry down, the end of a trim at a regear and that a carry in gear 2 starts no trim.

The cold-start sweep of section 7 (`python3 benches/lock_sweep.py --runs 1000 --jobs 3`, seed 31) was run with the trim and with it turned off. Both runs locked every start, with a median of 5.91 us, a 99th percentile of 7.32 us and a slowest start of 8.34 us, so the trim leaves the lock time where it was. The runs took 765 s and 706 s of CPU.

### 11.5 Failures met

#### 11.5.1 Loss at a small difference

The first runs of the drift lost lock even where the step and four cells differed by 0.07 step, while DIV stayed within 2.7 ps of REF. After the carry the signs stayed early for about 75 decisions while the integral caught up, and the loss rule counts two one-sided windows of 32 whatever the phase. The trim takes the difference up within its first stage, so the windows stay balanced.

#### 11.5.2 Runs after a fixed trim

The first trims, a fixed first stage of 32 or 64 LSB followed by 8 LSB up to the 80th decision, held lock at every point but left up to 33 decisions of one sign in a row (s = 0.5, w = 0.32), with sliding 32-decision sums up to 32. Gear 3 then resumed with an error of some tens of LSB that its own step took a window to remove. A first stage of 128 for 4 decisions lost lock at s = 1.0, w = 0.32. The trim now halves its step at every stage, and a sixth stage of 2 LSB brought the longest run of four detector seeds down from 37 to 24.

#### 11.5.3 Kick on a stale decision

The decision that the logic uses right after a carry was taken before the new code acted. When it happened to be early while the carry had lowered the frequency, the first trim step added to the error, and DIV rose 3.4 ps in two cycles. The case drift_carry_low then gave 7.69 ps peak-to-peak and missed its 5 ps check with DIV 5.47 ps from REF. The trim now waits that one decision in plain gear 3, which gave 6.17 ps there.

#### 11.5.4 A lock on another code

A drift run that started from a preset in gear 1 locked on code 65 at a level of 424 LSB in place of code 63 near 2024, because the hysteresis lets two held codes make the same frequency and the acquisition chose the other. The drift runs start in gear 3 at the boundary code with the counters landing on REF, so no acquisition takes place.

#### 11.5.5 The last phase against an unmoved edge

The static runs first read 2.4 to 3.0 ps. The harness moves no REF edge past the last cycle of a scenario, so the phase of the last cycle was taken against an edge off the ramp, about 2.2 ps away. The last cycle is left out of every drift figure.

### 11.6 Open items

The figures of this section come from the logic bench's plant, which has no code lag, detector offset, gray zone or F4 step pattern, and the worst carry took 6.34 ps of the 8 ps that the specification allows the whole deterministic jitter. The model bench's dj runs do not yet drift across a fine boundary. A correction of the carry learned from the integral's movement during the trim (a normalisation of the oscillator gain) would shrink later crossings of a boundary already crossed, and is not built. These stand in signoff/pending.

## 12 Loss After Three Sign Windows

### 12.1 Case

The model bench's quiet run with device noise at tt (filtered tail, fitted from the schematic) lost lock at cycle 5060 with DIV within about 1 ps of REF. Its last two windows summed -24 and +24. After an excursion of the detector's slow wander the final gear slews for about 30 decisions and then overshoots, so one window of a swing is one-sided and the next is one-sided the other way. The rule of section 2.4 counted the pair as a loss, restarted the counters and sent the filter to gear 0. Over 16 fixed noise seeds of that model the loss came once, in 557,000 cycles (4.5 ms). No carry, trim or clip of the integral took part (Loop model notes, section 7.23).

### 12.2 Change

A loss, and the fall-back before the first lock, now take three consecutive windows whose sums have a magnitude of 24 or more, in place of the two of sections 2.4 and 2.6. The default of LOSS_WINDOWS in `ctrl` is 3, and the lock detector's `bad` count already holds it. A loss from a frequency error comes one window (32 cycles) later than before.

The unit testbench now checks that windows of +24 and then -24 are no loss while a third window of 24 or more is, and that the fall-back takes three windows of -32 and not two. Section 8 still describes the two-window checks. The testbench ran 24 cases and 20,385 checks with no failure and no unknown output, and tests/ctrl.test.tcl passed its 5 tests.

A swing of the final gear gives windows of both signs, while a frequency error keeps one sign, so a rule that counts only windows of one sign would separate the two without the extra window. It would need a change to the lock detector's window logic and is not built. The settings tried on the bench's own seed and on further fixed seeds (`ctrl` parameters in the model's RTL loop, tt) are given in the following table.

| Setting | Seeds | Seeds that left the final gear | rj_loop_ps of the seeds |
|---------|-------|--------------------------------|-------------------------|
| LOSS_WINDOWS = 2, LOSS_SUM = 24 (former) | 16 | 1 | 0.319 to 0.371, and 0.538 for the one that left |
| LOSS_WINDOWS = 3 | 16 | 0 | 0.319 to 0.371 |
| LOSS_SUM = 28 | 4 | 0 | 0.319 to 0.359 |
| GEAR3_INTEGRAL = 2 | 4 | 0 | 0.341 to 0.379 |

A sum threshold of 28 leaves little margin against the single windows of 26 to 30 that the noise runs gave, and a doubled integral step raised rj and gave windows of up to 28, so neither was taken.

### 12.3 Results

The figures before and after the change are given in the following table. The logic bench figures come from `signoff sim signoff/bulvane.toml logic --out build/logic` (model plant and RTL). The model figures come from the fit and RTL stage of the model bench, run again from the measured files of the tt run with the filtered tail (model fitted from the schematic).

| Figure | LOSS_WINDOWS = 2 | LOSS_WINDOWS = 3 |
|--------|------------------|------------------|
| Logic bench failures, of 18 cases | 0 | 0 |
| Logic bench with band_search_reversed, failures | 31 (section 6) | 31 |
| jump case, loss (cycle) and relock after it (us) | 1379, 3.88 | 1411, 3.11 |
| Model dj_pp_ps, tt | 1.562 | 1.562 |
| Model lock_time_us, tt, slowest of 8 | 6.296 | 6.296 |
| Model rj_rms_ps, tt | 0.538 | 0.336 |
| Model noise runs out of the final gear, tt | 2 | 0 |
| Model bandwidth_mhz, tt | not decided | 2.54 |

Every other case of the logic bench gave the same figures with either setting. The bandwidth lies 0.04 MHz above the stretch range of 1.5 to 2.5 MHz, with 2.2 dB of peaking at 1 MHz.

The whole model bench was then run with the change at tt and ss_hot (`signoff sim signoff/bulvane.toml model --corner CORNER --samples 0`, model fitted from the schematic). Its figures are given in the following table. At tt they equal those of the rerun stage above. The ss_hot run's noise runs held the final gear with the former rule as well, when its fit and RTL stage was run again with LOSS_WINDOWS = 2, and gave the same rj. ff_cold was not run.

| Figure | tt | ss_hot | Limit |
|--------|----|--------|-------|
| dj_pp_ps | 1.562 | 1.608 | at most 8 |
| ref_spur_dbc | -74.66 | -75.62 | at most -40 |
| rj_rms_ps | 0.336 | 0.514 | at most 1.5 |
| Noise runs out of the final gear | 0 | 0 | 0 |
| lock_time_us | 6.296 | 7.704 | at most 10 |
| bandwidth_mhz | 2.542 | 1.522 | 1.5 to 2.5, stretch |

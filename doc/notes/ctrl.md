# Control logic notes

## 1 Design

The control logic (`ctrl`) runs on the rising edge of REF (125 MHz), with one exception: the wrap counter of the monitor is clocked by the falling edge of MON2. It calibrates the oscillator band from the frequency monitor, presets the fine code, restarts the counters, runs the proportional-integral filter through its four gears and watches the detector's signs for lock. A small register port sets the divider program and the monitor window and reads the status. Every output is registered and has a defined value after one REF edge with `rst_n` low.

The logic is split into one module a file, as listed in the following table.

| Module | Function |
|--------|----------|
| `ctrl` | Top level, divider program, owner of the monitor |
| `sequencer` | Bias wait, band search start, counter restart, losses, `cal_fail` |
| `band_search` | Binary band search, 128-cycle preset reading, one band move, fine preset |
| `pi_filter` | Bang-bang PI filter with four gears, quarter cells, segmented fine code |
| `sigma_delta` | First-order modulator of the dither cell |
| `lock_detector` | Sign sums over 32-cycle windows, frequency check, loss |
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

With `preset_en` low the logic leaves reset with band 8, fine code 64, the quarter cells at mid-scale (011), four units on and the counters held in restart. It then runs the following steps:

1. The bias settles for 25 cycles.
2. The band search sets the coarse bits from the top. Each trial band is read over a 32-cycle monitor window with the fine code at 64, and its bit is kept when the reading is at or below 8N.
3. The chosen band is read over 128 cycles (3.9 MHz a count). The fine code is preset to 64 + 4 (32N - R), clipped to the bank. If the reading lies more than 5 counts (about half a band) from 32N, the band moves by one towards the target and is read again. Only one move is made, never past band 0 or 15, and the band whose reading lies nearer 32N is kept. A tie keeps the first band.
4. The counters and phase rotation restart. RESTART stays high at the first edge of the restart and falls at the second, so the counters start on the third edge and the filter acts from the fifth.
5. The filter runs gears 0 to 3.

If the band kept in step 3 is band 0 or 15 and its reading lies more than 10 counts (about 39 MHz) from 32N, `cal_fail` is set and every code is held. The tolerance is about the reach of the fine bank from mid-range with its gain 30% low (63 codes of 0.66 MHz, 42 MHz). The counters then stay in restart.

A trial takes 40 cycles from one trial to the next and a preset reading about 135, so a cold start with no band move reaches gear 0 after about 320 cycles, and gear 3 after 448 more. In the logic bench (section 6) lock was declared at cycle 943 (7.54 us) at N = 32.

### 2.2 Preset start

With `preset_en` high the logic leaves reset with the preset band, fine code and gear, skips the bias wait, band search and preset reading, and starts at step 4. The lock detector and the register block work as in a cold start. This start serves the transistor benches.

### 2.3 Lock and loss

The lock detector counts windows of 32 decisions while the filter runs in gear 3. A late decision counts +1 and an early one -1. Lock is declared after four consecutive windows whose sum has a magnitude of 8 or less, together with a 64-cycle monitor reading within 16N ± 2. The reading is requested after the second of those windows, so it ends eight cycles after the fourth window. A window with a larger sum starts the count again and discards a reading under way.

Lock is lost after two consecutive windows whose sum has a magnitude of 24 or more, when the integral is clipped at either end of its range, or when the lock reading is off by more than 2. A loss restarts the counters and returns the filter to gear 0 with its integral kept. A second loss with no lock between the two starts the band search again. A loss before lock after that second search sets `cal_fail` and holds every code, the dither cell included.

Any write to P or S drops lock, clears `cal_fail` and the record of earlier losses, and starts the band search at once with the counters held (a write during the bias wait only sets the value, which the coming search uses), because a change of N slips exactly one REF period in a 32-cycle window and leaves the sign sum near zero (R4).

### 2.4 Filter

The gains of each gear are listed in the following table. A late decision (EARLY low) raises the frequency, and both ends of the integral and of the fine code are clipped. The integral holds the fine code in its top seven bits and ten bits below it. Bits 9 and 8 drive the three quarter-step cells as a thermometer, and bits 7 to 0 feed the sigma-delta. The fraction is set to half a step at every load.

| Gear | Proportional | Integral step (LSB of 1/1024 step) | Decisions |
|------|--------------|------------------------------------|-----------|
| 0 | 16 fine steps on the fine code | 512 | 64 |
| 1 | 2 fine steps on the fine code | 64 | 128 |
| 2 | P7..P1 at 5 or 3 units (mid-scale 4) | 8 | 256 |
| 3 | P0 high on a late decision, P7..P1 at 4 units | 1 | until a loss |

The fine code drives a segmented bank: seven thermometer cells of 16 steps above a 4-bit binary part. Both parts are decoded ahead of their registers, so no decode glitch reaches the tank. A carry at a multiple of 16 switches one cell and the four binary bits, and no code toggles a 64-step bit.

### 2.5 Parameters

The gains and lengths are module parameters of `ctrl`, so that the model's Monte Carlo can set them. They are listed in the following table with their defaults.

| Parameter | Default | Meaning |
|-----------|---------|---------|
| GEAR0_PROP, GEAR1_PROP | 16, 2 | proportional kick on the fine code, fine steps |
| GEAR0_INTEGRAL to GEAR3_INTEGRAL | 512, 64, 8, 1 | integral step, 1/1024 fine step |
| GEAR0_CYCLES to GEAR2_CYCLES | 64, 128, 256 | decisions in each gear |
| BIAS_CYCLES | 25 | bias wait of a cold start |
| HALF_BAND_COUNTS | 5 | 128-cycle reading error that moves the band |
| END_TOLERANCE_COUNTS | 10 | 128-cycle reading error at an end band that sets `cal_fail` |
| PRESET_GAIN | 4 | fine codes a count of the 128-cycle reading |
| LOCK_WINDOW, LOCK_WINDOWS, LOCK_SUM | 32, 4, 8 | lock windows |
| LOSS_WINDOWS, LOSS_SUM | 2, 24 | loss windows |
| READ_TOLERANCE | 2 | lock reading tolerance, counts |

## 3 Monitor

The monitor gates I into ripple3 for a window of W reference cycles. ripple3 counts up, and `monitor_counter` advances its wrap counter on the falling edge of MON2, which is the wrap of the ripple count (R8). Two cycles after the gate closes the reading is taken as 8 × wraps + MON[2:0], and CLR is raised again. ripple3 is held gated off and cleared whenever no reading is under way.

The band search, the lock detector and the register port share the monitor. The search and the lock detector never read at the same time, and each goes ahead of a register request. A reading whose owner has started over (a search begun again by a write to P or S, a lock detector cleared by a loss) is dropped when it ends.

## 4 Registers

The register port is synchronous to REF. A write takes effect at the REF edge with `reg_we` high, and `reg_rdata` shows the addressed register one cycle after the address. The registers are given in the following table.

| Address | Name | Bits | Reset | Access | Function |
|---------|------|------|-------|--------|----------|
| 0 | PROGRAM | [2:0] | 7 | read, write | P of the counters. A write restarts the band search |
| 1 | SWALLOW | [2:0] | 4 | read, write | S of the counters, at most P. A write restarts the band search |
| 2 | WINDOW | [10:0] | 64 | read, write | monitor window in REF cycles, a write below 16 or above 1024 is clipped to the range |
| 3 | MONITOR | [0] | 0 | write | writing 1 requests a reading over WINDOW cycles |
| | | [2:0] | 0 | read | valid (bit 2), under way (bit 1), waiting (bit 0) |
| 4 | READING | [13:0] | 0 | read | last requested reading, 8 × wraps + ripple bits |
| 5 | STATUS | [10:0] | | read | sequencer state [10:8] (0 bias, 1 search, 2 restart, 3 run, 4 hold), losses since reset [7:4] (stops at 15), gear [3:2], `cal_fail` [1], lock [0] |
| 6 | CODES | [10:0] | | read | fine code of the integral [10:4], band [3:0] |
| 7 | | | 0 | read | reads 0 |

## 5 Co-Simulation Wrapper and Top

`ctrl_cosim` is compiled by `make rtl` to build/rtl/ctrl_cosim.vvp and loaded as follows, with the image linked into the folder ngspice runs in:

```
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=100p
```

The Icarus shim passes each port in one 32-bit word, so the 40 inputs arrive on two ports and the 55 outputs leave on three (section 8.1). d_cosim joins them in declaration order, with the first node of each vector on the most significant bit of the first port. The input vector is given in the following table, first node first.

| Nodes | Port bits | Signal |
|-------|-----------|--------|
| 1 | loop_in[19] | clk (REF) |
| 2 | loop_in[18] | rst_n |
| 3 | loop_in[17] | early |
| 4..6 | loop_in[16:14] | mon[2:0] |
| 7 | loop_in[13] | preset_en |
| 8..11 | loop_in[12:9] | preset_coarse[3:0] |
| 12..18 | loop_in[8:2] | preset_fine[6:0] |
| 19..20 | loop_in[1:0] | preset_gear[1:0] |
| 21 | register_in[19] | reg_we |
| 22..24 | register_in[18:16] | reg_addr[2:0] |
| 25..40 | register_in[15:0] | reg_wdata[15:0] |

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

In spice/bulvane.spice every logic output that reaches an analog block goes through a kit buffer (sg13g2_buf_1), and REF, EARLY and MON[2:0] reach the logic through a kit inverter load. The straps (RSTN, PRESET_EN, PRESET_COARSE3..0, PRESET_FINE6..0, PRESET_GEAR1..0) and the register port (REG_WE, REG_ADDR2..0, REG_WDATA15..0) are pins of the top, read as digital levels through adc bridges. The fine outputs drive FINET6..FINET0 and FINE3..FINE0 of `pll_analog`. The status outputs and the read data stay digital nodes of the top (d_locked, d_calfail, d_rd15..d_rd0) with no analog pin.

A 3 ns run of the top at tt (every analog block on the schematic, logic through d_cosim, straps for band 9, fine code 62 and gear 1) parsed and ran in ngspice 45 with 52.6 s of CPU. It was made with a copy of spice/pll_analog.spice outside the project whose fine ports follow the segmented bank, because the project's copy still has the binary ports. After the first REF edge the bank pins read band 9, three thermometer cells and 14 on the binary part, four units on, P0 low and RESTART, MONCLR and PCOUNT2 high. The loop bench was not run.

## 6 Logic Bench

The logic bench (benches/logic.py, bench `logic`) closes `ctrl` in Icarus around the model's plant (model.Plant, one call a REF edge) through the closed-loop harness model/closed_loop.py, which runs every scenario in one cocotb call. The plant parameters are the case file tests/cases/logic_plant.json, written for this bench near the typical corner of the first loop: bands from 3.600 GHz in steps of 38 MHz, a fine step of 0.946 MHz, quarter and dither cells of 0.235 MHz, units of 0.240 MHz (each at 4 GHz, scaling with the cube of the band frequency), 0.3 ns of code delay, no code lag, 0.2 ps rms of detector noise and a counter landing 0.2 ns late. The variants change the bands or the fine step as named in the table below.

Each case checks the figures given in the following table. Lock must come within 1250 cycles (10 us) of reset, or of the event that starts it again, and hold to the end, with DIV within 5 ps of REF and the mean frequency within 10 kHz of N × 125 MHz while locked. Each case passed in `signoff sim signoff/bulvane.toml logic --corner tt` (the model's plant and the RTL, no transistor), whose figures are quoted.

| Case | Plant | Checks | Result |
|------|-------|--------|--------|
| cold_n32 | case file | lock, no `cal_fail`, four trials and one or two preset readings | lock at cycle 943 |
| monitor_n32 | case file | register readings after lock, each equal to the plant's ripple edges | W = 16, 64, 1024 read 128, 512, 8192 |
| cold_n31 | case file, S = 3 written in the bias wait | lock at 3.875 GHz | lock at cycle 1007 |
| monitor_n31 | case file, N = 31 | readings equal to the ripple edges, 1 and 7 edges past a wrap (R8) | W = 64, 28, 36 read 496, 217, 279 |
| midway_r12 | bands 45 MHz apart, target midway | exactly one band move, band 8 or 9 kept, lock | lock at cycle 1079 |
| beyond_top_cal_fail | band 15 reads 3.90 GHz at mid-code | `cal_fail` within 400 cycles, codes held, band 15, counters held, never locked | `cal_fail` at cycle 322 |
| beyond_bottom_cal_fail | band 0 starts at 4.036 GHz | as above with band 0 | `cal_fail` at cycle 322 |
| write_s_r4 | case file, S = 3 written in lock at cycle 1300 | lock drops and the search starts within 2 cycles, lock at 3.875 GHz, reading 496 | lock 8.45 us after the write |
| write_s_searching | case file, S = 3 written during the second trial | one search begun again, six trials, no reading outside the search and lock check, lock | lock 8.62 us after the write |
| jump | every band 6 MHz higher from cycle 1300 | lock lost within 200 cycles, gear 0 and no search, lock regained within 1000 cycles, one loss counted | lost at cycle 1383, locked again 4.97 us later |
| fine_gain_low_r3 | fine step 0.662 MHz | lock | lock at cycle 943 |
| midway_gain_low_r3 | as midway_r12 with the fine step 0.662 MHz | one band move, lock | lock at cycle 1079 |
| dead_fine_cal_fail | fine step 0 | two searches, `cal_fail` after the second, codes held, never locked | `cal_fail` at cycle 1686 |
| preset_start | case file, preset band 9, code 62, gear 1 | restart timing, presets out of reset, filter from the fifth edge, no search, lock | lock at cycle 524 |

Every reading of the logic in every case, band search and lock readings included, is also compared with the number of ripple edges that the plant counted in its window. The bench prints `cases = 14` and `failures = 0`. It took 15.8 s of CPU (14.9 s user, 0.9 s system) for 18,790 cycles in 12 scenarios and the reset test, 22 s of wall time.

The reset test (benches/logic_reset.py) drives the wrapper `ctrl_cosim` in Icarus. It applies one REF edge with `rst_n` low, first with `preset_en` low and then high, and then 300 cycles each of random decisions, monitor bits and register writes, and reads all 55 output bits after every edge. It fails when it sees no unknown output before the first reset edge, because it would then not be reading the outputs. It printed `reset_unknowns = 0` over 602 samples.

The measurements of the bench (lock cycle, held codes, monitor windows, unknown bits) are in benches/logic_checks.py and are tested by tests/logic_checks.test.py. The harness's decoding of the outputs into the plant's codes is tested by tests/closed_loop.test.py.

The planted fault tests/faults/band_search_reversed.patch keeps a trial band when it reads at or above the target. On a copy with the patch the bench printed `failures = 31`, with 12 of its 14 cases missed, and the clean logic printed `failures = 0`.

In the harness a REF cycle cost about 0.2 ms of CPU in the simulator process besides the plant's own 0.11 to 0.18 ms, from the `cpu_seconds` of a 20,000-cycle preset start in lock while other runs shared the machine. About half of it is Icarus and cocotb scheduling, because each cycle needs two waits (three while the monitor runs), and half is the harness's Python.

## 7 Unit Testbench

The Icarus testbench (tests/rtl/ctrl_tb.sv, run by tests/ctrl.test.tcl) checks `ctrl` in preset mode with a 1 GHz ripple counter on MON, and a separate `pi_filter` and `sigma_delta`. Its cases are the reset values, the restart timing, the registers (reset values, window clipping, P and S to the counters, search restart), a register reading of 40 cycles (320), lock after exactly 137 decisions from four windows of +8, no loss after windows of 24 and 22, loss after two windows of -24, no lock from windows of +10, loss from a lock reading 4 off, the fine segments of all 128 codes, the proportional sign and size in each gear, the quarter cells, the integral steps, clipping and its flag, the sigma-delta average and its hold, the gear lengths and the return to gear 0. Every cycle it checks that no output is unknown, that the fine segments form a thermometer and that the wrapper's vectors match `ctrl`.

## 8 Failures Met

### 8.1 A 33-bit output port hangs ngspice

A wrapper with one 33-bit output port hung ngspice at the first transient step, while the same test with 32 bits ran. The Icarus shim of d_cosim keeps each port's value in one 32-bit word. The signals therefore leave the wrapper on ports of 32 bits or fewer, which d_cosim joins into one vector.

### 8.2 `$isunknown` is wrong on wide operands

In Icarus 13, `$isunknown` returned 1 for a fully known operand wider than 32 bits, so the testbench counted every output as unknown. The testbench tests a reduction XOR against `1'bx` instead.

### 8.3 Constant selects in `always_comb`

Icarus warned that part selects inside `always_comb` were not fully supported. The saturating adders and the quarter decode were rewritten as continuous assignments, which compile without warnings.

### 8.4 Keywords as names

A register named `program` and a loop variable named `cell` gave syntax errors in Icarus, because both are keywords of SystemVerilog and of Verilog configurations. They were renamed `program_count` and `index`.

### 8.5 A false wrap at the start of a window

The first closed-loop run read band 12 as 272 where the plant had counted 264 edges. Plant.cycle reports no event for the clear of the ripple count, because it empties its event list after applying the controls, so MON kept the last count of the previous window (5, MON2 high). The first edge of the next window then drove MON from 5 to 1, a falling edge of MON2 and a false wrap. The harness now drives MON to zero when CLR arrives, and the bench checks every reading against the plant's edge count.

### 8.6 Dither toggling with the codes held

With the lock window shortened by one cycle on a copy, while a slip was chosen for the planted fault, the case dead_fine_cal_fail reached `cal_fail` with the fraction of the integral not zero, and the bench found the dither cell still toggling after `cal_fail`, because the sigma-delta ran on. The modulator now stops with `cal_fail`, so every code holds.

### 8.7 A stale reading after a write to S

With S written while a trial reading was under way, the restarted search took that reading, of band 12, as the result of its first trial of band 8. Its own request then started one reading too many, which ran into the restart after the search (case write_s_searching). The monitor's owner now drops a reading whose owner has started over.

### 8.8 Start phase of the behavioural loop

The first behavioural run started 44 ps late instead of 30 ps. The dac bridges hold every code at 0 V until the first REF edge has reset the logic, so the oscillator ran 380 MHz low for about 0.2 ns. That deck runs the oscillator at the preset frequency for the first nanosecond.

### 8.9 linearize and cutout limits

`linearize` and `cutout` ignored limits given with `set`, and wrote every time point. They read the limits from vectors of the current plot (`let lin-tstep = 10p`, `let cut-tstart = ...`), which the behavioural deck uses.

## 9 Open Items

benches/loop_behavioural.sp and the fine-code readings of the loop bench (the saved FINE6..FINE0 nodes and `loop::codes_after` in benches/lib/loop_run.tcl) still use the wrapper and pins of the first logic, so neither has been run with this logic. The cold starts of the logic bench locked after 7.54 to 8.63 us, against the 10 us limit, and the gains and gear lengths are the plan's starting values until the model's Monte Carlo sets them.


## 10 Last Gear Across a Fine Boundary

### 10.1 Case

In gear 3 the integral moves one LSB (1/1024 of a fine step) a decision, and the held fine code changes only when the integral lies two cells past either end of its step. At a carry up from code c to c + 1 the cells below drop by four, so the frequency changes by the local step s less the four cells 4w. The fine bench holds every settled step within 0.82 to 1.23 mean steps, the project rows allow 0.5 to 1.5, and a quarter-step unit weighs 0.29 to 0.32 of a fine step at the three corners (dco: banks and design failures, sections 1.4 to 1.6). The change can therefore reach 0.78 step, about 1.4 ps of DIV a cycle. The pulsed unit of gear 3 moves DIV by only about 0.06 ps a cycle, and the integral takes hundreds of decisions to follow. When the target drifts slowly across a boundary, as it does with temperature and supply, the signs stay one-sided after the carry and the lock detector declares a loss.

### 10.2 Trim after a carry

Every carry of the held code in gear 3 starts a trim. The trim first waits one decision in plain gear 3, because the decision that arrives next was taken before the new code acted. It then runs six stages of 16 decisions. During these the units follow the sign for the whole cycle as in gear 2, one unit more on a late decision and one less on an early one, and the integral step starts at 64 LSB and halves at each stage (64, 32, 16, 8, 4 and 2). Gear 3 then resumes with its step of 1 LSB and the pulsed unit. The trim needs no knowledge of the step, so no register was added.

The first stage moves the frequency by 0.06 to 0.08 step a decision, which takes up a change of 0.78 step within about a dozen decisions while one unit (0.25 to 0.32 step, about 0.5 ps a cycle) holds DIV. The halving leaves the integral within a few LSB of the target when gear 3 resumes. A stage of 16 decisions lets the limit cycle of each stage settle before the next.

The gear stays 3 and the lock windows go on counting, so lock stays asserted through a trim, and a trim that does not settle still ends in a loss. A carry during a trim starts it again, and a regear or a fallback ends it. A carry in gears 0 to 2 starts none, because those gears follow any change with their own steps.

The trim is set by the module parameters of `ctrl` and `pi_filter` given in the following table.

| Parameter | Default | Meaning |
|-----------|---------|---------|
| TRIM_INTEGRAL | 64 | integral step of the first stage, 1/1024 fine step |
| TRIM_STAGE | 16 | decisions a stage |
| TRIM_STAGES | 6 | stages, at most 7, with 0 turning the trim off |

### 10.3 Drift runs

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

### 10.4 Bench cases

The logic bench carries two drift cases, built as in section 10.3 with the steps that the rows allow at their ends. Their plants are given in the following table.

| Case | Boundary | Step s | Weight w | s less 4w |
|------|----------|--------|----------|-----------|
| drift_carry_low | 63 to 64, thermometer | 0.5 | 0.32 | -0.78 |
| drift_binary_high | 71 to 72, binary | 1.5 | 0.29 | +0.34 |

Each case checks that lock comes before the ramp and holds to the end, that DIV stays within 5 ps of REF while locked, that the mean frequency lies within 10 kHz of the moving target, that the gear stays 3, that exactly one carry is made, from the boundary code up and on the slow ramp, and that DIV stays within 8 ps peak-to-peak on the slow ramp. In `signoff sim signoff/bulvane.toml logic --out build/logic` both passed, drift_carry_low with the carry at cycle 5383 and 6.17 ps, drift_binary_high with the carry at cycle 4983 and 3.68 ps. With the trim turned off (TRIM_STAGES = 0) both cases missed five of their six checks. The bench printed `cases = 18` and `failures = 0`. That run took 21.4 s of CPU (20.6 s user, 0.8 s system) with other runs sharing the machine, and `python3 benches/logic.py` alone took 20.8 s, against 15.6 s before the two cases were added.

The measurements of the cases (excursion, code changes, longest run) are tested in tests/logic_checks.test.py, and the plant and REF of the cases in tests/logic_drift.test.py. The Icarus testbench has a case carry_trim, which checks the wait, the six stages of integral steps and units, the return to gear 3, a carry down, the end of a trim at a regear and that a carry in gear 2 starts no trim.

### 10.5 Failures met

#### 10.5.1 Loss at a small difference

The first runs of the drift lost lock even where the step and four cells differed by 0.07 step, while DIV stayed within 2.7 ps of REF. After the carry the signs stayed early for about 75 decisions while the integral caught up, and the loss rule counts two one-sided windows of 32 whatever the phase. The trim takes the difference up within its first stage, so the windows stay balanced.

#### 10.5.2 Runs after a fixed trim

The first trims, a fixed first stage of 32 or 64 LSB followed by 8 LSB up to the 80th decision, held lock at every point but left up to 33 decisions of one sign in a row (s = 0.5, w = 0.32), with sliding 32-decision sums up to 32. Gear 3 then resumed with an error of some tens of LSB that its own step took a window to remove. A first stage of 128 for 4 decisions lost lock at s = 1.0, w = 0.32. The trim now halves its step at every stage, and a sixth stage of 2 LSB brought the longest run of four detector seeds down from 37 to 24.

#### 10.5.3 Kick on a stale decision

The decision that the logic uses right after a carry was taken before the new code acted. When it happened to be early while the carry had lowered the frequency, the first trim step added to the error, and DIV rose 3.4 ps in two cycles. The case drift_carry_low then gave 7.69 ps peak-to-peak and missed its 5 ps check with DIV 5.47 ps from REF. The trim now waits that one decision in plain gear 3, which gave 6.17 ps there.

#### 10.5.4 A lock on another code

A drift run that started from a preset in gear 1 locked on code 65 at a level of 424 LSB in place of code 63 near 2024, because the hysteresis lets two held codes make the same frequency and the acquisition chose the other. The drift runs start in gear 3 at the boundary code with the counters landing on REF, so no acquisition takes place.

#### 10.5.5 The last phase against an unmoved edge

The static runs first read 2.4 to 3.0 ps. The harness moves no REF edge past the last cycle of a scenario, so the phase of the last cycle was taken against an edge off the ramp, about 2.2 ps away. The last cycle is left out of every drift figure.

### 10.6 Open items

The figures of this section come from the logic bench's plant, which has no code lag, detector offset, gray zone or F4 step pattern, and the worst carry took 6.34 ps of the 8 ps that the specification allows the whole deterministic jitter. The model bench's dj runs do not yet drift across a fine boundary. A correction of the carry learned from the integral's movement during the trim (a normalisation of the oscillator gain) would shrink later crossings of a boundary already crossed, and is not built. These stand in signoff/pending.

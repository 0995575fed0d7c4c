# Control logic notes

## 1 Design

The control logic (`ctrl`) runs on the rising REF edge. It holds the proportional-integral filter with its four gears (`pi_filter`), the first-order sigma-delta that drives the dither cell (`sigma_delta`), the restart of the counters and phase rotation, and the pass-through of the divider program. It starts from the preset band, fine code and gear on its inputs. Band search, sequencer, lock detector, monitor counter and register block are not built yet, so `mon_en` is held low and `mon_clr` high.

The integral is 17 bits wide: the fine code and ten bits below it. Bits 9 and 8 drive the three quarter-step cells as a thermometer, and bits 7 to 0 feed the sigma-delta, whose output follows the integral one cycle later. The fraction starts at half a fine step after reset.

`restart` is high during reset and stays high at the first REF edge after `rst_n` rises. It falls, and `rotate_rstb` rises, just after the second edge, so the counters start on the third. The filter holds its codes through the fourth edge and acts from the fifth, whose decision was taken on the first DIV edge after the restart.

The gains of each gear are listed in the following table. A late decision (EARLY low) raises the frequency, and both ends of the integral and of the fine code are clipped.

| Gear | Proportional | Integral step (LSB) | Decisions |
|------|--------------|---------------------|-----------|
| 0    | 16 fine steps on `fine` | 512 | 64 |
| 1    | 2 fine steps on `fine` | 64 | 128 |
| 2    | P7..P1 at 5 or 3 units (mid-scale 4) | 8 | 256 |
| 3    | P0 high on a late decision, P7..P1 at 4 units | 1 | until reset |

## 2 Co-simulation wrapper

`ctrl_cosim` is compiled by `make rtl` to build/rtl/ctrl_cosim.vvp and loaded as follows, with the image copied into the folder ngspice runs in:

```
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=100p
```

d_cosim maps the first node of each vector to the most significant bit of the first port. The input vector is given in the following table, first node first.

| Bits | Signal |
|------|--------|
| 24 | clk (REF) |
| 23 | rst_n |
| 22 | early |
| 21..19 | mon[2:0] |
| 18..15 | preset_coarse[3:0] |
| 14..8 | preset_fine[6:0] |
| 7..6 | preset_gear[1:0] |
| 5..3 | p_count[2:0] |
| 2..0 | s_count[2:0] |

The output vector is given in the following table, first node first. It is made of the ports `codes_out[22:0]` and `control_out[9:0]` in that order (see 3.1).

| Node | Signal |
|------|--------|
| 1..4 | coarse[3:0] |
| 5..11 | fine[6:0] |
| 12..14 | quarter[2:0] |
| 15 | dither |
| 16..23 | prop[7:0] |
| 24 | restart |
| 25 | rotate_rstb |
| 26..28 | p_out[2:0] |
| 29..31 | s_out[2:0] |
| 32 | mon_en |
| 33 | mon_clr |

## 3 Failures met

### 3.1 A 33-bit output port hangs ngspice

A wrapper with one 33-bit output port hung ngspice at the first transient step, while the same test with 32 bits ran. The Icarus shim of d_cosim keeps each port's value in one 32-bit word. The outputs therefore leave the wrapper on two ports. d_cosim joins the ports in declaration order, so the SPICE instance still has exactly one input vector and one output vector. A future output must go on `control_out` while it has room, and a third port is needed beyond 32 bits on either.

### 3.2 `$isunknown` is wrong on wide operands

In Icarus 13, `$isunknown` returned 1 for a fully known operand wider than 32 bits, so the testbench counted every output as unknown. The testbench tests a reduction XOR against `1'bx` instead.

### 3.3 Constant selects in `always_comb`

Icarus warned that part selects inside `always_comb` were not fully supported. The saturating adders and the quarter decode were rewritten as continuous assignments, which compile without warnings.

### 3.4 Start phase of the behavioural loop

The first behavioural run started 44 ps late instead of 30 ps. The dac bridges hold every code at 0 V until the first REF edge has reset the logic, so the oscillator ran 380 MHz low for about 0.2 ns. The deck now runs the oscillator at the preset frequency for the first nanosecond.

### 3.5 linearize and cutout limits

`linearize` and `cutout` ignored limits given with `set`, and wrote every time point. They read the limits from vectors of the current plot (`let lin-tstep = 10p`, `let cut-tstart = ...`), which the deck now uses.

## 4 Binary carry of the fine bank

At a major carry of the fine bank (63 to 64) all seven bits switch. If the 64-step bit is off by part of a step, the tuning curve has a gap or a fold there, and the integral dithers across the carry, switching every bit each time.

No hysteresis is implemented, because the sub-step cells have no range to spare. Three quarter-step cells and the dither cell cover exactly one fine step. Below a carry the code already uses all four cells at its top, and above it starts with all of them off. Holding the binary code past the carry would only clip the sub-step value, which adds a dead band to the loop and cannot close a gap.

One more quarter-step cell in capsub (1.25 steps of range) would allow it. The logic would then keep the lower binary code until the integral passes the carry by a quarter step, and the upper code until the integral falls below the carry. That also covers a gap of up to a quarter step. The alternative without an analog change is to measure the weight of the 64-step bit with the monitor and move the carry in the integral's mapping, which fits with the band search.

## 5 Verification

The Icarus testbench (tests/rtl/ctrl_tb.sv, run by tests/ctrl.test.tcl) checks reset values, restart timing, the proportional sign and size in each gear, the quarter cells, the integral step in each gear, clipping, the sigma-delta average, the gear lengths and the program pass-through. It also checks every cycle that no output is unknown and that the wrapper's vectors match `ctrl`.

The behavioural loop (`make loop-behavioural`) starts in gear 1 at fine code 62, 1.9 MHz low, with DIV 30 ps late. Its oscillator model gives 4.000 GHz at a mean fine code of 64.384 when the pulsed unit is high half the time. The result of benches/loop_behavioural.sp (behavioural oscillator, divider and detector, logic through d_cosim, no corner) is given in the following table. The run is deterministic and gave the same figures twice.

| Figure | Value |
|--------|-------|
| Locked over the last 16 cycles | yes |
| DIV offset over the last 16 cycles | -0.24 to 0.28 ps |
| Oscillator periods in each DIV period | 32 |
| Frequency over the last 16 cycles | 3.999993 GHz |
| REF cycles until DIV stays within 10 ps | 32 (0.256 us) |
| Peak-to-peak offset, last 64 cycles of gear 1, 2, 3 | 16.6, 2.1, 0.6 ps |
| Final codes | coarse 8, fine 64, quarter 001, prop 00011111 |
| Mean fine code with sub-step cells, last 64 cycles | 64.383 |
| Run time, one thread | 220 s of CPU, 5 to 7 minutes on the shared machine |

# Counters notes

## 1 Design

The counters divide F4 (0.9 to 1.075 GHz, from phasesel) by the program value P and drive the modulus control of the 4/5 prescaler, so that DIV has a period of N = 4P + S oscillator periods. Every flop is a true single-phase clock (TSPC) flop clocked by F4, built from the leaf cells below.

| Cell | Use | MOS |
|------|-----|-----|
| cnt_back | precharged stage and output latch, after a front of its own | 6 |
| cnt_backd | as cnt_back with an output sized for equal rise and fall (PW) | 6 |
| cnt_dff | inverting flop, rising edge | 9 |
| cnt_dffn | inverting flop, falling edge | 9 |
| cnt_maj | inverting majority gate of the compare chains | 10 |

The count u runs from 1 to P and returns to 1. The front of each count flop forms the next state, which is u + 1 while `advance` is high and 1 otherwise. Two majority chains compare u with the static program values. The first finds u = P, which ends the period, and the second finds u <= S, which is registered as MC. MC is therefore high for S consecutive F4 cycles of every period, and each of those cycles adds one oscillator period in the prescaler.

DIV is the complement of u2, buffered by two inverters, so its rising edge comes from the u2 flop as u returns from 7 to 1. It is high for the three counts 1 to 3. PW is the registered terminal count, high for the F4 cycle after u = P.

The ports are listed in the following table.

| Port | Direction | Function |
|------|-----------|----------|
| F4 | in | prescaler output, 0.9 to 1.075 GHz, CMOS |
| REF | in | reference from refbuf, 125 MHz |
| RESTART | in | active high, from the logic, changes just after a rising REF edge |
| P2 P1 P0 | in | program value P, static |
| S2 S1 S0 | in | swallow value S, static |
| MC | out | modulus control to pscctrl, registered, changes about 0.1 to 0.2 ns after a rising F4 edge |
| DIV DIVB | out | divided clock and its complement, to bbpd |
| PW | out | one F4 period once per DIV period, to capprop |
| VDD VSS | supply | 1.2 V |

## 2 Restart

While RESTART is high the count is held at 1. RESTART is sampled by REF in the flop `go`, and `go` is sampled on both edges of F4. The falling-edge sample (`run`) releases the count. The rising-edge sample (`early`) tells whether `go` arrived in the first or the second half of the F4 period before the release, which halves the uncertainty of the start to two oscillator periods.

The first MC pulse after a hold is dropped, and two more when `early` is set. The first DIV rise then falls in a window two oscillator periods wide, near the REF edge one period after the start. The drop of the first pulse is recognized as u = 1 with PW low, which happens only on leaving a hold. The landing is set for P = 7 and S from 3 to 5, which covers both rates. MC stays low during a hold, so the prescaler does not rotate while the counters wait.

## 3 Results

The figures below come from benches/counters.sp on the schematic, with the figures of benches/counters.tcl. F4 comes from a digital model of the prescaler that stretches a cycle to five oscillator periods when it samples MC high. The loads are bbpd on DIV and DIVB, a kit inverter and 10 fF of wire on MC, and a kit inverter and 15 fF of wire on PW. The landing is the time from the REF edge one period after the start to the first DIV rise, so the first DIV rise comes 8 ns plus the landing after the REF edge at which the counters start. It is taken over 13 start phases spread across an F4 period at each rate, with the oscillator 0.25 % fast at N = 32 and 0.25 % slow at N = 31.

The results are given in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| DIV periods checked, at 3.6 and 4.3 GHz, N = 31 and 32 | 28 | 28 | 28 |
| Periods not of N oscillator periods | 0 | 0 | 0 |
| Periods without exactly one PW pulse | 0 | 0 | 0 |
| DIV duty cycle (%) | 41.4 to 43.0 | 42.0 to 43.7 | 41.3 to 42.7 |
| PW width less its F4 period, largest (ps) | 9.2 | 24.6 | 6.7 |
| MC change to next rising F4 edge, smallest (ps) | 786 | 719 | 833 |
| Rising F4 edge to MC change, smallest (ps) | 142 | 208 | 96 |
| Landing at N = 32, 4.01 GHz (ps) | -354 to +106 | -179 to +282 | -434 to +26 |
| Landing at N = 31, 3.865 GHz (ps) | -338 to +138 | -158 to +320 | -420 to +58 |
| Supply current with F4 at 1.075 GHz (uA) | 67 | 63 | 72 |

The landing was also run at two crossings of the corner ranges, with the landing part of the same bench and ideal wire capacitors in place of cparasitic. These runs were made with the earlier, narrower DIV and DIVB output pair (section 5.4) and were not repeated with the wider pair. The results are given in the following table.

| Landing (ps) | ss, 1.14 V, -40 C, worst-case passives | ff, 1.14 V, 105 C, worst-case passives |
|--------------|------|------|
| N = 32, 4.01 GHz | -126 to +326 | -352 to +105 |
| N = 31, 3.865 GHz | -182 to +371 | -335 to +137 |

## 4 Limits

The count itself holds for any P from 2 to 7 and S up to P. The duty cycle of DIV and the restart landing are set for P = 7. The cell has 176 MOS against a budget of 150. The half-period restart takes 45 of them (the two samplers of `go`, the early flag and its share of the MC front) and the compare chain for a programmable P takes 26.

## 5 Failures met

### 5.1 PW too long by 68 ps
PW was one F4 period plus 68 ps at tt. The output latch of the TSPC back end is weak on purpose, to keep small the dip of an output that stays high across a clock edge, and with the PW load its fall was much slower than its rise. PW never stays high across an edge, so it now has its own back end (cnt_backd) with the output stack sized for equal delays.

### 5.2 Restart landing up to 420 ps late
With one dropped MC pulse on an early start, the first DIV rise landed between -50 and +420 ps at tt, and later at ss_hot. The delays of the `go` flop and of the DIV path (about 0.45 ns together) had been underestimated. One more MC pulse is now dropped after every hold, which moves the window one oscillator period earlier.

### 5.3 Landing sweep covered a quarter of the F4 phases
A first bench restarted the counters every four REF periods with the oscillator slightly off, expecting F4 to slide against REF. The restarts, and the MC pulses between them, locked the F4 phase to REF, and only about 250 ps of the 1 ns F4 period was sampled. Each landing is now a run of its own, REF is moved against F4 by a thirteenth of its period from run to run, and the prescaler model holds its rotation while RESTART is high, as the logic holds RSTB.

### 5.4 DIV edges too slow for the detector
In the closed loop, DIV and DIVB came from inverters of 1 um (PMOS) and 0.5 um (NMOS) into the wire of the loop and the detector's input stage, and their 88 ps edges moved the detector threshold about 35 ps late (Bang-bang detector notes, section 3.5). The output pair is now twice as wide, 2 um (PMOS, two fingers) and 1 um (NMOS). The table above was run with the wider pair. The landing moved by up to 65 ps against the narrower pair and still falls within 0.5 ns of the REF edge at every corner.

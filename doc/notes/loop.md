# Closed Loop Notes

## 1 Design

### 1.1 Bench

The loop bench (bench `loop`) is the command `python3 benches/model.py loop`. The model bench's script runs the Tcl loop runner benches/loop.tcl in the run folder and then repeats its transistor step response on the phase-domain model (benches/lib/model_transistor.py). The runner has two forms, as the specification allows where the whole transistor run takes over 30 minutes a corner. They are listed in the following table.

| Form | Bench | Runs | Locked when |
|------|-------|------|-------------|
| two-run (CI) | `loop` | fixture readings, settling run with behavioural oscillator and divider, ten transistor cycles from the settled codes with a REF step | the settling run holds DIV within 10 ps of REF and 32 oscillator periods in each of its last 16 cycles, all in gear 3, and the ten transistor cycles hold 32 oscillator periods each with at least one code step and one phase move judged and none of the wrong sign |
| full (`make loop`) | `loop_full` | whole transistor top from a 30 ps phase error, 14 cycles to settle and 16 held | DIV within 10 ps of REF and 32 oscillator periods in each of the last 16 cycles |

REFIN comes from a pulse source with 50 ps edges through 100 Ohm. CLKOUT drives the forwarding driver's first inverter and 100 fF of wire. The straps set P = 7, S = 4 (N = 32) and the preset band, fine code and gear, and the logic is held in reset over REF edge 0. The counters restart on edge 3, and the filter acts on the decisions from edge 4 on. ngspice lowers the case of a path in `sim_args`, so the runner links the compiled logic into its folder as ctrl_cosim.vvp.

The first five REF edges come from one source. Each run stops at the first DIV rise after the restart, near edge 4, and a second source in series then places edge 5 and those after it, so that the DIV edge 5 predicted from the fixture's frequency lies the wanted phase after REF at the detector. A REF edge placed in advance could not give a set phase, because the first DIV rise after a restart lands in a window about two oscillator periods wide (Counters notes, section 3).

### 1.2 Fixture readings

Every oscillator figure of the bench is read on the loaded oscillator fixture (benches/osc_fixture.spice) at the corner, at a fixed step of 2 ps, as in the transistor runs. The preset comes from a binary search over the bands at fine code 64, a reading at codes 0 and 127 of the chosen band, and one corrected reading, each over 16 periods from 3 ns.

One more transient then steps through the fine codes from the preset less four to the preset plus four, one code each 3.5 ns, then back down by eight codes, then to the preset with two more sub-step cells, and last with one more unit. Each segment is read from 1.5 ns after its change. The local fine table, the quarter-step weight and the unit come from those readings. The lag of a code change is taken from the oscillator's phase: a change of df that settles late by a lag leaves the phase behind the line of the new frequency by df times the lag, so the lag is the least-squares fit of that gap over the fine changes, weighted by their steps. It runs from the code source's mid-supply crossing, through the kit buffer, to the bank, and is dominated by the change of eight codes.

### 1.3 Settling run

In the settling run only the oscillator and the dividers are behavioural. The top (benches/loop_behavioural.sp, subcircuit `loop_settling`) has the ports of spice/bulvane.spice and the same logic, bridges and kit inverter loads on REF and EARLY, and its analog part holds the transistor cells refbuf and bbpd with their wire loads. The oscillator reads the code pins, looks the fine code up in the fixture's local table (carried on by its mean slope outside it), adds the quarter-step, dither and unit weights, and follows the result with the fixture's lag. DIV is high for 15 of its 32 oscillator cycles, as the counters give it at S = 4, and reaches the detector through a copy of the counters' output pair (2 um and 1 um kit MOS). PW gates unit 0 for the last F4 period. The kit buffers of the code outputs are left out, because they would drive only behavioural blocks and their delay is inside the fixture's lag. MON reads zero, because the run ends before the lock detector's first monitor reading.

The run starts from the preset in gear 1 with DIV 30 ps late at edge 5 and lasts 420 cycles after it, at a maximum step of 20 ps. The gear is read from the pins after each REF edge. Gears 0 and 1 kick the fine code by 16 or 2 steps, gear 2 moves the units by one either side of their level with every decision, and gear 3 holds the units and drives P0 from the decision. The gear-3 span therefore starts after the last fine step over one code or unit step of two, and the last 16 cycles must lie in it with P0 seen both high and low. The mean DIV - REF over those cycles is where the transistor detector holds the loop, and the model takes it as the detector's offset.

### 1.4 Ten transistor cycles

The whole transistor top then starts in gear 1 from the preset band and the fine code that the settling run held at its end. REF edge 5 is placed 20 ps ahead of the predicted DIV edge, so the first compared offset is a REF step of about 20 ps, and the run ends ten cycles later. Gear 1 moves DIV by about 4 ps a cycle, well above the 0.5 ps of sigma-delta dither, so the sign of each correction can be judged.

Each of the ten cycles must hold 32 oscillator periods. A decision is judged only while DIV lies more than 5 ps from REF, because the detector's own offset decides those nearer. On the fine code (T6 to T0 and F3 to F0 at the bank pins, sixteen steps a thermometer cell), the code read after the next REF edge must not step against the decision, and must step with it where the decision before was the opposite one. On the phase, after two agreeing decisions, the DIV period that follows them must bring DIV toward REF. The DIV - REF offset at every REF edge from 4 on is written to response.txt with the code after it. Power is the mean of VDDA and VDD times their currents over the last 8 cycles of this run.

### 1.5 Model repeat

The model repeats the ten transistor cycles with its own plant (model.loop.Plant) through the same logic in Icarus (model.closed_loop). The plant takes the fixture's local table, quarter-step and unit weights and lag at the corner, the preset band, the settled fine code and gear 1, and the settling run's mean offset as the detector's offset. Its counters land at edge 4 where the transistor DIV did, so the first decision is the same, and a first model run gives the offset at edge 5, from which REF is stepped so that the model starts from the transistors' offset there. The code delay from the REF edge to the code pins is taken as 0.2 ns, the sum of the bridge and logic delays of the top. Both responses and both fine codes are written to step_response.txt. The error is defined in the README (section 2).

## 2 Results

## 3 Failures Met

## 4 Open Items

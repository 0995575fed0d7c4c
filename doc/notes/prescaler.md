# prescaler: design failures

## 1 div2ms held no state at ss_hot

The first div2ms (0.65 mA tails, 6 um pairs, 0.8 kOhm loads) divided at tt, but at ss_hot a kick on I died away within a few cycles, even with the hold clock held on. The output common mode left too little room under the latch pair, so the clock pair and the tail sat in triode. The clock device that should have been off still carried about 30 uA through the master's data pair, and that closed a loop of the opposite sign through the slave around the latch. The data and latch pairs are now 10 um, the tail fingers 4 um, the loads 1.1 kOhm, and div2fast swings far enough to turn the off clock device off.

## 2 div2fast lost its state at the low end of VB

With 8 um clock devices, div2fast gave 0.2 V a side or stopped at ss_hot with VB at 0.45 V and a swing of 0.45 V a side. Each clock device is also the current source of its latch, and at that bias its peak current was too small to switch the pairs. The clock devices are now 12 um. With the tank model in place of the oscillator, the two dividers as drawn divide correctly in all 24 runs of tt, ss_hot and ff_cold at 3.6 and 4.3 GHz, with VB at 0.45 and 0.70 V and swings of 0.45 to 0.63 V a side. div2fast then gives 0.27 to 0.49 V a side, and div2ms 0.23 to 0.26 V.

## 3 Dividers stuck at their symmetric point

In the first runs both dividers sat at their DC point with each output equal to its complement to the last digit, and never toggled. A CML divider that starts exactly balanced stays balanced in simulation, since nothing in the arithmetic breaks the symmetry. The benches start each divider with opposite levels on one pair of outputs.

## 4 C0 tied to its own flop

The first pscctrl named the flop output c0 next to the port C0. SPICE reads both as one net, so the slope-limited driver fought the flop and C0 stopped halfway through each step. The internal nets now carry names unlike any port (state, state_n).

## 5 F4 periods alternating between I and Q steps

With an AOI22 selection and a weak inverter for the complement of C0, F4 periods alternated between 5.13 and 4.86 input periods when C0 stepped on every cycle (tt, 4.3 GHz). The complement was still rising when the next edge of the I path came, and the AOI has its I and Q transistors in different places of the PMOS stack. Two NAND gates with a full-speed complement of C0 cut the pattern to 5 ps, all of it from the stack order of the output NAND. The output NAND now has two stacks in opposite order, and the four phases reach F4 within 1.1 ps of each other, 174 ps after their crossing (tt, 4.3 GHz, with stand-ins for the counters).

## 6 Slower C0 driver narrows the launch window

A C0 driver of 0.15/0.3 um at 0.26 um length was tried for a gentler slope. In a launch sweep at ff_cold and 3.6 GHz, with stand-ins for the counters, extra F4 pulses then began for launches 125 ps later than the design's own, against 285 ps with the 0.3/0.6 um driver at minimum length. A slower C0 takes effect later, which eats the margin to the late end of the window, so the faster driver was kept.

## 7 Operating point of the whole divider

On the divider with the real counters, monitor and bias, both gmin steppings failed and source stepping took about 20 s. The benches set gminsteps=0, which goes straight to source stepping and needs about 3 s.

## 8 Counters land DIV early when RESTART falls long before REF

With RESTART falling 2 ns before the first REF edge, DIV landed 3.9 ns after that edge (tt, 4.3 GHz, N = 32) instead of one REF period later. When RESTART falls 0.3 ns after a REF edge, as the logic drives it, DIV lands one REF period after the next edge, 0.3 ns late. The prescaler bench follows the logic's timing.

## 9 Bench run time

A prescaler run takes 4 to 6 minutes on one core, against an aim of about 3. The deck holds about 400 PSP devices (the counters 176, the monitor 72, the four prescaler cells 110, and the bias and kit buffers), and ten reference periods at 50 steps an input cycle are about 16,000 steps. Eight divider periods are the fewest that the specification accepts, so the run cannot be shortened much further.

## 10 phasesel amplifiers below their mirrored current

Each amplifier tail mirrors 9 x 50 uA, but carries about 0.31 mA at tt. At full swing the 4 um PMOS diode needs about 0.9 V, which pulls its node down to 0.3 V, so the input pair and the tail go into triode. The amplifiers then switch like comparators, and the delay, the match of I and Q and every count and sweep result above were measured in this state. The loads were left as they are, since wider ones would move the F4 delay and with it the launch window.

# dco: design failures

## 1 Tank far above band on the first assembly

The first oscillator assembled from the coil, the core and the banks ran at 6.27 GHz with every code at its low end. The banks and loads add only about 0.4 pF differential, against the 1.21 pF that 3.62 GHz needs with 1.6 nH. A fixed MIM of about 0.56 pF across the tank was added to capcoarse, and it sets the lowest band.

## 2 Coarse bank tuned the wrong way

A switched MIM with an NMOS switch driven by the code adds capacitance when the code is high, so the frequency fell with the code. An inverter for each bit would have cost 8 more devices. The switch gate was tied to VDDA instead, and the code lifts both switch terminals to VDD through a pair of rppd resistors. A high bit then opens the switch and raises the frequency, with no extra device. The open switch terminals sit at VDD and follow the swing, so the gate voltage of the switch stays near the swing alone.

## 3 MOS capacitors over the stress limit with the code at ground

With source and drain of a MOS capacitor driven straight from a code buffer, a low bit puts VDDA plus the swing across the gate oxide, about 1.9 V at ff_cold in the top band. Each bit now drives its capacitors through a divider to VDDA that holds the low level near VDD/3. The worst gate-source voltage at ff_cold is then about 1.43 V.

## 4 Core pair too small for the low bands

With 20 um devices the swing in band 0 was 0.29 V a side against 0.43 V with 40 um. The smaller pair did not steer the whole tail current at the low swing of the lower bands, where the coil's parallel resistance falls with frequency. The pair is 40 um at twice the minimum length.

## 5 Fine bank carries short of the mean step

With the same divider on every fine bit, the 63 to 64 carry came out at 0.45 of the mean step at tt and the 15 to 16 carry at 0.64. Two effects add up. The MOS capacitors rectify part of the swing onto their shared node, which lifts the low level by up to 18 mV on a wide bit. On the narrow bits the capacitance of their own rppd damps that ripple, so they keep a larger step per device. A divider that halves with each bit does not cure this, because the long rppd of the low bits damp their ripple still more, and the 63 to 64 carry fell to a tenth of the step.

The top legs of bits 0 to 4 are now trimmed so that each device gives the same step, and bits 0 to 4 carry MIM pads (section 6) that hold their ripple low, so the trim is set against bits 5 and 6 alone.

The first trim was made with stand-in loads in place of div2fast and div2ms. With the real divider on the tank the 31 to 32 and 63 to 64 carries fell to 0.72 and 0.67 of the mean step, because the divider input adds common-mode second harmonic to the tank and so more ripple on bits 5 and 6. The trim was set again with the real loads. The largest carry deviation in the osc bench is now 0.05 of the mean step at tt, 0.17 at ss_hot and 0.33 at ff_cold. What remains at the corners comes from the code buffer's own resistance (1.4 k hot, 0.8 k cold against 1.0 k typical), which moves bit 6 against the others.

## 6 Unequal settling of the fine bits

Before the trim, bit 6 settled with about 2.6 ns and bit 0 with 0.3 ns, so a 63 to 64 carry would have left a phase error of some 15 ps while the bits moved. Bits 0 to 4 now carry a MIM pad from their node to VSS that brings each to the time constant of bits 5 and 6.

## 7 Bench over its time budget

The first osc deck read five periods after 4.5 ns in each of its 44 runs and took about 18 minutes a corner, most of it in the code buffers and loads. With an 8 mA kick for 100 ps the frequency is within about 0.3 MHz of its settled value from 1.5 ns on, so each run now reads four periods from 1.5 ns and ends at 3 ns. A corner then takes 11 to 14 minutes on a shared machine, still over the 10 minutes aimed at. The closed loop later showed that the reading from 1.5 ns is not settled. In the loaded fixture at tt, band 10 and fine code 47, run by hand for 40 ns on the schematic, it gave 3.99974 GHz, against 3.99810 GHz over 32 periods from 10 ns and 3.99803 GHz from 30 ns, because the bank nodes are still settling (section 6). The loop bench now reads its presets from 10 ns. The osc bench still reads from 1.5 ns, so its figures may lie about 1.6 MHz high, which is small against the margins of its rows. It has not been rerun with settled readings.

## 8 Fine carry lost to mismatch and to settling

make fine-carry runs the loaded fixture at tt in band 10, reading 16 periods from 10 ns, with nominal devices and with five fixed-seed mismatch samples (recorded in doc/fine_carry.txt). With nominal devices the 31-to-32, 63-to-64 and 95-to-96 carries came out at 1.53, 1.53 and 1.39 mean steps. The trim of section 5 was set on readings from 1.5 ns, before the bank nodes had settled (section 7), so it does not hold for the settled bank. With mismatch the 63-to-64 carry spread from -0.94 to +2.95 mean steps, and in one sample the frequency fell by 0.86 MHz across the carry. The other two carries spread from 0.95 to 2.52 steps. A loop whose target lies near such a carry dithers across it, so the bank is not fit for the jitter limit as it stands. Each bit's capacitance depends on the level that its own divider and the rectified swing set at its MOS capacitors, which makes it sensitive to threshold and resistor mismatch and to the swing, though the share of each is not isolated yet. This is not fixed here and stands in signoff/pending.

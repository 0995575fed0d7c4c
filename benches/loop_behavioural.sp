* ------------------------------------------------------------------------------
* loop_behavioural.sp    Settling top with behavioural oscillator and dividers
* ------------------------------------------------------------------------------
* The top has the ports of spice/bulvane.spice and the same logic and
* bridges. The kit buffers of the code outputs are left out, because here
* they would drive only the behavioural blocks. Their delay of about 50 ps
* is left out with them, which moves DIV by well under 0.1 ps a code step. The bench replaces every
* .param below with the figures read on the loaded oscillator at its corner.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Frequencies are in MHz from fpreset, the fixture's reading at the preset
* band and fine code with two quarter cells and four units on. The bench
* also rewrites the table of bfine, pairs of fine code and MHz read on the
* fixture around the preset. tlag is the settling of a code change after the
* kit buffer.

.param ratio   = 32
.param twopi   = 6.283185307179586
.param fpreset = 4.0e9
.param pcoarse = 8
.param pfine   = 64
.param kcoarse = 40
.param kunit   = 0.25
.param kprop   = 0.25
.param tlag    = 0.3n
.param thold   = 2n
.param tdiv    = 33.1n

.subckt pll_behavioural VDDA VDD VSS REFIN CLKOUT
+ COARSE3 COARSE2 COARSE1 COARSE0
+ FINET6 FINET5 FINET4 FINET3 FINET2 FINET1 FINET0 FINE3 FINE2 FINE1 FINE0
+ QUARTER2 QUARTER1 QUARTER0 DITHER
+ PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0
+ RESTART RSTB PCOUNT2 PCOUNT1 PCOUNT0 SCOUNT2 SCOUNT1 SCOUNT0
+ MONEN MONCLR
+ REF EARLY MON2 MON1 MON0

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
* Codes are read at the bank pins as fractions of vdd. The target is held at
* the preset until the logic has driven its reset codes, because the bridges
* give 0 V before the first REF edge. Node flag follows the target with the
* bank's lag, and node dev integrates it, in cycles, against fpreset.

bcode code VSS v = (16 * (v(FINET6) + v(FINET5) + v(FINET4) + v(FINET3) + v(FINET2)
+   + v(FINET1) + v(FINET0)) + 8 * v(FINE3) + 4 * v(FINE2) + 2 * v(FINE1) + v(FINE0)) / vdd
bunit unit VSS v = (kunit * (v(QUARTER2) + v(QUARTER1) + v(QUARTER0) + v(DITHER) - 2 * vdd)
+   + kprop * (v(PROP7) + v(PROP6) + v(PROP5) + v(PROP4) + v(PROP3) + v(PROP2) + v(PROP1) - 4 * vdd)
+   + kprop * v(PROP0) * v(pw) / vdd
+   + kcoarse * (8 * v(COARSE3) + 4 * v(COARSE2) + 2 * v(COARSE1) + v(COARSE0) - pcoarse * vdd)) / vdd
bfine fine VSS v = pwl(v(code), 0, -64, 127, 63)
btarget target VSS v = time < thold ? 0 : v(fine) + v(unit)

blag VSS flag i = 1p * (v(target) - v(flag)) / tlag
clag flag VSS 1p
bdev VSS dev i = 1n * 1e6 * v(flag)
cdev dev VSS 1n
rdev dev VSS 1e15

* phase in cycles, with DIV rising first at tdiv
bphase phase VSS v = fpreset * (time - tdiv) + v(dev)
bosc osc VSS v = cos(twopi * v(phase))

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* DIV is high for the first 15 oscillator cycles of its 32, as the counters
* give it at S = 4, and PW for the last four. Both come from the phase, and
* DIV reaches the detector through the counters' own output pair.

bcount count VSS v = vdd / 2 * (1 + tanh(40 * (cos(twopi * (v(phase) - 7.5) / ratio)
+   - cos(twopi * 7.5 / ratio))))
bpw pw VSS v = vdd / 2 * (1 + tanh(40 * (cos(twopi * (v(phase) - 30) / ratio)
+   - cos(twopi * 2 / ratio))))

xoutbp DIVB count VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xoutbn DIVB count VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xoutp  DIV  DIVB  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xoutn  DIV  DIVB  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xoutwb DIVB VSS cparasitic C=2f
xoutw  DIV  VSS cparasitic C=2f

* ------------------------------------------------------------------------------
* Reference and detector
* ------------------------------------------------------------------------------

xrefbuf REFIN REF VDD VSS refbuf
xbbpd REF DIV DIVB EARLY VDD VSS bbpd

xwire_ref   REF   VSS cparasitic C=20f
xwire_div   DIV   VSS cparasitic C=10f
xwire_divb  DIVB  VSS cparasitic C=10f
xwire_early EARLY VSS cparasitic C=10f

* ------------------------------------------------------------------------------
* Monitor ripple counter
* ------------------------------------------------------------------------------
* Node ripple counts I periods (a quarter of the oscillator's) while MONEN is
* high and returns to zero while MONCLR is high, when every bit is held low
* at once as the ripple's clear does. Bit k is high while the count, taken
* half a period on, lies in the upper half of a span of 2^(k+1).

bripple VSS ripple i = 1n * (v(MONCLR) > vdd / 2 ? -v(ripple) / 100p :
+   v(MONEN) > vdd / 2 ? (fpreset + 1e6 * v(flag)) / 4 : 0)
cripple ripple VSS 1n
rripple ripple VSS 1e15
bmon0 MON0 VSS v = v(MONCLR) > vdd / 2 ? 0 :
+   vdd / 2 * (1 - tanh(20 * sin(twopi / 2 * (v(ripple) + 0.5))))
bmon1 MON1 VSS v = v(MONCLR) > vdd / 2 ? 0 :
+   vdd / 2 * (1 - tanh(20 * sin(twopi / 2 * (v(ripple) + 0.5) / 2)))
bmon2 MON2 VSS v = v(MONCLR) > vdd / 2 ? 0 :
+   vdd / 2 * (1 - tanh(20 * sin(twopi / 2 * (v(ripple) + 0.5) / 4)))

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* The output path is not part of the settling run, so CLKOUT is held low.

rclkout CLKOUT VSS 1k

.ends pll_behavioural

* ------------------------------------------------------------------------------
* Settling top
* ------------------------------------------------------------------------------

.subckt loop_settling VDDA VDD VSS REFIN CLKOUT RSTN
+ PRESET_EN PRESET_COARSE3 PRESET_COARSE2 PRESET_COARSE1 PRESET_COARSE0
+ PRESET_FINE6 PRESET_FINE5 PRESET_FINE4 PRESET_FINE3 PRESET_FINE2 PRESET_FINE1 PRESET_FINE0
+ PRESET_GEAR1 PRESET_GEAR0 PRESET_SWALLOW2 PRESET_SWALLOW1 PRESET_SWALLOW0
+ REG_WE REG_ADDR2 REG_ADDR1 REG_ADDR0
+ REG_WDATA15 REG_WDATA14 REG_WDATA13 REG_WDATA12 REG_WDATA11 REG_WDATA10 REG_WDATA9 REG_WDATA8
+ REG_WDATA7 REG_WDATA6 REG_WDATA5 REG_WDATA4 REG_WDATA3 REG_WDATA2 REG_WDATA1 REG_WDATA0

* ------------------------------------------------------------------------------
* Analog
* ------------------------------------------------------------------------------

xanalog VDDA VDD VSS REFIN CLKOUT
+ COARSE3 COARSE2 COARSE1 COARSE0
+ FINET6 FINET5 FINET4 FINET3 FINET2 FINET1 FINET0 FINE3 FINE2 FINE1 FINE0
+ QUARTER2 QUARTER1 QUARTER0 DITHER
+ PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0
+ RESTART RSTB PCOUNT2 PCOUNT1 PCOUNT0 SCOUNT2 SCOUNT1 SCOUNT0
+ MONEN MONCLR
+ REF EARLY MON2 MON1 MON0
+ pll_behavioural

* ------------------------------------------------------------------------------
* Analog to logic
* ------------------------------------------------------------------------------
* Each signal is loaded by a kit inverter, whose output the bridge reads.
* The digital inverter restores the polarity.

xload_ref   ref_n   REF   VDD VSS sg13g2_inv_1
xload_early early_n EARLY VDD VSS sg13g2_inv_1
xload_mon2  mon2_n  MON2  VDD VSS sg13g2_inv_1
xload_mon1  mon1_n  MON1  VDD VSS sg13g2_inv_1
xload_mon0  mon0_n  MON0  VDD VSS sg13g2_inv_1

asense [ref_n early_n mon2_n mon1_n mon0_n]
+      [d_ref_n d_early_n d_mon2_n d_mon1_n d_mon0_n] to_logic
arestore_ref   d_ref_n   d_ref   restore
arestore_early d_early_n d_early restore
arestore_mon2  d_mon2_n  d_mon2  restore
arestore_mon1  d_mon1_n  d_mon1  restore
arestore_mon0  d_mon0_n  d_mon0  restore

* ------------------------------------------------------------------------------
* Straps and register port
* ------------------------------------------------------------------------------

astraps [RSTN PRESET_EN PRESET_COARSE3 PRESET_COARSE2 PRESET_COARSE1 PRESET_COARSE0
+        PRESET_FINE6 PRESET_FINE5 PRESET_FINE4 PRESET_FINE3 PRESET_FINE2 PRESET_FINE1 PRESET_FINE0
+        PRESET_GEAR1 PRESET_GEAR0 PRESET_SWALLOW2 PRESET_SWALLOW1 PRESET_SWALLOW0]
+       [d_rstn d_pen d_pc3 d_pc2 d_pc1 d_pc0
+        d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+        d_pg1 d_pg0 d_ps2 d_ps1 d_ps0] to_logic

aport [REG_WE REG_ADDR2 REG_ADDR1 REG_ADDR0
+      REG_WDATA15 REG_WDATA14 REG_WDATA13 REG_WDATA12 REG_WDATA11 REG_WDATA10 REG_WDATA9 REG_WDATA8
+      REG_WDATA7 REG_WDATA6 REG_WDATA5 REG_WDATA4 REG_WDATA3 REG_WDATA2 REG_WDATA1 REG_WDATA0]
+     [d_we d_ad2 d_ad1 d_ad0
+      d_wd15 d_wd14 d_wd13 d_wd12 d_wd11 d_wd10 d_wd9 d_wd8
+      d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0] to_logic

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The status outputs (lock, cal_fail, register read data) stay digital nodes
* with no analog pin.

alogic [d_ref d_rstn d_early d_mon2 d_mon1 d_mon0
+       d_pen d_pc3 d_pc2 d_pc1 d_pc0
+       d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+       d_pg1 d_pg0 d_ps2 d_ps1 d_ps0
+       d_we d_ad2 d_ad1 d_ad0
+       d_wd15 d_wd14 d_wd13 d_wd12 d_wd11 d_wd10 d_wd9 d_wd8
+       d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0]
+      [d_c3 d_c2 d_c1 d_c0
+       d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_f3 d_f2 d_f1 d_f0
+       d_q2 d_q1 d_q0 d_dither
+       d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+       d_restart d_rstb d_po2 d_po1 d_po0 d_so2 d_so1 d_so0 d_monen d_monclr
+       d_locked d_calfail
+       d_rd15 d_rd14 d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8
+       d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0] ctrl_logic

* ------------------------------------------------------------------------------
* Logic to analog
* ------------------------------------------------------------------------------
* The bridges drive the pins of the behavioural blocks directly.

adrive [d_c3 d_c2 d_c1 d_c0
+       d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_f3 d_f2 d_f1 d_f0
+       d_q2 d_q1 d_q0 d_dither
+       d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+       d_restart d_rstb d_po2 d_po1 d_po0 d_so2 d_so1 d_so0 d_monen d_monclr]
+      [COARSE3 COARSE2 COARSE1 COARSE0
+       FINET6 FINET5 FINET4 FINET3 FINET2 FINET1 FINET0 FINE3 FINE2 FINE1 FINE0
+       QUARTER2 QUARTER1 QUARTER0 DITHER
+       PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0
+       RESTART RSTB PCOUNT2 PCOUNT1 PCOUNT0 SCOUNT2 SCOUNT1 SCOUNT0 MONEN MONCLR] from_logic

* ------------------------------------------------------------------------------
* Bridge and logic models
* ------------------------------------------------------------------------------

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model restore    d_inverter rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=100p

.ends loop_settling

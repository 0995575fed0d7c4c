* ------------------------------------------------------------------------------
* bulvane.spice    Bulvane top: analog on transistors, logic through d_cosim
* ------------------------------------------------------------------------------
* Straps (RSTN, PRESET_*) and the register port (REG_*) are 0/vdd levels.
* ngspice lowers the case of a path in sim_args, so a bench links the
* compiled logic into the folder it runs in as ctrl_cosim.vvp.

.subckt bulvane VDDA VDD VSS REFIN CLKOUT RSTN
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
+ pll_analog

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
* Each output reaches its block through a kit buffer.

adrive [d_c3 d_c2 d_c1 d_c0
+       d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_f3 d_f2 d_f1 d_f0
+       d_q2 d_q1 d_q0 d_dither
+       d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+       d_restart d_rstb d_po2 d_po1 d_po0 d_so2 d_so1 d_so0 d_monen d_monclr]
+      [l_c3 l_c2 l_c1 l_c0
+       l_ft6 l_ft5 l_ft4 l_ft3 l_ft2 l_ft1 l_ft0 l_f3 l_f2 l_f1 l_f0
+       l_q2 l_q1 l_q0 l_dither
+       l_p7 l_p6 l_p5 l_p4 l_p3 l_p2 l_p1 l_p0
+       l_restart l_rstb l_po2 l_po1 l_po0 l_so2 l_so1 l_so0 l_monen l_monclr] from_logic

xbuf_c3       COARSE3  l_c3       VDD VSS sg13g2_buf_1
xbuf_c2       COARSE2  l_c2       VDD VSS sg13g2_buf_1
xbuf_c1       COARSE1  l_c1       VDD VSS sg13g2_buf_1
xbuf_c0       COARSE0  l_c0       VDD VSS sg13g2_buf_1
xbuf_ft6      FINET6   l_ft6      VDD VSS sg13g2_buf_1
xbuf_ft5      FINET5   l_ft5      VDD VSS sg13g2_buf_1
xbuf_ft4      FINET4   l_ft4      VDD VSS sg13g2_buf_1
xbuf_ft3      FINET3   l_ft3      VDD VSS sg13g2_buf_1
xbuf_ft2      FINET2   l_ft2      VDD VSS sg13g2_buf_1
xbuf_ft1      FINET1   l_ft1      VDD VSS sg13g2_buf_1
xbuf_ft0      FINET0   l_ft0      VDD VSS sg13g2_buf_1
xbuf_f3       FINE3    l_f3       VDD VSS sg13g2_buf_1
xbuf_f2       FINE2    l_f2       VDD VSS sg13g2_buf_1
xbuf_f1       FINE1    l_f1       VDD VSS sg13g2_buf_1
xbuf_f0       FINE0    l_f0       VDD VSS sg13g2_buf_1
xbuf_q2       QUARTER2 l_q2       VDD VSS sg13g2_buf_1
xbuf_q1       QUARTER1 l_q1       VDD VSS sg13g2_buf_1
xbuf_q0       QUARTER0 l_q0       VDD VSS sg13g2_buf_1
xbuf_dither   DITHER   l_dither   VDD VSS sg13g2_buf_1
xbuf_p7       PROP7    l_p7       VDD VSS sg13g2_buf_1
xbuf_p6       PROP6    l_p6       VDD VSS sg13g2_buf_1
xbuf_p5       PROP5    l_p5       VDD VSS sg13g2_buf_1
xbuf_p4       PROP4    l_p4       VDD VSS sg13g2_buf_1
xbuf_p3       PROP3    l_p3       VDD VSS sg13g2_buf_1
xbuf_p2       PROP2    l_p2       VDD VSS sg13g2_buf_1
xbuf_p1       PROP1    l_p1       VDD VSS sg13g2_buf_1
xbuf_p0       PROP0    l_p0       VDD VSS sg13g2_buf_1
xbuf_restart  RESTART  l_restart  VDD VSS sg13g2_buf_1
xbuf_rstb     RSTB     l_rstb     VDD VSS sg13g2_buf_1
xbuf_po2      PCOUNT2  l_po2      VDD VSS sg13g2_buf_1
xbuf_po1      PCOUNT1  l_po1      VDD VSS sg13g2_buf_1
xbuf_po0      PCOUNT0  l_po0      VDD VSS sg13g2_buf_1
xbuf_so2      SCOUNT2  l_so2      VDD VSS sg13g2_buf_1
xbuf_so1      SCOUNT1  l_so1      VDD VSS sg13g2_buf_1
xbuf_so0      SCOUNT0  l_so0      VDD VSS sg13g2_buf_1
xbuf_monen    MONEN    l_monen    VDD VSS sg13g2_buf_1
xbuf_monclr   MONCLR   l_monclr   VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Bridge and logic models
* ------------------------------------------------------------------------------

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model restore    d_inverter rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=100p

.ends bulvane

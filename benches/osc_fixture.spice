* ------------------------------------------------------------------------------
* osc_fixture.spice    Oscillator with its loop loads and code buffers
* ------------------------------------------------------------------------------
* Start-up: the tank sits at its DC point, so a bench kicks it at t=0 with a
* current pulse from LP to LN (8 mA for 100 ps, about 0.8 V differential).
* The tail of the core then rises by about 65 mV, which kicks the mirror gate
* IDCO through the tail device, and IDCO recovers with about 3 ns. A bench
* that sets the tail's initial condition near its oscillating mean avoids most
* of that drift.
* The fine code (T6 to T0, F3 to F0) reaches the bank through kit buffers, as
* the logic's outputs do in the loop, because benches step it. Every other
* code is held for a whole run and is tied to its level directly.

.subckt osc_fixture LP LN VDDA VDD VSS C3 C2 C1 C0 T6 T5 T4 T3 T2 T1 T0
+ F3 F2 F1 F0 Q2 Q1 Q0 D P7 P6 P5 P4 P3 P2 P1 P0 PW

* ------------------------------------------------------------------------------
* Oscillator and its bias
* ------------------------------------------------------------------------------

xbias IDCO ID2MS IPSEL ICML VB VDD VSS bias
xdco  LP LN VDDA VSS IDCO C3 C2 C1 C0 t6_b t5_b t4_b t3_b t2_b t1_b t0_b
+ f3_b f2_b f1_b f0_b Q2 Q1 Q0 D P7 P6 P5 P4 P3 P2 P1 P0 PW dco

* ------------------------------------------------------------------------------
* Fine code buffers
* ------------------------------------------------------------------------------

xbt6 t6_b T6 VDD VSS sg13g2_buf_1
xbt5 t5_b T5 VDD VSS sg13g2_buf_1
xbt4 t4_b T4 VDD VSS sg13g2_buf_1
xbt3 t3_b T3 VDD VSS sg13g2_buf_1
xbt2 t2_b T2 VDD VSS sg13g2_buf_1
xbt1 t1_b T1 VDD VSS sg13g2_buf_1
xbt0 t0_b T0 VDD VSS sg13g2_buf_1
xbf3 f3_b F3 VDD VSS sg13g2_buf_1
xbf2 f2_b F2 VDD VSS sg13g2_buf_1
xbf1 f1_b F1 VDD VSS sg13g2_buf_1
xbf0 f0_b F0 VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Tank loads: prescaler core and output path
* ------------------------------------------------------------------------------
* The core is held in reset, with RSTB low and C0, C1, C2 and C0B at the
* levels that pscctrl gives them there, so no pscctrl is needed. div2ms
* still drives the inputs of phasesel, and phasesel takes its bias from
* IPSEL, as in the loop.

xpsc  LP LN VB ID2MS IPSEL VSS VDD VSS VSS VSS mi mib mq mqb f4 VDDA VDD VSS prescaler_core
xcml  LP LN ICML op on VDD VSS cmlbuf
xc2c  op on clk VDD VSS cml2cmos

* forwarding driver, first inverter and its wire
xfwp  fwd clk VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xfwn  fwd clk VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xfww  fwd VSS cparasitic c=100f

.ends osc_fixture

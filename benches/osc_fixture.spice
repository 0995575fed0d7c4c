* ------------------------------------------------------------------------------
* osc_fixture.spice    Oscillator with its loop loads and code buffers
* ------------------------------------------------------------------------------
* Start-up: the tank sits at its DC point, so a bench kicks it at t=0 with a
* current pulse from LP to LN (8 mA for 100 ps, about 0.8 V differential).
* A frequency read over four periods is then good to about 0.3 MHz from 1.5 ns
* on at a 2 ps step, provided the codes are DC from t=0. After a change of the
* fine code the bits settle with a time constant of about 2.6 ns, so a read to
* 0.1 MHz after a full-scale change needs some 17 ns.
* Code inputs are plain 0/vdd levels: each reaches its bank through a kit buffer.

.subckt osc_fixture LP LN VDDA VDD VSS C3 C2 C1 C0 F6 F5 F4 F3 F2 F1 F0 Q2 Q1 Q0 D
+ P7 P6 P5 P4 P3 P2 P1 P0 PW

* ------------------------------------------------------------------------------
* Oscillator and its bias
* ------------------------------------------------------------------------------

xbias IDCO ID2MS IPSEL ICML VB VDD VSS bias
xdco  LP LN VDDA VSS IDCO c3_b c2_b c1_b c0_b f6_b f5_b f4_b f3_b f2_b f1_b f0_b
+ q2_b q1_b q0_b d_b p7_b p6_b p5_b p4_b p3_b p2_b p1_b p0_b pw_b dco

* ------------------------------------------------------------------------------
* Code buffers
* ------------------------------------------------------------------------------

xbc3 c3_b C3 VDD VSS sg13g2_buf_1
xbc2 c2_b C2 VDD VSS sg13g2_buf_1
xbc1 c1_b C1 VDD VSS sg13g2_buf_1
xbc0 c0_b C0 VDD VSS sg13g2_buf_1
xbf6 f6_b F6 VDD VSS sg13g2_buf_1
xbf5 f5_b F5 VDD VSS sg13g2_buf_1
xbf4 f4_b F4 VDD VSS sg13g2_buf_1
xbf3 f3_b F3 VDD VSS sg13g2_buf_1
xbf2 f2_b F2 VDD VSS sg13g2_buf_1
xbf1 f1_b F1 VDD VSS sg13g2_buf_1
xbf0 f0_b F0 VDD VSS sg13g2_buf_1
xbq2 q2_b Q2 VDD VSS sg13g2_buf_1
xbq1 q1_b Q1 VDD VSS sg13g2_buf_1
xbq0 q0_b Q0 VDD VSS sg13g2_buf_1
xbd  d_b  D  VDD VSS sg13g2_buf_1
xbp7 p7_b P7 VDD VSS sg13g2_buf_1
xbp6 p6_b P6 VDD VSS sg13g2_buf_1
xbp5 p5_b P5 VDD VSS sg13g2_buf_1
xbp4 p4_b P4 VDD VSS sg13g2_buf_1
xbp3 p3_b P3 VDD VSS sg13g2_buf_1
xbp2 p2_b P2 VDD VSS sg13g2_buf_1
xbp1 p1_b P1 VDD VSS sg13g2_buf_1
xbp0 p0_b P0 VDD VSS sg13g2_buf_1
xbpw pw_b PW VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Tank loads: prescaler input and output path
* ------------------------------------------------------------------------------

xdiv  LP LN VB dq dqb VDDA VSS div2fast
xms   dq dqb ID2MS mi mib mq mqb VDDA VSS div2ms
xcml  LP LN ICML op on VDD VSS cmlbuf
xc2c  op on clk VDD VSS cml2cmos

* forwarding driver, first inverter and its wire
xfwp  fwd clk VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xfwn  fwd clk VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xfww  fwd VSS cparasitic c=100f

.ends osc_fixture

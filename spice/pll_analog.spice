* ------------------------------------------------------------------------------
* pll_analog.spice    Bulvane analog top, every block on transistors
* ------------------------------------------------------------------------------

.subckt pll_analog VDDA VDD VSS REFIN CLKOUT
+ COARSE3 COARSE2 COARSE1 COARSE0
+ FINET6 FINET5 FINET4 FINET3 FINET2 FINET1 FINET0 FINE3 FINE2 FINE1 FINE0
+ QUARTER2 QUARTER1 QUARTER0 DITHER
+ PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0
+ RESTART RSTB PCOUNT2 PCOUNT1 PCOUNT0 SCOUNT2 SCOUNT1 SCOUNT0
+ MONEN MONCLR
+ REF EARLY MON2 MON1 MON0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias IDCO ID2MS IPSEL ICML VB VDD VSS bias

* ------------------------------------------------------------------------------
* Oscillator and output path
* ------------------------------------------------------------------------------

xdco LP LN VDDA VSS IDCO
+ COARSE3 COARSE2 COARSE1 COARSE0
+ FINET6 FINET5 FINET4 FINET3 FINET2 FINET1 FINET0 FINE3 FINE2 FINE1 FINE0
+ QUARTER2 QUARTER1 QUARTER0 DITHER
+ PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0 PW
+ dco

xcmlbuf LP LN ICML OP ON VDD VSS cmlbuf
xcml2cmos OP ON CLKOUT VDD VSS cml2cmos

* ------------------------------------------------------------------------------
* Feedback divider and monitor
* ------------------------------------------------------------------------------

xdivider LP LN VB ID2MS IPSEL RSTB REF RESTART
+ PCOUNT2 PCOUNT1 PCOUNT0 SCOUNT2 SCOUNT1 SCOUNT0
+ I IB Q QB F4 DIV DIVB PW VDDA VDD VSS
+ divider

xripple3 I IB Q QB MONEN MONCLR MON2 MON1 MON0 VDD VSS ripple3

* ------------------------------------------------------------------------------
* Reference and detector
* ------------------------------------------------------------------------------

xrefbuf REFIN REF VDD VSS refbuf
xbbpd REF DIV DIVB EARLY VDD VSS bbpd

* ------------------------------------------------------------------------------
* Routing estimates
* ------------------------------------------------------------------------------

xwire_ref   REF   VSS cparasitic C=20f
xwire_div   DIV   VSS cparasitic C=10f
xwire_divb  DIVB  VSS cparasitic C=10f
xwire_early EARLY VSS cparasitic C=10f
xwire_pw    PW    VSS cparasitic C=15f

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* About 100 pF of MIM on each supply.

xdecap_vdda VDDA VSS cap_cmim w=80u l=80u m=11
xdecap_vdd  VDD  VSS cap_cmim w=80u l=80u m=11

.ends pll_analog

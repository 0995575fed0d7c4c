* ------------------------------------------------------------------------------
* dco.spice    LC oscillator: coil, core, banks and tank wire
* ------------------------------------------------------------------------------

.subckt dco LP LN VDDA VSS IBIAS C3 C2 C1 C0 T6 T5 T4 T3 T2 T1 T0 F3 F2 F1 F0
+ Q2 Q1 Q0 D P7 P6 P5 P4 P3 P2 P1 P0 PW

xcoil   LP LN VDDA VSS                                   coil
xcore   LP LN IBIAS VDDA VSS                             dcocore
xcoarse LP LN C3 C2 C1 C0 VDDA VSS                       capcoarse
xfine   LP LN T6 T5 T4 T3 T2 T1 T0 F3 F2 F1 F0 VDDA VSS  capfine
xsub    LP LN Q2 Q1 Q0 D VDDA VSS                        capsub
xprop   LP LN P7 P6 P5 P4 P3 P2 P1 P0 PW VDDA VSS        capprop

* tank routing to the banks, divider and buffer, estimated
xwirep  LP VSS cparasitic c=20f
xwiren  LN VSS cparasitic c=20f
xwired  LP LN  cparasitic c=5f

.ends dco

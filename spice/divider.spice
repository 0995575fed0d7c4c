* ------------------------------------------------------------------------------
* divider.spice    Prescaler with its program and swallow counters
* ------------------------------------------------------------------------------

.subckt divider LP LN VB IBMS IBPS RSTB REF RESTART P2 P1 P0 S2 S1 S0
+ I IB Q QB F4 DIV DIVB PW VDDA VDD VSS

xpsc LP LN VB IBMS IBPS mc RSTB I IB Q QB F4 VDDA VDD VSS      prescaler
xcnt F4 REF RESTART P2 P1 P0 S2 S1 S0 mc DIV DIVB PW VDD VSS  counters

xwire_mc mc VSS cparasitic C=10f

.ends divider

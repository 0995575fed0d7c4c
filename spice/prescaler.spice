* ------------------------------------------------------------------------------
* prescaler.spice    Phase-switching 4/5 prescaler and its wires
* ------------------------------------------------------------------------------

.subckt prescaler LP LN VB IBMS IBPS MC RSTB I IB Q QB F4 VDDA VDD VSS

xcore LP LN VB IBMS IBPS sel0 sel0b sel1 sel2 RSTB I IB Q QB F4 VDDA VDD VSS prescaler_core
xctl  F4 MC RSTB sel0 sel0b sel1 sel2 VDD VSS                   pscctrl

* ------------------------------------------------------------------------------
* Wires, estimated
* ------------------------------------------------------------------------------
* The wires inside prescaler_core come with its layout. I and IB run on to
* the monitor, and Q and QB to its dummy input, over the same length. That
* run is taken as about 60 um of Metal2 beside the core at 0.1 fF/um (18 aF
* per um2 and 35 aF per um of edge to substrate, with the bus neighbours).

xwire_i     I     VSS cparasitic C=6f
xwire_ib    IB    VSS cparasitic C=6f
xwire_q     Q     VSS cparasitic C=6f
xwire_qb    QB    VSS cparasitic C=6f
xwire_sel0  sel0  VSS cparasitic C=10f
xwire_sel0b sel0b VSS cparasitic C=10f
xwire_sel1  sel1  VSS cparasitic C=10f
xwire_sel2  sel2  VSS cparasitic C=10f
xwire_f4    F4    VSS cparasitic C=20f

.ends prescaler

* ------------------------------------------------------------------------------
* prescaler.spice    Phase-switching 4/5 prescaler and its wires
* ------------------------------------------------------------------------------

.subckt prescaler LP LN VB IBMS IBPS MC RSTB I IB Q QB F4 VDDA VDD VSS

xfast LP LN VB ck ckb VDDA VSS                                  div2fast
xms   ck ckb IBMS I IB Q QB VDDA VSS                            div2ms
xsel  I IB Q QB sel0 sel0b sel1 sel2 RSTB IBPS F4 VDD VSS       phasesel
xctl  F4 MC RSTB sel0 sel0b sel1 sel2 VDD VSS                   pscctrl

* ------------------------------------------------------------------------------
* Wires, estimated
* ------------------------------------------------------------------------------
* I and IB also run to the monitor, and Q and QB to its dummy input, with the
* same length, so all four phases carry the same wire.

xwire_ck    ck    VSS cparasitic C=8f
xwire_ckb   ckb   VSS cparasitic C=8f
xwire_i     I     VSS cparasitic C=10f
xwire_ib    IB    VSS cparasitic C=10f
xwire_q     Q     VSS cparasitic C=10f
xwire_qb    QB    VSS cparasitic C=10f
xwire_sel0  sel0  VSS cparasitic C=10f
xwire_sel0b sel0b VSS cparasitic C=10f
xwire_sel1  sel1  VSS cparasitic C=10f
xwire_sel2  sel2  VSS cparasitic C=10f
xwire_f4    F4    VSS cparasitic C=20f

.ends prescaler

Bulvane reference buffer testbench
* ------------------------------------------------------------------------------
* refbuf.sp    Delay, edges, duty cycle and current of the reference buffer
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/cells/refbuf.spice
.include ../build/cells/bbpd.spice
.include ../build/cells/counters.spice

.param vdd = 1.2

* ------------------------------------------------------------------------------
* Source and buffer
* ------------------------------------------------------------------------------
* 125 MHz, 0 to VDD with 50 ps edges, through 100 ohm.

vsup   vdd 0 {vdd}
vref   refin 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
rref   refin refsrc 100
vdut   vdd vdd_dut 0
xdut   refsrc REF vdd_dut 0 refbuf

* ------------------------------------------------------------------------------
* Loads: detector, restart flop of the counters, logic inverter and wire
* ------------------------------------------------------------------------------

xbbpd  REF div divb early vdd 0 bbpd
vdiv   div 0 0
vdivb  divb 0 {vdd}
xgo    rst REF go vdd 0 cnt_dff
vrst   rst 0 0
xlogic refl REF vdd 0 sg13g2_inv_1
xwref  REF 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.option method=trap
.tran 10p 42n

.meas tran rise_delay trig v(refsrc) val='vdd/2' rise=3 targ v(REF) val='vdd/2' rise=3
.meas tran fall_delay trig v(refsrc) val='vdd/2' fall=3 targ v(REF) val='vdd/2' fall=3
.meas tran rise_time  trig v(REF) val='0.2*vdd' rise=3 targ v(REF) val='0.8*vdd' rise=3
.meas tran fall_time  trig v(REF) val='0.8*vdd' fall=3 targ v(REF) val='0.2*vdd' fall=3
.meas tran high_time  trig v(REF) val='vdd/2' rise=3 targ v(REF) val='vdd/2' fall=3
.meas tran period     trig v(REF) val='vdd/2' rise=3 targ v(REF) val='vdd/2' rise=4
.meas tran supply     avg i(vdut) from=10n to=34n

.meas tran refbuf_rise_delay_ps param='rise_delay * 1e12'
.meas tran refbuf_fall_delay_ps param='fall_delay * 1e12'
.meas tran refbuf_rise_ps       param='rise_time * 1e12'
.meas tran refbuf_fall_ps       param='fall_time * 1e12'
.meas tran refbuf_duty_pct      param='100 * high_time / period'
.meas tran refbuf_current_ua    param='supply * 1e6'

.end

Bulvane counters testbench
* ------------------------------------------------------------------------------
* counters.sp    Count pattern, MC margin, DIV duty, PW and restart landing
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/cells/counters.spice
.include ../build/cells/refbuf.spice
.include ../build/cells/bbpd.spice

.param vdd      = 1.2
.param fosc     = 4e9
.param pval     = 7
.param sval     = 4
.param tref     = 8n
.param step     = 0
.param tfirst   = {1n + step * 4 / (13 * fosc)}

* ------------------------------------------------------------------------------
* Prescaler stand-in
* ------------------------------------------------------------------------------
* A digital model of the phase-switching 4/5 prescaler. It samples MC at each
* rising F4 edge and stretches the cycle that begins there to five oscillator
* periods. Its rotation is held while RESTART is high, as the logic holds
* RSTB, so F4 keeps its phase against REF up to the restart. F4 reaches the
* counters through kit inverters, as from phasesel.

vctl   ctl 0 0
aosc   ctl osc oscillator
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[{fosc} {fosc}] duty_cycle=0.5
+                       init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

anot0  c0 nc0 gate_not
anot1  c1 nc1 gate_not
anot2  c2 nc2 gate_not
anext0 [nc0 nc2] next0 gate_and
anext1 [c1 c0] next1 gate_xor
anext2 [c1 c0 stretch] next2 gate_and
aff0   next0 osc NULL NULL c0 c0b flop
aff1   next1 osc NULL NULL c1 c1b flop
aff2   next2 osc NULL NULL c2 c2b flop
af4    [nc1 nc2] f4d gate_and
amc    [MC RESTART] [mcd restartd] to_digital
arstb  restartd rstbd gate_not
aask   [mcd rstbd] ask gate_and
afst   ask f4d NULL NULL stretch stretchb flop

.model gate_not   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model gate_and   d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_xor   d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model flop       d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+                       rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model to_digital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40e-12 t_fall=40e-12)

adac   [f4d] [f4a] to_analog
xf4a   f4b f4a vdd 0 sg13g2_inv_1
xf4b   F4  f4b vdd 0 sg13g2_inv_4
xwf4   F4 0 cparasitic C=8f

* ------------------------------------------------------------------------------
* Reference, restart and program values
* ------------------------------------------------------------------------------
* RESTART is high from the start and falls 0.3 ns after the second REF edge,
* as from the logic, so the counters start at the third.

vref   refin 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2 - 50p} {tref})
rref   refin refsrc 100
xrefb  refsrc REF vdd 0 refbuf
xwref  REF 0 cparasitic C=10f
xrefl  refl REF vdd 0 sg13g2_inv_1

vrst   rstin 0 pwl(0 {vdd} {tfirst + tref + 0.3n} {vdd} {tfirst + tref + 0.35n} 0)
xrst   RESTART rstin vdd 0 sg13g2_buf_1

vp2    pin2 0 {vdd * floor(pval / 4)}
vp1    pin1 0 {vdd * (floor(pval / 2) - 2 * floor(pval / 4))}
vp0    pin0 0 {vdd * (pval - 2 * floor(pval / 2))}
vs2    sin2 0 {vdd * floor(sval / 4)}
vs1    sin1 0 {vdd * (floor(sval / 2) - 2 * floor(sval / 4))}
vs0    sin0 0 {vdd * (sval - 2 * floor(sval / 2))}
xp2    P2 pin2 vdd 0 sg13g2_buf_1
xp1    P1 pin1 vdd 0 sg13g2_buf_1
xp0    P0 pin0 vdd 0 sg13g2_buf_1
xs2    S2 sin2 vdd 0 sg13g2_buf_1
xs1    S1 sin1 vdd 0 sg13g2_buf_1
xs0    S0 sin0 vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Counters and their loads
* ------------------------------------------------------------------------------

vsup   vdd 0 {vdd}
vdut   vdd vdd_dut 0
xdut   F4 REF RESTART P2 P1 P0 S2 S1 S0 MC DIV DIVB PW vdd_dut 0 counters

xbbpd  REF DIV DIVB early vdd 0 bbpd
xearly earlyl early vdd 0 sg13g2_inv_1
xmcl   mcl MC vdd 0 sg13g2_inv_1
xwmc   MC 0 cparasitic C=10f
xpwl   pwl PW vdd 0 sg13g2_inv_1
xwpw   PW 0 cparasitic C=15f
xwdiv  DIV 0 cparasitic C=5f
xwdivb DIVB 0 cparasitic C=5f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Patterns at both ends of the F4 range. Restart landings at the two rates
* with the oscillator 0.25 % off, REF and RESTART moved over a whole F4 period
* in 13 runs, since F4 runs freely against REF.

.option method=trap
.tran 20p 90n

.control
set wr_vecnames
set wr_singlescale
set saved = ( v(F4) v(REF) v(RESTART) v(MC) v(DIV) v(DIVB) v(PW) )

alterparam fosc = 3.6e9
alterparam sval = 4
reset
tran 20p 90n
wrdata pattern_3600_32.txt $saved

alterparam sval = 3
reset
tran 20p 90n
wrdata pattern_3600_31.txt $saved

alterparam fosc = 4.3e9
alterparam sval = 4
reset
tran 20p 80n
meas tran idd_counters avg i(vdut) from=30n to=78n
let counters_current_ua = idd_counters * 1e6
print counters_current_ua
wrdata pattern_4300_32.txt $saved

alterparam sval = 3
reset
tran 20p 80n
wrdata pattern_4300_31.txt $saved

alterparam fosc = 4.01e9
alterparam sval = 4
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam step = $step
  reset
  tran 20p 31n
  set table = landing_4010_32_{$step}.txt
  wrdata $table $saved
end

alterparam fosc = 3.8653e9
alterparam sval = 3
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam step = $step
  reset
  tran 20p 31n
  set table = landing_3865_31_{$step}.txt
  wrdata $table $saved
end
.endc

.end

Bulvane behavioural closed loop around the ctrl logic
* ------------------------------------------------------------------------------
* loop_behavioural.sp    Behavioural oscillator and divider with real ctrl
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The oscillator gives 4.000 GHz at coarse 8, fine 64.4 and four proportional
* units, so the preset fine code of 62 with the sub-step cells at half a step
* starts it 1.9 MHz low. fbase is the frequency at coarse 8 and fine 64 with
* no quarter cell or unit on. A bench fitted to a corner overrides these.

.param vdd      = 1.2
.param tref     = 8n
.param tedge    = 50p
.param ratio    = 32
.param twopi    = 6.283185307179586
.param fbase    = 3.9986e9
.param kcoarse  = 40e6
.param kfine    = 1e6
.param kunit    = 0.25e6
.param kprop    = 0.25e6
.param pcoarse  = 8
.param pfine    = 62
.param pgear    = 1
.param tlate    = 30p
.param tstop    = 4.4u
.param fpreset  = {fbase + kcoarse*(pcoarse - 8) + kfine*(pfine - 64) + kunit*2 + kprop*4}
.csparam tstop  = {tstop}
.csparam tcut   = {tstop - 20*tref}

* DIV rises where the oscillator has run a multiple of 32 cycles. The offset
* puts the fourth DIV edge, the first one the filter uses, tlate after REF,
* whose crossing lags its source by the 100 ohm and 20 fF of its input.
.param tfirst   = {4*tref + tedge/2 + 100*20f}
.param phase0   = {4*ratio - fpreset*(tfirst + tlate)}

* ------------------------------------------------------------------------------
* Reference, reset and static inputs
* ------------------------------------------------------------------------------

vref    refsrc  0  pulse(0 {vdd} 0 {tedge} {tedge} {tref/2 - tedge} {tref})
rref    refsrc  ref  100
cref    ref     0    20f

vrst    rstsrc  0  pwl(0 0 3n 0 3.05n {vdd})
rrst    rstsrc  rst_n  1k
crst    rst_n   0      10f

vlow    low     0  0
vhigh   high    0  {vdd}

* preset codes, most significant bit first
vpc3    pc3  0  {vdd*(floor(pcoarse/8) - 2*floor(pcoarse/16))}
vpc2    pc2  0  {vdd*(floor(pcoarse/4) - 2*floor(pcoarse/8))}
vpc1    pc1  0  {vdd*(floor(pcoarse/2) - 2*floor(pcoarse/4))}
vpc0    pc0  0  {vdd*(floor(pcoarse)   - 2*floor(pcoarse/2))}
vpf6    pf6  0  {vdd*(floor(pfine/64) - 2*floor(pfine/128))}
vpf5    pf5  0  {vdd*(floor(pfine/32) - 2*floor(pfine/64))}
vpf4    pf4  0  {vdd*(floor(pfine/16) - 2*floor(pfine/32))}
vpf3    pf3  0  {vdd*(floor(pfine/8)  - 2*floor(pfine/16))}
vpf2    pf2  0  {vdd*(floor(pfine/4)  - 2*floor(pfine/8))}
vpf1    pf1  0  {vdd*(floor(pfine/2)  - 2*floor(pfine/4))}
vpf0    pf0  0  {vdd*(floor(pfine)    - 2*floor(pfine/2))}
vpg1    pg1  0  {vdd*(floor(pgear/2) - 2*floor(pgear/4))}
vpg0    pg0  0  {vdd*(floor(pgear)   - 2*floor(pgear/2))}

* ------------------------------------------------------------------------------
* Control logic through d_cosim
* ------------------------------------------------------------------------------
* Program: P 7, S 4.

abits [ref rst_n early low low low
+      pc3 pc2 pc1 pc0
+      pf6 pf5 pf4 pf3 pf2 pf1 pf0
+      pg1 pg0
+      high high high high low low]
+     [dref drst_n dearly dmon2 dmon1 dmon0
+      dpc3 dpc2 dpc1 dpc0
+      dpf6 dpf5 dpf4 dpf3 dpf2 dpf1 dpf0
+      dpg1 dpg0
+      dpp2 dpp1 dpp0 dps2 dps1 dps0]  tologic

alogic [dref drst_n dearly dmon2 dmon1 dmon0
+       dpc3 dpc2 dpc1 dpc0
+       dpf6 dpf5 dpf4 dpf3 dpf2 dpf1 dpf0
+       dpg1 dpg0
+       dpp2 dpp1 dpp0 dps2 dps1 dps0]
+      [dc3 dc2 dc1 dc0
+       df6 df5 df4 df3 df2 df1 df0
+       dq2 dq1 dq0 ddith
+       dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+       drestart drstb dpo2 dpo1 dpo0 dso2 dso1 dso0 dmon_en dmon_clr]  ctrl_logic

acodes [dc3 dc2 dc1 dc0
+       df6 df5 df4 df3 df2 df1 df0
+       dq2 dq1 dq0 ddith
+       dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+       drestart drstb dpo2 dpo1 dpo0 dso2 dso1 dso0 dmon_en dmon_clr]
+      [c3 c2 c1 c0
+       f6 f5 f4 f3 f2 f1 f0
+       q2 q1 q0 dith
+       p7 p6 p5 p4 p3 p2 p1 p0
+       restart rstb po2 po1 po0 so2 so1 so0 mon_en mon_clr]  fromlogic

.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]
+      delay=100p
.model tologic    adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model fromlogic  dac_bridge out_low=0 out_high=1.2 out_undef=0.6
+      t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Behavioural oscillator
* ------------------------------------------------------------------------------
* The node cycles integrates the frequency, one volt an oscillator cycle.
* Unit 0 acts only inside the PW window. The bridges hold every code at 0 V
* until the first REF edge has reset the logic, so the first nanosecond runs
* at the preset frequency to keep the start phase set by phase0 alone.

bfreq   0  cycles  i = 1n * (time < 1n ? fpreset : fbase
+   + kcoarse * ((8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd - 8)
+   + kfine   * ((64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3)
+                 + 4*v(f2) + 2*v(f1) + v(f0)) / vdd - 64)
+   + kunit   * (v(q2) + v(q1) + v(q0) + v(dith)) / vdd
+   + kprop   * (v(p7) + v(p6) + v(p5) + v(p4) + v(p3) + v(p2) + v(p1)) / vdd
+   + kprop   * v(p0) * v(pw) / (vdd * vdd)))
ccycles cycles  0  1n
rcycles cycles  0  1e15

* Oscillator edges sit a quarter cycle after each DIV edge, so a count
* between DIV edges never sees an oscillator edge on the boundary.
bosc    osc  0  v = vdd/2 * (1 + cos(twopi * (v(cycles) + phase0)))

* ------------------------------------------------------------------------------
* Behavioural divider and PW window
* ------------------------------------------------------------------------------
* DIV has 50 ps edges and a 50% duty cycle. PW is one F4 period (four
* oscillator cycles) centred in each DIV period.

bdiv    div  0  v = vdd/2 * (1 + tanh(56 * sin(twopi * (v(cycles) + phase0) / ratio)))
bpw     pw   0  v = vdd/2 * (1 + tanh(130 * (cos(twopi * (v(cycles) + phase0 - ratio/2) / ratio)
+                  - cos(twopi * 2 / ratio))))

* ------------------------------------------------------------------------------
* Behavioural detector
* ------------------------------------------------------------------------------
* DIV is sampled on the rising REF edge and presented on the falling edge.

asense  [div ref] [ddiv dclk] tologic
ainvert dclk dclkb  invert
asample ddiv dclk  null null  dheld  dheldb  sampler
aretime dheld dclkb  null null  dlead  dleadb  sampler
adecide [dlead] [early] fromlogic

.model invert   d_inverter rise_delay=10p fall_delay=10p
.model sampler  d_dff clk_delay=30p set_delay=30p reset_delay=30p
+      rise_delay=10p fall_delay=10p ic=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Three tables are written in the folder ngspice runs in: tail.txt at every
* time point over the last 20 reference cycles, history.txt every 10 ps over
* the whole run and codes.txt every 1 ns. The cut and linearize limits are
* vectors of the plot, as those commands expect.

.options method=trap
.save v(ref) v(div) v(osc) v(early)
+     v(c3) v(c2) v(c1) v(c0) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
+     v(q2) v(q1) v(q0) v(dith) v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0)
+     v(restart) v(rstb)

.control
tran 1p $&tstop 0 2p uic

set wr_vecnames
set wr_singlescale

let cut-tstart = tcut
let cut-tstop  = tstop
cutout v(ref) v(div) v(osc)
wrdata tail.txt v(ref) v(div) v(osc)

setplot tran1
let lin-tstart = 0
let lin-tstop  = tstop
let lin-tstep  = 10p
linearize v(ref) v(div) v(early)
wrdata history.txt v(ref) v(div) v(early)

setplot tran1
let lin-tstep = 1n
linearize v(c3) v(c2) v(c1) v(c0) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(q2) v(q1) v(q0) v(dith) v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0) v(restart) v(rstb)
wrdata codes.txt v(c3) v(c2) v(c1) v(c0) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(q2) v(q1) v(q0) v(dith) v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0) v(restart) v(rstb)
quit
.endc

.end

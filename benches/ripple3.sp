Bulvane monitor counter testbench
* ------------------------------------------------------------------------------
* ripple3.sp    Monitor counts against input edges, both phases loaded
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/cells/ripple3.spice
.option method=trap

.param vdd   = 1.2
.param fin   = 1.075g

* smallest swing and lowest common mode at the top frequency, the largest at the bottom
.param amp   = {fin > 1g ? 0.1 : 0.15}
.param cm    = {fin > 1g ? 0.8 : 1.0}

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* Windows of 7, 9 and 16 input edges. EN moves a quarter period after a rising
* edge of I, so each window holds a known number of rising edges. The count
* is read 16 ns (two reference cycles) after EN falls, and CLR follows.

.param per  = {1/fin}
.param on1  = {(floor(4n*fin) + 0.25)*per}
.param off1 = {on1 + 7*per}
.param clr1 = {off1 + 16n}
.param on2  = {(floor((clr1 + 4n)*fin) + 0.25)*per}
.param off2 = {on2 + 9*per}
.param clr2 = {off2 + 16n}
.param on3  = {(floor((clr2 + 4n)*fin) + 0.25)*per}
.param off3 = {on3 + 16*per}
.param clr3 = {off3 + 16n}
.param tend = {clr3 + 3n}
.param edge = 50p

.csparam tend = {tend}
.csparam per  = {per}
.csparam on3  = {on3}
.csparam off3 = {off3}
.csparam clr3 = {clr3}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Quadrature CML from the master-slave divider, Q lagging I, through the
* divider's load resistance. EN and CLR come from the logic through kit buffers.

vsup  vdd 0 {vdd}
vi    si  0 sin({cm} {amp}  {fin} 0 0 0)
vib   sib 0 sin({cm} {-amp} {fin} 0 0 0)
vq    sq  0 sin({cm} {amp}  {fin} 0 0 -90)
vqb   sqb 0 sin({cm} {-amp} {fin} 0 0 -90)
ri    si  i  400
rib   sib ib 400
rq    sq  q  400
rqb   sqb qb 400

ven   en_logic 0 pwl(0 0 {on1} 0 {on1 + edge} {vdd} {off1} {vdd} {off1 + edge} 0
+                    {on2} 0 {on2 + edge} {vdd} {off2} {vdd} {off2 + edge} 0
+                    {on3} 0 {on3 + edge} {vdd} {off3} {vdd} {off3 + edge} 0)
vclr  clr_logic 0 pwl(0 {vdd} 2n {vdd} {2n + edge} 0
+                    {clr1} 0 {clr1 + edge} {vdd} {clr1 + 2n} {vdd} {clr1 + 2n + edge} 0
+                    {clr2} 0 {clr2 + edge} {vdd} {clr2 + 2n} {vdd} {clr2 + 2n + edge} 0
+                    {clr3} 0 {clr3 + edge} {vdd} {clr3 + 2n} {vdd} {clr3 + 2n + edge} 0)
xbufen  en  en_logic  vdd 0 sg13g2_buf_1
xbufclr clr clr_logic vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Block under test and its loads
* ------------------------------------------------------------------------------

vimon vdd vdd_mon 0
xmon  i ib q qb en clr mon2 mon1 mon0 vdd_mon 0 ripple3

* phase-select inputs and wire on every phase
xwi   i  0 cparasitic C=10f
xwib  ib 0 cparasitic C=10f
xwq   q  0 cparasitic C=10f
xwqb  qb 0 cparasitic C=10f

* logic inputs
xload2 read2 mon2 vdd 0 sg13g2_inv_1
xload1 read1 mon1 vdd 0 sg13g2_inv_1
xload0 read0 mon0 vdd 0 sg13g2_inv_1

.control
set wr_vecnames
set wr_singlescale

* ------------------------------------------------------------------------------
* Top and bottom input frequency
* ------------------------------------------------------------------------------
* Input skew is the lag of Q behind I less a quarter period, at the pins.

foreach f 1.075g 0.9g
  alterparam fin = $f
  reset
  tran 2p $&tend 0 2p
  let run = $f/1e6
  let diff_i = v(i) - v(ib)
  let diff_q = v(q) - v(qb)
  meas tran t_i when diff_i=0 rise=3 from=on3
  meas tran t_q when diff_q=0 rise=1 from=t_i
  meas tran t_i_idle when diff_i=0 rise=3 from=off3
  meas tran t_q_idle when diff_q=0 rise=1 from=t_i_idle
  meas tran i_count avg i(vimon) from=on3 to=off3
  let idle_from = off3 + 2n
  meas tran i_idle  avg i(vimon) from=idle_from to=clr3
  let skew_count = (t_q - t_i - per/4)*1e12
  let skew_idle  = (t_q_idle - t_i_idle - per/4)*1e12
  let count_ua   = i_count*1e6
  let idle_ua    = i_idle*1e6
  echo "skew_counting_{$&run}_ps = $&skew_count"
  echo "skew_gated_{$&run}_ps = $&skew_idle"
  echo "supply_counting_{$&run}_ua = $&count_ua"
  echo "supply_gated_{$&run}_ua = $&idle_ua"
  wrdata ripple3_{$&run}.txt v(i) v(ib) v(en) v(clr) v(mon2) v(mon1) v(mon0) v(vdd)
end
.endc
.end

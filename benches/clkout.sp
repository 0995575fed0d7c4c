Bulvane clock output testbench
* ------------------------------------------------------------------------------
* clkout.sp    Tank to cmlbuf, cml2cmos and forwarding driver
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/coil.spice
.include ../build/cells/bias.spice
.include ../build/cells/cmlbuf.spice
.include ../build/cells/cml2cmos.spice
.option method=trap

.param vdd    = 1.2
.param coil_q = 11
.param freq   = 4g
.param amp    = 0.45

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------
* The core is replaced by a sine current into the coil and a fixed tank
* capacitor, so LP and LN carry the tank's own impedance and harmonics. The
* drive is set for amp volts a side from the coil's parallel resistance.

.param omega  = {2*3.14159265*freq}
.param rtank  = {omega*1.6n*coil_q*freq/4g}
.param ctank  = {1/(omega*omega*1.6n) - 12.5f - 8f}
.param idrive = {2*amp/rtank}

vsup   vdd 0 {vdd}
xcoil  lp ln vdd 0 coil
ctk    lp ln {ctank}
idrv   ln lp sin(0 {idrive} {freq})
xwtank lp 0 cparasitic C=10f
xwtkn  ln 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------

vibias vdd vdd_bias 0
xbias  dco_d d2_d ps_d icml vb vdd_bias 0 bias
xdco   dco_d dco_d 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xd2ms  d2_d  d2_d  0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xpsel  ps_d  ps_d  0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvb    vb 0 cparasitic C=50f

vicml  vdd vdd_cml 0
xbuf   lp ln icml op on vdd_cml 0 cmlbuf
xwop   op 0 cparasitic C=15f
xwon   on 0 cparasitic C=15f

vic2c  vdd vdd_c2c 0
xc2c   op on clkout vdd_c2c 0 cml2cmos

* forwarding driver: first inverter and its wire
xwire  clkout 0 cparasitic C=100f
xdrvn  drv clkout 0   0   sg13_lv_nmos w=8u  l=0.13u ng=2 m=1
xdrvp  drv clkout vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xwdrv  drv 0 cparasitic C=20f

.control

* ------------------------------------------------------------------------------
* Duty cycle, swing and edges at three frequencies
* ------------------------------------------------------------------------------
* Duty is the time above the mid level over eight whole periods, taken by
* integrating a 0/1 vector. Edges are 20 to 80% of the measured swing.

foreach f 3.85g 4.00g 4.03g
  alterparam freq = $f
  reset
  tran 1p 10n 0 1p
  let tag = $f/1e6
  meas tran top max v(clkout) from=6n to=10n
  meas tran bot min v(clkout) from=6n to=10n
  let mid  = (top + bot)/2
  let lo20 = bot + 0.2*(top - bot)
  let hi80 = bot + 0.8*(top - bot)
  meas tran t_first when v(clkout)=mid rise=1 from=6n
  meas tran t_last  when v(clkout)=mid rise=9 from=6n
  let above = v(clkout) gt mid
  let area  = integ(above)
  meas tran a_first find area at=t_first
  meas tran a_last  find area at=t_last
  meas tran t_down when v(clkout)=mid fall=1 from=t_first
  meas tran r20 when v(clkout)=lo20 rise=1 from=t_down
  meas tran r80 when v(clkout)=hi80 rise=1 from=t_down
  meas tran f80 when v(clkout)=hi80 fall=1 from=r80
  meas tran f20 when v(clkout)=lo20 fall=1 from=r80
  meas tran lp_top max v(lp) from=6n to=10n
  meas tran lp_bot min v(lp) from=6n to=10n
  meas tran i_cml avg i(vicml) from=t_first to=t_last
  meas tran i_c2c avg i(vic2c) from=t_first to=t_last
  let duty    = 100*(a_last - a_first)/(t_last - t_first)
  let swing   = top - bot
  let rise    = (r80 - r20)*1e12
  let fall    = (f20 - f80)*1e12
  let tank    = (lp_top - lp_bot)/2
  let cmlbuf  = i_cml*1e3
  let c2c     = i_c2c*1e3
  echo "duty_{$&tag}_pct = $&duty"
  echo "swing_{$&tag}_v = $&swing"
  echo "rise_{$&tag}_ps = $&rise"
  echo "fall_{$&tag}_ps = $&fall"
  echo "tank_{$&tag}_v = $&tank"
  echo "cmlbuf_{$&tag}_ma = $&cmlbuf"
  echo "cml2cmos_{$&tag}_ma = $&c2c"
end

* ------------------------------------------------------------------------------
* Gate stress in cmlbuf at the largest tank swing
* ------------------------------------------------------------------------------

alterparam freq = 4g
alterparam amp  = 0.6
reset
tran 1p 10n 0 1p
let vgs_in = max(abs(v(lp) - v(xbuf.tail)), abs(v(ln) - v(xbuf.tail)))
let vgd_in = max(abs(v(lp) - v(op)), abs(v(ln) - v(on)))
let vgd_tl = abs(v(icml) - v(xbuf.tail))
meas tran gs_in max vgs_in from=5n to=10n
meas tran gd_in max vgd_in from=5n to=10n
meas tran gd_tl max vgd_tl from=5n to=10n
meas tran gs_tl max v(icml) from=5n to=10n
meas tran lp_top max v(lp) from=6n to=10n
meas tran lp_bot min v(lp) from=6n to=10n
meas tran t_first when v(clkout)={vdd/2} rise=1 from=6n
meas tran t_last  when v(clkout)={vdd/2} rise=9 from=6n
let above = v(clkout) gt {vdd/2}
let area  = integ(above)
meas tran a_first find area at=t_first
meas tran a_last  find area at=t_last
let cmlbuf_stress_v = max(max(gs_in, gd_in), max(gd_tl, gs_tl))
let tank_large_v    = (lp_top - lp_bot)/2
let duty_large_pct  = 100*(a_last - a_first)/(t_last - t_first)
print cmlbuf_stress_v tank_large_v duty_large_pct
.endc
.end

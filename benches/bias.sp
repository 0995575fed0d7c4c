Bulvane bias testbench
* ------------------------------------------------------------------------------
* bias.sp    Bias currents, VB, start-up and VB ripple
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias.spice
.option method=trap

.param vdd   = 1.2
.param tramp = 1u
.param swing = 0
.param warm  = 0

* ------------------------------------------------------------------------------
* Supply and block under test
* ------------------------------------------------------------------------------
* The dc value serves the operating point and the ramp the start-up runs.
* warm = 1 holds the supply up from the start.

vsup   vdd  0 dc {vdd} pwl(0 {warm*vdd} 10n {warm*vdd} {10n + tramp} {vdd})
vibias vdd  vdd_bias 0
xbias  idco id2ms ipsel icml vb vdd_bias 0 bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* diode of each receiving block
vidco  idco  dco_d 0
xdco   dco_d dco_d 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vid2ms id2ms d2_d  0
xd2ms  d2_d  d2_d  0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vipsel ipsel ps_d  0
xpsel  ps_d  ps_d  0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vicml  icml  cml_d 0
xcml   cml_d cml_d 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* divider input: MIM coupling from the tank, gate resistors to VB, input pair
vlp    lp_src vdd sin(0 {swing}  4g)
vln    ln_src vdd sin(0 {-swing} 4g)
rlp    lp_src lp 150
rln    ln_src ln 150
xcp    lp gp cap_cmim w=10u l=10u m=1
xcn    ln gn cap_cmim w=10u l=10u m=1
xrp    vb gp 0 rppd w=0.5u l=38u m=1 b=0
xrn    vb gn 0 rppd w=0.5u l=38u m=1 b=0
xmp    dp gp 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xmn    dn gn 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xrdp   vdd dp 0 rppd w=2u l=4u m=1 b=0
xrdn   vdd dn 0 rppd w=2u l=4u m=1 b=0
xwire  vb 0 cparasitic C=20f

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let idco_ua  = i(vidco)*1e6
let id2ms_ua = i(vid2ms)*1e6
let ipsel_ua = i(vipsel)*1e6
let icml_ua  = i(vicml)*1e6
let own_ua   = (i(vibias) - i(vidco) - i(vid2ms) - i(vipsel) - i(vicml))*1e6
let vb_v     = v(vb)
print idco_ua id2ms_ua ipsel_ua icml_ua own_ua vb_v
set target = $&i(vicml)
set vb_op = $&v(vb)

* ------------------------------------------------------------------------------
* Start-up from a slow and a fast supply ramp
* ------------------------------------------------------------------------------
* Start-up is timed from the start of the ramp to the last crossing of 98%
* of the operating-point current.

tran 1n 3u
let icml_slow_ua = i(vicml)[length(time) - 1]*1e6
let vb_slow_v    = v(vb)[length(time) - 1]
let level = 0.98*$target
meas tran settle_slow when i(vicml)=level cross=last
let start_slow_ns = (settle_slow - 10n)*1e9
print icml_slow_ua vb_slow_v start_slow_ns

alterparam tramp = 10n
reset
tran 0.1n 1u
let icml_fast_ua = i(vicml)[length(time) - 1]*1e6
let vb_fast_v    = v(vb)[length(time) - 1]
let level = 0.98*$target
meas tran settle_fast when i(vicml)=level cross=last
let start_fast_ns = (settle_fast - 10n)*1e9
print icml_fast_ua vb_fast_v start_fast_ns

* ------------------------------------------------------------------------------
* VB under the divider load at 4 GHz
* ------------------------------------------------------------------------------

alterparam warm  = 1
alterparam swing = 0.6
reset
tran 1p 20n
meas tran vb_high max v(vb) from=15n to=20n
meas tran vb_low  min v(vb) from=15n to=20n
meas tran vb_mean avg v(vb) from=15n to=20n
let vb_ripple_mv = (vb_high - vb_low)*1e3
let vb_shift_mv  = (vb_mean - $vb_op)*1e3
print vb_ripple_mv vb_shift_mv
.endc
.end

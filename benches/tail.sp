Bulvane oscillator tail testbench
* ------------------------------------------------------------------------------
* tail.sp    Tail current, its noise and its start-up
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/bias.spice
.include ../build/cells/dcocore.spice
.option method=trap
.temp 27

.param vdd   = 1.2
.param tramp = 10n

* ------------------------------------------------------------------------------
* Supplies, bias and core
* ------------------------------------------------------------------------------
* Both supplies ramp together from 10 ns. The pair's drains sit at VDDA, so
* the core carries its tail current without oscillating, and vtop reads it.

vsup   vdd  0 dc {vdd} pwl(0 0 10n 0 {10n + tramp} {vdd})
vsupa  vdda 0 dc {vdd} pwl(0 0 10n 0 {10n + tramp} {vdd})
xbias  idco id2ms ipsel icml vb vdd 0 bias
xcore  top top idco vdda 0 dcocore
vtop   vdda top 0
htop   sense 0 vtop 1
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* diodes of the other blocks
xd2ms  id2ms id2ms 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xpsel  ipsel ipsel 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcml   icml  icml  0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let tail_ma  = i(vtop)*1e3
let drop_mv  = (v(idco) - v(xcore.ng))*1e3
let fast_v   = v(xcore.fast)
print tail_ma drop_mv fast_v
set target = $&i(vtop)

* ------------------------------------------------------------------------------
* Noise of the tail current
* ------------------------------------------------------------------------------
* The pair passes the tail current to vtop as a cascode, so the output is
* the noise of the drain current of M3, in nA/sqrt(Hz) at each decade.

noise v(sense) vdummy dec 1 1k 10meg
setplot previous
let tail_noise_na = onoise_spectrum*1e9
print frequency tail_noise_na
setplot const

* ------------------------------------------------------------------------------
* Start-up from supply ramps of 10 ns, 1 us and 2 us
* ------------------------------------------------------------------------------
* Start-up is timed from the end of the ramp to the last crossing of 98% of
* the operating-point current, and the window from the end of the ramp to
* the fall of fast. A negative time is within the ramp. The tail is also
* read 200 ns and 456 ns after the fast ramp, where the first 32-cycle window
* of the band search begins and ends.

tran 1n 4u 0 1n uic
let level = 0.98*$target
let half  = 0.5*v(vdda)[length(time) - 1]
meas tran settle_fast when i(vtop)=level cross=last
meas tran window_fast when v(xcore.fast)=half fall=last
meas tran tail_200 find i(vtop) at=220n
meas tran tail_456 find i(vtop) at=476n
let start_fast_ns  = (settle_fast - 20n)*1e9
let window_fast_ns = (window_fast - 20n)*1e9
let band_first_pct = 100*tail_200/$target
let band_end_pct   = 100*tail_456/$target
print start_fast_ns window_fast_ns band_first_pct band_end_pct

alterparam tramp = 1u
reset
tran 1n 5u 0 1n uic
let level = 0.98*$target
let half  = 0.5*v(vdda)[length(time) - 1]
meas tran settle_slow when i(vtop)=level cross=last
meas tran window_slow when v(xcore.fast)=half fall=last
let start_slow_ns  = (settle_slow - 1.01u)*1e9
let window_slow_ns = (window_slow - 1.01u)*1e9
print start_slow_ns window_slow_ns

alterparam tramp = 2u
reset
tran 1n 6u 0 1n uic
let level = 0.98*$target
let half  = 0.5*v(vdda)[length(time) - 1]
meas tran settle_ramp when i(vtop)=level cross=last
meas tran window_ramp when v(xcore.fast)=half fall=last
let start_ramp_ns  = (settle_ramp - 2.01u)*1e9
let window_ramp_ns = (window_ramp - 2.01u)*1e9
print start_ramp_ns window_ramp_ns
.endc
.end

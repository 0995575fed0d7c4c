osc bench: tuning, swing and device stress of the loaded oscillator
* ------------------------------------------------------------------------------
* osc.sp    Tuning, swing and stress of the loaded oscillator
* ------------------------------------------------------------------------------

.include ../spice/dco.spice
.include osc_fixture.spice

* defaults for a run by hand, the corner's values come last
.param vdd=1.2 coil_q=11

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* One run holds one state, run = 1000 * band + fine code. The codes are DC, so
* the banks start settled and only the swing has to build up.

.param run=0
.param band={floor(run/1000)} fcode={run-1000*floor(run/1000)}

vc3  c3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vc2  c2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vc1  c1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vc0  c0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vf6  f6 0 {vdd*(floor(fcode/64)-2*floor(fcode/128))}
vf5  f5 0 {vdd*(floor(fcode/32)-2*floor(fcode/64))}
vf4  f4 0 {vdd*(floor(fcode/16)-2*floor(fcode/32))}
vf3  f3 0 {vdd*(floor(fcode/8)-2*floor(fcode/16))}
vf2  f2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf1  f1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf0  f0 0 {vdd*(floor(fcode/1)-2*floor(fcode/2))}

* quarter-step and proportional units at mid-scale, PW low
vq2  q2 0 0
vq1  q1 0 0
vq0  q0 0 {vdd}
vd   d  0 0
vp7  p7 0 0
vp6  p6 0 0
vp5  p5 0 0
vp4  p4 0 {vdd}
vp3  p3 0 {vdd}
vp2  p2 0 {vdd}
vp1  p1 0 {vdd}
vp0  p0 0 0
vpw  pw 0 0

* ------------------------------------------------------------------------------
* Supplies, fixture and start-up kick
* ------------------------------------------------------------------------------

vsupa vdda 0 {vdd}
vsupd vdd  0 {vdd}

xfix lp ln vdda vdd 0 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 q2 q1 q0 d
+ p7 p6 p5 p4 p3 p2 p1 p0 pw osc_fixture

* bench source, 0.8 V differential at t=0
ikick lp ln pulse(0 8m 0 10p 10p 100p 1)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each run reads four periods of v(lp)-v(ln) from 1.5 ns on, the swing a side
* over the same window, and the largest gate-source or gate-drain voltage of
* every core, tail, switch and MOS-capacitor device over the whole run. Band 8
* is run again at the codes around each binary carry of the fine bank.

.control
set runs = ( 0 127 1000 1127 2000 2127 3000 3127 4000 4127 5000 5127
+ 6000 6127 7000 7127 8000 8127 9000 9127 10000 10127 11000 11127
+ 12000 12127 13000 13127 14000 14127 15000 15127 8001 8002 8003 8004
+ 8007 8008 8015 8016 8031 8032 8063 8064 )

set fine_x   = ( xfix.xdco.xfine.x0 xfix.xdco.xfine.x1 xfix.xdco.xfine.x2 xfix.xdco.xfine.x3 xfix.xdco.xfine.x4 xfix.xdco.xfine.x5 xfix.xdco.xfine.x6 )
set lp_units = ( xfix.xdco.xsub.x0 xfix.xdco.xsub.x2 xfix.xdco.xprop.x0 xfix.xdco.xprop.x2 xfix.xdco.xprop.x4 xfix.xdco.xprop.x6 )
set ln_units = ( xfix.xdco.xsub.x1 xfix.xdco.xsub.x3 xfix.xdco.xprop.x1 xfix.xdco.xprop.x3 xfix.xdco.xprop.x5 xfix.xdco.xprop.x7 )
set coarse   = ( xfix.xdco.xcoarse.a0 xfix.xdco.xcoarse.b0 xfix.xdco.xcoarse.a1 xfix.xdco.xcoarse.b1 xfix.xdco.xcoarse.a2 xfix.xdco.xcoarse.b2 xfix.xdco.xcoarse.a3 xfix.xdco.xcoarse.b3 )

set freqs    = ( )
set swings   = ( )
set stresses = ( )
echo "band fine_code freq_mhz swing_v" > tuning.txt

foreach state $runs
  alterparam run=$state
  reset
  save lp ln vdda xfix.idco xfix.xdco.xcore.tail $fine_x $lp_units $ln_units $coarse
  tran 2p 3n

  * frequency and swing
  let vdiff = v(lp) - v(ln)
  meas tran t_first when vdiff=0 rise=1 td=1.5n
  meas tran t_last  when vdiff=0 rise=5 td=1.5n
  meas tran lp_top  max v(lp) from=1.5n to=3n
  meas tran lp_bot  min v(lp) from=1.5n to=3n
  let freq_mhz = 4/(t_last - t_first)/1e6
  let swing    = (lp_top - lp_bot)/2

  * stress: core and tail
  let worst = vecmax(abs(v(ln) - v(xfix.xdco.xcore.tail)))
  let next  = vecmax(abs(v(lp) - v(xfix.xdco.xcore.tail)))
  let worst = (worst + next + abs(worst - next))/2
  let next  = vecmax(abs(v(lp) - v(ln)))
  let worst = (worst + next + abs(worst - next))/2
  let next  = vecmax(abs(v(xfix.idco)))
  let worst = (worst + next + abs(worst - next))/2
  let next  = vecmax(abs(v(xfix.idco) - v(xfix.xdco.xcore.tail)))
  let worst = (worst + next + abs(worst - next))/2

  * stress: switches, gate on VDDA
  foreach node $coarse
    let next  = vecmax(abs(v(vdda) - v($node)))
    let worst = (worst + next + abs(worst - next))/2
  end

  * stress: MOS capacitors, gate on the tank
  foreach node $fine_x
    let next  = vecmax(abs(v(lp) - v($node)))
    let worst = (worst + next + abs(worst - next))/2
    let next  = vecmax(abs(v(ln) - v($node)))
    let worst = (worst + next + abs(worst - next))/2
  end
  foreach node $lp_units
    let next  = vecmax(abs(v(lp) - v($node)))
    let worst = (worst + next + abs(worst - next))/2
  end
  foreach node $ln_units
    let next  = vecmax(abs(v(ln) - v($node)))
    let worst = (worst + next + abs(worst - next))/2
  end

  * offset keeps six digits to the kHz through the list
  let freq_offset = freq_mhz - 3000
  set freqs    = ( $freqs "$&freq_offset" )
  set swings   = ( $swings "$&swing" )
  set stresses = ( $stresses "$&worst" )
  let band_now = floor($state/1000)
  let code_now = $state - 1000*band_now
  echo "$&band_now $&code_now $&freq_mhz $&swing" >> tuning.txt
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

compose freq    values $freqs
compose swing_v values $swings
compose stress  values $stresses
let freq = freq + 3000

let f_low_ghz  = freq[0]/1000
let f_high_ghz = freq[31]/1000

* overlap of bands k and k+1, as a share of the band step:
* 100 * (f(k,127) - f(k+1,0)) / (f(k+1,0) - f(k,0))
let overlap_min_pct = 1e6
let k = 0
while k < 15
  let overlap = 100*(freq[2*k+1] - freq[2*k+2])/(freq[2*k+2] - freq[2*k])
  let overlap_min_pct = (overlap_min_pct + overlap - abs(overlap_min_pct - overlap))/2
  let k = k + 1
end

* mean step of band 8, and each carry 2^k-1 to 2^k against it
let fine_step_mhz = (freq[17] - freq[16])/127
let fine_carry_max_lsb = 0
let k = 1
while k < 7
  let carry = abs(freq[31+2*k] - freq[30+2*k] - fine_step_mhz)/fine_step_mhz
  let fine_carry_max_lsb = (fine_carry_max_lsb + carry + abs(fine_carry_max_lsb - carry))/2
  let k = k + 1
end

let swing_min_v     = vecmin(swing_v)
let swing_max_v     = vecmax(swing_v)
let device_stress_v = vecmax(stress)

print f_low_ghz f_high_ghz overlap_min_pct fine_step_mhz fine_carry_max_lsb
print swing_min_v swing_max_v device_stress_v
.endc

.end

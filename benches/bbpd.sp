Bulvane bang-bang detector testbench
* ------------------------------------------------------------------------------
* bbpd.sp    Offset, hysteresis, kickback and EARLY timing of the detector
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/cells/bbpd.spice
.include ../build/cells/refbuf.spice
.include ../build/cells/counters.spice

.param vdd     = 1.2
.param tref    = 8n
.param tfirst  = 4n
.param slide   = 0
.param start   = 0
.param divper  = 8n
.param divhigh = 4n

* ------------------------------------------------------------------------------
* Reference through refbuf, loaded as in the loop
* ------------------------------------------------------------------------------
* The REF net also clocks the counters' restart flop and the logic's input
* inverter, and carries the 20 fF of wire estimated for it in the loop.

vref   refin 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2 - 50p} {tref})
rref   refin refsrc 100
xrefb  refsrc REF vdd 0 refbuf
xgo    rstl REF gol vdd 0 cnt_dff
vrstl  rstl 0 0
xrefl  refl REF vdd 0 sg13g2_inv_1
xwref  REF 0 cparasitic C=20f

* ------------------------------------------------------------------------------
* DIV and DIVB as from the counters' output pair
* ------------------------------------------------------------------------------
* DIV moves by slide against REF each cycle. The source leads by 80 ps, the
* extra delay of the REF path, so that DIV first reaches the detector near
* start after REF. The two inverters are the counters' output pair, and each
* net carries its 2 fF in the counters and 10 fF of wire to the detector.

vdiv   divsrc 0 pulse(0 {vdd} {tfirst + start + 80p} 30p 30p {divhigh} {divper + slide})
xdivbp DIVB divsrc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xdivbn DIVB divsrc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdivp  DIV DIVB vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xdivn  DIV DIVB 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xwdiv  DIV 0 cparasitic C=12f
xwdivb DIVB 0 cparasitic C=12f

* ------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------

vsup   vdd 0 {vdd}
rhalfa vdd half 100k
rhalfb half 0 100k
vdut   vdd vdd_dut 0
xdut   REF DIV DIVB EARLY vdd_dut 0 bbpd
xearly earlyl EARLY vdd 0 sg13g2_inv_1
xwout  EARLY 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Slides of 1 ps a cycle across 200 ps, later and then earlier, which covers
* the detector's decision delay at every corner, each followed by a slide of
* 0.1 ps a cycle across 20 ps around the change of EARLY that it found. An
* alternating DIV for the EARLY timing and current. DIV held high for the
* kick on the inputs.

.option method=trap
.tran 20p 1620n

.control
set wr_vecnames
set wr_singlescale
set saved = ( v(REF) v(DIV) v(DIVB) v(EARLY) v(refin) v(divsrc) )

alterparam slide = 1p
alterparam start = -100p
reset
tran 20p 1620n
meas tran flip when v(EARLY)=v(half) fall=1
let fine = -110e-12 + floor((flip - 4e-9) / 8e-9) * 1e-12
wrdata bbpd_slide_later.txt $saved

alterparam slide = 0.1p
alterparam start = $&fine
reset
tran 20p 1620n
wrdata bbpd_fine_later.txt $saved

alterparam slide = -1p
alterparam start = 100p
reset
tran 20p 1620n
meas tran flip when v(EARLY)=v(half) rise=1
let fine = 110e-12 - floor((flip - 4e-9) / 8e-9) * 1e-12
wrdata bbpd_slide_earlier.txt $saved

alterparam slide = -0.1p
alterparam start = $&fine
reset
tran 20p 1620n
wrdata bbpd_fine_earlier.txt $saved

alterparam slide = 0
alterparam start = -2n
alterparam divper = 16n
alterparam divhigh = 8n
reset
tran 20p 100n
meas tran idd_bbpd avg i(vdut) from=10n to=90n
let bbpd_current_ua = idd_bbpd * 1e6
print bbpd_current_ua
wrdata bbpd_alternate.txt $saved

alterparam start = -3n
alterparam divper = 1u
alterparam divhigh = 0.5u
reset
tran 20p 60n
wrdata bbpd_static.txt $saved
.endc

.end

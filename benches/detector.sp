detector bench: threshold, hysteresis and EARLY timing of bbpd with its loop loads
* ------------------------------------------------------------------------------
* detector.sp    Threshold search of the detector with its loop loads
* ------------------------------------------------------------------------------

* The corner, the cells and the kit's standard cells are put in after the
* title line by benches/detector.tcl, which runs this deck.

.param previous = 1

* ------------------------------------------------------------------------------
* Reference through refbuf, loaded as in the loop
* ------------------------------------------------------------------------------
* The REF net also clocks the counters' restart flop and the logic's input
* inverter, and carries the 20 fF of wire estimated for it in the loop.

vref   refin 0 pulse(0 {vdd} 0.1n 50p 50p 3.95n 8n)
rref   refin refsrc 100
xrefb  refsrc REF vdd 0 refbuf
xgo    rstl REF gol vdd 0 cnt_dff
vrstl  rstl 0 0
xrefl  refl REF vdd 0 sg13g2_inv_1
xwref  REF 0 cparasitic C=20f

* ------------------------------------------------------------------------------
* DIV and DIVB as from the counters' output pair
* ------------------------------------------------------------------------------
* The control block moves the source edge. Each net carries its 2 fF in the
* counters and 10 fF of wire to the detector.

vdiv   divsrc 0 pulse(0 {vdd} 0.11n 30p 30p 3.4n 8n)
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
vdut   vdd vdd_dut 0
xdut   REF DIV DIVB EARLY vdd_dut 0 bbpd
xearly earlyl EARLY vdd 0 sg13g2_inv_1
xwout  EARLY 0 cparasitic C=10f
vhalf  half 0 {vdd/2}

* The last decision sits in the SR latch, and the output latch passes it to
* EARLY while REF is low, so each trial starts from that state.
.ic v(xdut.held)={previous*vdd} v(xdut.held_n)={(1-previous)*vdd}

* The default truncation tolerance lets the step grow to the full 100 ps
* across an edge, which moved the threshold by several picoseconds. These
* tolerances agree with fixed 1 ps steps within 0.01 ps at tt and ss_hot.
.option method=trap trtol=1 reltol=1e-5

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each trial is one rising REF edge with DIV placed against it, read in the
* SR latch just before REF falls. DIV stays high for the whole trial, so no
* later edge costs time steps. A first trial centres the search on DIV and REF
* crossing together at the pins. After an early and after a late decision,
* nine halvings of +-12.8 ps close on the threshold to 0.05 ps, and one trial
* 1 ps beyond each end of the bracket checks that the decision follows the
* sign. A last run of two cycles, DIV early and then late, gives the EARLY
* timing and the supply current.

.control
* A vector made after an analysis lives in that analysis' plot and is lost at
* the next one. The search's vectors are made first, in the constant plot,
* and the values that the deck needs as text are variables.
let low    = 0
let high   = 0
let test   = 0
let delay  = 0
let offset = 0
let k      = 0
set base   = 0.11e-9
set span   = 12.8e-12
set steps  = 9

op
let supply_v = v(vdd)
let half_v   = supply_v / 2
set supply = "$&supply_v"
set half   = "$&half_v"

alter @vdiv[pulse] = [ 0 $supply $base 30e-12 30e-12 4e-9 8e-9 ]
tran 100p 4n 0 100p
meas tran tref when v(REF)=v(half) rise=1
meas tran tdiv when v(DIV)=v(half) rise=1
let center_s = tref - tdiv
set center = "$&center_s"
echo "# previous source_s pin_s start_v held_v" > detector_trials.txt

foreach previous 1 0
  alterparam previous = $previous
  reset
  let low  = ($center) - $span
  let high = ($center) + $span
  let k = 0
  while k lt $steps + 2
    if k lt $steps
      let test = (low + high) / 2
    end
    if k eq $steps
      let test = low - 1e-12
    end
    if k eq $steps + 1
      let test = high + 1e-12
    end
    let delay = $base + test
    alter @vdiv[pulse] = [ 0 $supply $&delay 30e-12 30e-12 4e-9 8e-9 ]
    tran 100p 4n 0 100p
    meas tran tref when v(REF)=v(half) rise=1
    meas tran tdiv when v(DIV)=v(half) rise=1
    meas tran start find v(xdut.held) at=0.05n
    meas tran held find v(xdut.held) at=3.9n
    let pin = tdiv - tref
    let offset = test - ($center)
    echo "$previous $&offset $&pin $&start $&held" >> detector_trials.txt
    if k lt $steps
      if held gt $half
        let low = test
      else
        let high = test
      end
    end
    let k = k + 1
  end
end

alterparam previous = 0
reset
let delay = $base + ($center) - 30e-12
alter @vdiv[pulse] = [ 0 $supply $&delay 30e-12 30e-12 3.4e-9 8.06e-9 ]
tran 100p 16.4n 0 100p
meas tran detector_current avg i(vdut) from=8.1n to=16.1n
echo "current $&detector_current" > detector_current.txt
set wr_vecnames
set wr_singlescale
wrdata detector_timing.txt v(REF) v(EARLY)
.endc

.end

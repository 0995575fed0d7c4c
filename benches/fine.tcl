# ------------------------------------------------------------------------------
# fine.tcl    Settled steps of the fine bank on the loaded oscillator
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib tank.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# Every low-segment step that switches a different set of bits, and every
# thermometer carry, read in one transient. With the argument "all", every
# step of the range. A code needs 0.6 ns after its switch before it reads
# within 0.05 MHz, as the tank recovers from the switching. A 4 ps step put
# each step ratio within 0.06 of a 2 ps run, and the slowing of the tank by
# the trapezoidal rule cancels in a ratio.

set codes   {0 1 2 3 4 7 8 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127}
if {[lindex $argv 0] eq "all"} {
    set codes {}
    for {set code 0} {$code <= 127} {incr code} { lappend codes $code }
}
set band    8
set step    4e-12
set start   3.0e-9
set window  0.6e-9
set settle  0.6e-9
set edge    30e-12
set kick    0.012
set hold    [expr {$settle + $window}]

# The tail of the core rises by about 66 mV once the tank swings, and the
# kick that this gives the mirror gate IDCO takes some 10 ns to die away. The
# tail starts there instead: a short first run starts it at its operating
# point plus that rise and reads the rise at this corner, and the run that
# is read starts from that mean. The same first run scales the start-up kick
# so that the first swing lies 3 % above the settled one, at which the tank
# settles soonest (osc bench).
set tail_rise   0.066
set kick_ratio  1.03
set kick_window 0.3e-9

# The tail of cmlbuf falls by 44 to 77 mV once the tank swings, which kicks
# ICML and drifts the frequency for some 20 ns. The first run reads its mean
# as well, and the run that is read starts it there (osc bench).
set cml_fall    0.077

# KLU in place of the default solver halves the factor and solve time, about a
# tenth of the run. Its first operating-point attempt warns of a singular
# matrix and falls back to gmin stepping, which converges.
set solver      klu

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set folder [tank::setting fine DIR]
set vdd    [tank::setting fine VDD]
cd $folder

set plan [tank::sequence $codes $start $hold $edge $vdd]
set sources ""
dict for {pin points} [dict get $plan pwl] {
    append sources "v$pin $pin 0 pwl([join $points { }])\n"
}
foreach {pin level} [list c3 $vdd c2 0 c1 0 c0 0 q2 0 q1 $vdd q0 $vdd d 0 \
        p7 0 p6 0 p5 0 p4 $vdd p3 $vdd p2 $vdd p1 $vdd p0 0 pw 0] {
    append sources "v$pin $pin 0 $level\n"
}
set stop [dict get $plan stop]
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set deck "* fine-step run of the loaded oscillator, band $band
.include [tank::setting fine HEADER]
.include [tank::setting fine NETLIST]
.include $stdcells
.include [file join $root spice dco.spice]
.include [file join $root benches osc_fixture.spice]

.option $solver
.param tail_start=0 cml_start=0 kick_amp=$kick
vsupa vdda 0 $vdd
vsupd vdd  0 $vdd
$sources
xfix lp ln vdda vdd 0 c3 c2 c1 c0 t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0 q2 q1 q0 d
+ p7 p6 p5 p4 p3 p2 p1 p0 pw osc_fixture
ikick lp ln pulse(0 {kick_amp} 0 10p 10p 100p 1)
.ic v(xfix.xdco.xcore.tail)={tail_start} v(xfix.xcml.tail)={cml_start}

.control
op
let tail_start = v(xfix.xdco.xcore.tail) + $tail_rise
alterparam tail_start = \$&tail_start
let cml_start = v(xfix.xcml.tail) - $cml_fall
alterparam cml_start = \$&cml_start
reset
save lp ln xfix.xdco.xcore.tail xfix.xcml.tail
tran $step $start 0 $step
let vd = v(lp) - v(ln)
meas tran tail_mean avg v(xfix.xdco.xcore.tail) from=[expr {$start - $window}] to=$start
meas tran cml_mean avg v(xfix.xcml.tail) from=[expr {$start - $window}] to=$start
meas tran first_peak max vd from=0 to=$kick_window
meas tran steady_peak max vd from=[expr {$start - $window}] to=$start
let kick_next = $kick * $kick_ratio * steady_peak / first_peak
alterparam tail_start = \$&tail_mean
alterparam cml_start = \$&cml_mean
alterparam kick_amp = \$&kick_next
reset
save lp ln
tran $step $stop 0 $step
let vd = v(lp) - v(ln)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata fine.txt vd
rusage all
.endc
.end
"
file delete -force fine.txt
tank::simulate fine $deck

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

lassign [tank::crossings fine.txt] rising falling
set windows [list [list [expr {$start - $window}] $start]]
foreach switch [dict get $plan switches] {
    lappend windows [list [expr {$switch + $settle}] [expr {$switch + $hold}]]
}
set frequencies [lmap span $windows {tank::frequency $rising $falling {*}$span}]
set ratios [tank::ratios $codes $frequencies]
lassign [tank::extremes $ratios] low_code low high_code high
set mean [tank::mean_step $codes $frequencies]

set lines [list "code frequency_mhz step_ratio"]
foreach code $codes frequency $frequencies {
    set ratio ""
    foreach pair $ratios {
        if {[lindex $pair 0] + 1 == $code} { set ratio [format %.4f [lindex $pair 1]] }
    }
    lappend lines [format "%-4d %.4f %s" $code [expr {$frequency / 1e6}] $ratio]
}
set channel [open steps.txt w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "mean_step_mhz = %.4f" [expr {$mean / 1e6}]]
puts [format "step_min_ratio = %.4f" $low]
puts [format "step_min_code = %d" $low_code]
puts [format "step_max_ratio = %.4f" $high]
puts [format "step_max_code = %d" $high_code]
puts [format "steps_read = %d" [llength $ratios]]

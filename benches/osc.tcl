# ------------------------------------------------------------------------------
# osc.tcl    Tuning, swing and stress of the loaded oscillator
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib tank.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# One run a band: fine code 0 read at the end of the start-up, then code 127
# read after the switch. The coarse bank settles over tens of nanoseconds, so
# a band never changes within a run. A first run holds the preset-like code
# for 30 ns to show that a reading at start is settled.
#
# The step is 4 ps, not the 2 ps of the loop deck, to hold the bench near 7
# minutes a corner. It reads every frequency about 3 MHz low (trapezoidal
# rule), which no row of this bench comes near. Presets for the loop are read
# on the same fixture at 2 ps by the loop bench.

set step      4e-12
set start     3.5e-9
set window    0.6e-9
set settle    0.6e-9
set later     30e-9
set edge      30e-12
set kick      0.012
set preset    {8 64}
set low_gain  0.7

# Start-up kick: a current pulse of 100 ps across the tank. The tank settles
# soonest when the first swing after the kick is 3 % above the swing it
# settles at, so each run scales the kick by the ratio that the run before
# read.
set kick_ratio  1.03
set kick_window 0.3e-9

# Tail start, as in the fine bench. A short first run starts the tail at its
# operating point plus 66 mV, the rise that the swing gives it at tt, and
# reads the rise at this corner (56 to 59 mV at ss_hot and ff_cold). Each run
# after it starts from the mean that the run before read, and the bands are
# taken outward from band 8.
set tail_rise 0.066
set order     {8 7 6 5 4 3 2 1 0 9 10 11 12 13 14 15}

# The tail of cmlbuf falls once the tank swings, by 77 mV at tt (44 and 70 mV
# at ss_hot and ff_cold). Through its mirror device that drop kicks ICML,
# which recovers with about 5 ns and takes the frequency with it, 0.1 MHz over
# 30 ns at ff_cold. That tail is started the same way as the core's.
set cml_fall  0.077
set cml_tail  xfix.xcml.tail

# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------
# Gate-source and gate-drain pairs of every device that sees the tank or a
# bank node

set dco xfix.xdco
set pairs [list \
    [list ln $dco.xcore.tail] [list lp $dco.xcore.tail] [list lp ln] \
    [list xfix.idco 0] [list xfix.idco $dco.xcore.tail]]
foreach bit {0 1 2 3} {
    lappend pairs [list vdda $dco.xcoarse.a$bit] [list vdda $dco.xcoarse.b$bit]
}
foreach node {t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0} {
    lappend pairs [list lp $dco.xfine.x$node] [list ln $dco.xfine.x$node] \
        [list $dco.xfine.${node}b $dco.xfine.x$node]
}
foreach {bank count} {xsub 4 xprop 8} {
    for {set unit 0} {$unit < $count} {incr unit} {
        set side [expr {$unit % 2 ? "ln" : "lp"}]
        lappend pairs [list $side $dco.$bank.x$unit] [list $dco.$bank.u${unit}b $dco.$bank.x$unit]
    }
}
foreach bank {xfine xsub xprop} {
    lappend pairs [list vdda $dco.$bank.vl]
}

# Each pair's largest value in the run goes to stress.txt, from the start of
# the first reading on. The start-up kick is a bench stimulus, and the swing
# that it leaves in the first nanoseconds is no stress of the circuit.
proc stress_lines {pairs name from} {
    set lines {"let worst = 0"}
    set index 0
    foreach pair $pairs {
        lassign $pair a b
        set difference [expr {$b eq "0" ? "v($a)" : "v($a) - v($b)"}]
        lappend lines "let pair = abs($difference)" "meas tran next max pair from=$from" \
            "let worst = (worst + next + abs(worst - next)) / 2" \
            "echo \"$name $index \$&next\" >> stress.txt"
        incr index
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set folder [tank::setting osc DIR]
set vdd    [tank::setting osc VDD]
cd $folder

# Code bits as expressions of the parameters band, code_a and code_b
set sources ""
foreach pin {c3 c2 c1 c0} weight {8 4 2 1} {
    append sources "v$pin $pin 0 {vdd*(floor(band/$weight)-2*floor(band/[expr {2 * $weight}]))}\n"
}
foreach pin {t6 t5 t4 t3 t2 t1 t0} cell {7 6 5 4 3 2 1} {
    set a "vdd*min(1,floor(code_a/[expr {16 * $cell}]))"
    set b "vdd*min(1,floor(code_b/[expr {16 * $cell}]))"
    append sources "v$pin $pin 0 pwl(0 {$a} {t_switch} {$a} {t_switch+$edge} {$b})\n"
}
foreach pin {f3 f2 f1 f0} weight {8 4 2 1} {
    set a "vdd*(floor(code_a/$weight)-2*floor(code_a/[expr {2 * $weight}]))"
    set b "vdd*(floor(code_b/$weight)-2*floor(code_b/[expr {2 * $weight}]))"
    append sources "v$pin $pin 0 pwl(0 {$a} {t_switch} {$a} {t_switch+$edge} {$b})\n"
}
foreach {pin level} {q2 0 q1 vdd q0 vdd d 0 p7 0 p6 0 p5 0 p4 vdd p3 vdd p2 vdd p1 vdd p0 0 pw 0} {
    append sources "v$pin $pin 0 {$level}\n"
}

set saved [list lp ln vdda xfix.idco $cml_tail]
foreach pair $pairs { foreach node $pair { if {$node ne "0"} { lappend saved $node } } }
set saved [lsort -unique $saved]

# Runs: name, band, first and second fine code, switch, stop and the start of
# the second reading
set runs {}
lassign $preset preset_band preset_code
lappend runs [list start $preset_band $preset_code $preset_code $start $start \
    [format %.6g [expr {$start - $window}]]]
lappend runs [list settle $preset_band $preset_code $preset_code \
    [format %.6g [expr {$start + $later}]] [format %.6g [expr {$start + $later}]] \
    [format %.6g [expr {$start + $later - $window}]]]
foreach band $order {
    lappend runs [list band$band $band 0 127 $start [format %.6g [expr {$start + $settle + $window}]] \
        [format %.6g [expr {$start + $settle}]]]
}

set control ""
set previous ""
foreach run $runs {
    lassign $run name band code_a code_b switch stop second
    set from [format %.6g [expr {$start - $window}]]
    if {$previous eq ""} {
        set tail "\$tail_dc + $tail_rise"
        set cml "\$cml_dc - $cml_fall"
        set kick_now $kick
    } else {
        set source [expr {$name eq "band9" ? "band8" : $previous}]
        set tail "\$tail_$source"
        set cml "\$cml_$source"
        set kick_now "\$kick_$source"
    }
    append control "
* $name
alterparam band = $band
alterparam code_a = $code_a
alterparam code_b = $code_b
alterparam t_switch = $switch
let tail_next = $tail
alterparam tail_start = \$&tail_next
let cml_next = $cml
alterparam cml_start = \$&cml_next
alterparam kick_amp = $kick_now
reset
tran $step $stop 0 $step
let vd = v(lp) - v(ln)
wrdata $name.txt vd
meas tran tail_mean avg v($dco.xcore.tail) from=$from to=$start
set tail_$name = \"\$&tail_mean\"
meas tran cml_mean avg v($cml_tail) from=$from to=$start
set cml_$name = \"\$&cml_mean\"
meas tran first_peak max vd from=0 to=$kick_window
meas tran steady_peak max vd from=$from to=$start
let kick_next = $kick_now * $kick_ratio * steady_peak / first_peak
set kick_$name = \"\$&kick_next\"
meas tran top_a max v(lp) from=$from to=$start
meas tran bottom_a min v(lp) from=$from to=$start
meas tran top_b max v(lp) from=$second to=$stop
meas tran bottom_b min v(lp) from=$second to=$stop
[stress_lines $pairs $name $from]
let swing_a = (top_a - bottom_a) / 2
let swing_b = (top_b - bottom_b) / 2
echo \"$name \$&swing_a \$&swing_b \$&worst\" >> runs.txt
destroy all
"
    set previous $name
}

set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set deck "* osc runs of the loaded oscillator
.include [tank::setting osc HEADER]
.include [tank::setting osc NETLIST]
.include $stdcells
.include [file join $root spice dco.spice]
.include [file join $root benches osc_fixture.spice]

.param band=0 code_a=0 code_b=0 t_switch=1n tail_start=0 cml_start=0 kick_amp=$kick
vsupa vdda 0 $vdd
vsupd vdd  0 $vdd
$sources
xfix lp ln vdda vdd 0 c3 c2 c1 c0 t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0 q2 q1 q0 d
+ p7 p6 p5 p4 p3 p2 p1 p0 pw osc_fixture
ikick lp ln pulse(0 {kick_amp} 0 10p 10p 100p 1)
.ic v($dco.xcore.tail)={tail_start} v($cml_tail)={cml_start}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let tail_op = v($dco.xcore.tail)
set tail_dc = \"\$&tail_op\"
let cml_op = v($cml_tail)
set cml_dc = \"\$&cml_op\"
save [join $saved { }]
$control
.endc
.end
"
file delete -force runs.txt stress.txt
foreach run $runs { file delete -force [lindex $run 0].txt }
tank::simulate osc $deck

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

set reading [tank::read_runs runs.txt [lmap run $runs {lindex $run 0}]]

set stress 0.0
set swings {}
foreach run $runs {
    lassign $run name band code_a code_b switch stop second
    lassign [dict get $reading $name] swing_a swing_b worst
    set stress [expr {max($stress, $worst)}]
    if {$name eq "start"} continue
    lassign [tank::crossings $name.txt] rising falling
    set first [tank::frequency $rising $falling [expr {$start - $window}] $start]
    set other [tank::frequency $rising $falling $second $stop]
    if {$name eq "settle"} {
        set settle_first $first
        set settle_later $other
        continue
    }
    set low($band)  $first
    set high($band) $other
    lappend swings $swing_a $swing_b
    set swing($band,0)   $swing_a
    set swing($band,127) $swing_b
}

# worst pair, for the log
set channel [open stress.txt r]
set worst_line {}
foreach line [split [string trim [read $channel]] \n] {
    if {$worst_line eq "" || [lindex $line 2] > [lindex $worst_line 2]} { set worst_line $line }
}
close $channel
lassign $worst_line worst_run worst_index worst_value
puts "largest stress: [lindex $pairs $worst_index] in run $worst_run, $worst_value V"

set bands [lsort -integer [array names low]]
set lows  [lmap band $bands {set low($band)}]
set highs [lmap band $bands {set high($band)}]
set overlap     [tcl::mathfunc::min {*}[tank::overlaps $lows $highs]]
set overlap_low [tcl::mathfunc::min {*}[tank::overlaps $lows $highs $low_gain]]

set table [list "band fine_code freq_mhz swing_v"]
foreach band $bands {
    lappend table [format "%d 0 %.4f %.4f" $band [expr {$low($band) / 1e6}] $swing($band,0)]
    lappend table [format "%d 127 %.4f %.4f" $band [expr {$high($band) / 1e6}] $swing($band,127)]
}
set channel [open tuning.txt w]
puts $channel [join $table \n]
close $channel
puts [join $table \n]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "f_low_ghz = %.5f" [expr {$low(0) / 1e9}]]
puts [format "f_high_ghz = %.5f" [expr {$high(15) / 1e9}]]
puts [format "overlap_min_pct = %.2f" $overlap]
puts [format "overlap_low_gain_min_pct = %.2f" $overlap_low]
puts [format "fine_step_mhz = %.4f" [expr {($high($preset_band) - $low($preset_band)) / 127e6}]]
puts [format "device_stress_v = %.4f" $stress]
puts [format "swing_min_v = %.4f" [tcl::mathfunc::min {*}$swings]]
puts [format "swing_max_v = %.4f" [tcl::mathfunc::max {*}$swings]]
puts [format "settle_reading_mhz = %.4f" [expr {$settle_first / 1e6}]]
puts [format "settle_error_mhz = %.4f" [expr {abs($settle_later - $settle_first) / 1e6}]]

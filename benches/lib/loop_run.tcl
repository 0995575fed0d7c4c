# ------------------------------------------------------------------------------
# loop_run.tcl    Decks and readings of the transistor loop bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lock.tcl]
source [file join [file dirname [info script]] probe.tcl]

# Largest time steps. The band search takes 4 ps, where the trapezoidal rule
# pulls the tank about 3.4 MHz low, and the preset's last reading and the
# sweep that the settling run is fitted to take 2 ps. The transistor runs
# allow 4 ps, but ngspice lowers trtol to 1 for their XSPICE devices, which
# holds their steps near 2.4 ps. Restoring trtol aborted them on too small a
# step at ss_hot and ff_cold.
namespace eval loop {
    variable root         [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kick         "pulse(0 8m 0 10p 10p 100p 1)"
    variable step         4e-12
    variable fixture_step 2e-12
    variable edge         50e-12
    variable t_first      1e-9
}

proc loop::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "loop: SIGNOFF_$name is not set, so this is not a signoff run"
    }
    return $::env(SIGNOFF_$name)
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

proc loop::errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc loop::simulate {name body} {
    set deck "$name.sp"
    set channel [open $deck w]
    puts $channel "* $name run of the transistor loop bench\n$body\n.end"
    close $channel
    set status [catch {exec ngspice -b $deck > $name.log 2>@1} message]
    set channel [open $name.log r]
    set text [read $channel]
    close $channel
    set found [loop::errors $text]
    if {$status != 0 || [llength $found] > 0} {
        error "loop: ngspice run $name failed: [lindex [concat $found [list $message]] 0] (see [file normalize $name.log])"
    }
    return $text
}

proc loop::value {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> number]} {
        error "loop: no value $name in the ngspice output"
    }
    return $number
}

proc loop::includes {files} {
    join [lmap file $files {format ".include \"%s\"" $file}] "\n"
}

proc loop::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Preset search on the loaded oscillator
# ------------------------------------------------------------------------------
# The fixture holds the banks at the codes the logic starts with unless told
# otherwise: quarter cells at mid-scale (011), dither low, units 1 to 4 on.
# The fine code sets T0 to T6 by sixteens and F3 to F0 by its low bits. The
# banks settle within a nanosecond, but the start-up kicks the core's mirror
# gate, which drifts for some 10 ns. As in the osc bench, a first run of 3 ns
# starts the tail of the core 66 mV above its operating point with a 12 mA
# kick, and reads the tail's mean and the swing. The run that is read starts
# the tail at that mean, with the kick scaled so that the first swing lies 3 %
# above the settled one, and the frequency is read over 16 periods from 3 ns.

set loop::start_codes {quarter 3 dither 0 prop 30}

proc loop::fixture_levels {band fine codes} {
    set cells {}
    for {set cell 6} {$cell >= 0} {incr cell -1} {
        lappend cells [expr {$fine >= 16 * ($cell + 1) ? 1 : 0}]
    }
    concat [loop::bits $band 4] $cells [loop::bits [expr {$fine % 16}] 4] \
        [loop::bits [dict get $codes quarter] 3] [dict get $codes dither] \
        [loop::bits [dict get $codes prop] 8] 0
}

set loop::fixture_pins {c3 c2 c1 c0 t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0 q2 q1 q0 d
    p7 p6 p5 p4 p3 p2 p1 p0 pw}

# Fixture deck around the given code sources, with the two-step start of
# the tail described above. reading is the control text after the start.
proc loop::fixture_deck {includes vdd sources stop saved reading step} {
    set body [loop::includes $includes]
    append body "
.param tail_start=0 kick_amp=0.012
vsupa vdda 0 $vdd
vsupd vdd  0 $vdd
$sources
xfix lp ln vdda vdd 0 [join $loop::fixture_pins] osc_fixture
ikick lp ln pulse(0 {kick_amp} 0 10p 10p 100p 1)
.ic v(xfix.xdco.xcore.tail)={tail_start}
.control
op
let tail_start = v(xfix.xdco.xcore.tail) + 0.066
alterparam tail_start = \$&tail_start
reset
save lp ln xfix.xdco.xcore.tail
tran 2p 3n 0 [format %.3g $step]
let vd = v(lp) - v(ln)
meas tran tail_mean avg v(xfix.xdco.xcore.tail) from=2.4n to=3n
meas tran first_peak max vd from=0 to=0.3n
meas tran steady_peak max vd from=2.4n to=3n
let kick_next = 0.012 * 1.03 * steady_peak / first_peak
alterparam tail_start = \$&tail_mean
alterparam kick_amp = \$&kick_next
reset
save $saved
tran 2p [format %.6e $stop] 0 [format %.3g $step]
$reading
.endc"
}

proc loop::fixture_frequency {includes vdd step band fine {codes {}}} {
    set codes [dict merge $loop::start_codes $codes]
    set sources {}
    foreach code $loop::fixture_pins bit [loop::fixture_levels $band $fine $codes] {
        append sources "v$code $code 0 [expr {$bit * $vdd}]\n"
    }
    set reading {let vdiff = v(lp) - v(ln)
meas tran t_first when vdiff=0 rise=1 td=3n
meas tran t_last  when vdiff=0 rise=17 td=3n
let freq = 16/(t_last - t_first)
print freq}
    set name [format "fixture_%02d_%03d_%d_%d_%03d_%gps" $band $fine {*}[dict values $codes] [expr {$step * 1e12}]]
    loop::value [loop::simulate $name [loop::fixture_deck $includes $vdd $sources 8e-9 "lp ln" $reading $step]] freq
}

# ------------------------------------------------------------------------------
# Local steps and code lag on the loaded oscillator
# ------------------------------------------------------------------------------
# One transient steps through the fine codes around the preset, one code up
# each dwell, then back down by eight codes, then reads the preset with two
# more sub-step cells and with one more unit. Each change is placed at a
# segment start, where its sources cross mid-supply. Every segment is read
# from 1.5 ns after its start, and the lag of each change comes from the
# phase lines before and after it (loop::change_lag).

set loop::sweep_start 3e-9
set loop::sweep_dwell 3.5e-9
set loop::sweep_settle 1.5e-9

proc loop::sweep_segments {fine} {
    set codes {}
    for {set step -4} {$step <= 4} {incr step} {
        set code [loop::clamp [expr {$fine + $step}] 0 127]
        if {$code ni $codes} { lappend codes $code }
    }
    set segments {}
    foreach code [concat $codes [lindex $codes 0] $fine $fine $fine] \
            extra [concat [lrepeat [expr {[llength $codes] + 2}] {}] {{quarter 7 dither 1}} {{prop 62}}] {
        lappend segments [list $code [dict merge $loop::start_codes $extra]]
    }
    return $segments
}

proc loop::pwl_source {name node levels times vdd} {
    variable edge
    set text "v$name $node 0 pwl(0 [expr {[lindex $levels 0] * $vdd}]"
    set level [lindex $levels 0]
    foreach next [lrange $levels 1 end] time [lrange $times 1 end] {
        if {$next != $level} {
            append text "\n+ [format %.6e [expr {$time - $edge / 2}]] [expr {$level * $vdd}]"
            append text " [format %.6e [expr {$time + $edge / 2}]] [expr {$next * $vdd}]"
            set level $next
        }
    }
    append text ")\n"
}

proc loop::fixture_sweep {includes vdd band fine} {
    variable sweep_start
    variable sweep_dwell
    set segments [loop::sweep_segments $fine]
    set starts {}
    set levels {}
    foreach segment $segments index [lsearch -all $segments *] {
        lappend starts [expr {$index == 0 ? 0.0 : $sweep_start + $index * $sweep_dwell}]
        lappend levels [loop::fixture_levels $band {*}$segment]
    }
    set stop [expr {$sweep_start + [llength $segments] * $sweep_dwell}]
    set sources {}
    foreach pin $loop::fixture_pins position [lsearch -all $loop::fixture_pins *] {
        append sources [loop::pwl_source $pin $pin [lmap row $levels {lindex $row $position}] $starts $vdd]
    }
    set name [format "sweep_%02d_%03d" $band $fine]
    set reading "set wr_vecnames\nset wr_singlescale\nwrdata $name.txt v(lp) v(ln) v(xfix.f0_b)"
    loop::simulate $name [loop::fixture_deck $includes $vdd $sources $stop "lp ln xfix.f0_b" $reading $loop::fixture_step]

    set table [waves::read $name.txt]
    set times [waves::column $table time]
    set osc [lmap p [waves::column $table v(lp)] n [waves::column $table v(ln)] {expr {$p - $n}}]
    set rises [waves::crossings $times $osc 0.0 rise]
    set pins [waves::crossings $times [waves::column $table v(xfix.f0_b)] [expr {$vdd / 2}] both]
    loop::sweep_result $segments [lrange $starts 1 end] $rises $pins $stop
}

# Frequency of each segment, the local table, sub-step weights and the lag,
# from the oscillator's rising crossings and the crossings of the buffered
# F0 pin. changes holds the start of every segment after the first.
proc loop::sweep_result {segments changes rises pins stop} {
    variable sweep_start
    variable sweep_dwell
    variable sweep_settle
    set count [llength $segments]
    if {[llength $changes] != $count - 1} {
        error "loop: [llength $changes] changes for $count segments"
    }
    set bounds [concat $sweep_start $changes $stop]
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {[lindex $bounds $index] + ($index == 0 ? 0.0 : $sweep_settle)}]
        lappend lines [loop::phase_line $rises $from [lindex $bounds [expr {$index + 1}]]]
    }

    set gaps {}
    set steps {}
    set delays {}
    foreach change $changes before [lrange $lines 0 end-1] after [lrange $lines 1 end] {
        lassign $before a0 f0
        lassign $after a1 f1
        lappend gaps [expr {($a1 + $f1 * $change) - ($a0 + $f0 * $change)}]
        lappend steps [expr {$f1 - $f0}]
        set near [lmap pin $pins {expr {abs($pin - $change) < 0.3e-9 ? $pin - $change : [continue]}}]
        if {[llength $near] == 1} { lappend delays [lindex $near 0] }
    }
    if {[llength $delays] == 0} {
        error "loop: the buffered F0 pin never changed near a code change"
    }

    set table {}
    set preset {}
    set fine [lindex $segments end 0]
    foreach segment [lrange $segments 0 end-4] line [lrange $lines 0 end-4] {
        lappend table [lindex $segment 0] [lindex $line 1]
    }
    set frequency [lindex $lines end-2 1]
    dict create \
        table     $table \
        frequency $frequency \
        repeat    [expr {[lindex $lines end-3 1] - [lindex $lines 0 1]}] \
        quarter   [expr {([lindex $lines end-1 1] - $frequency) / 2}] \
        unit      [expr {[lindex $lines end 1] - $frequency}] \
        lag       [loop::change_lag $gaps $steps] \
        buffer    [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Least-squares line through the phase, one cycle a rising crossing, of the
# crossings between two times: {phase at time zero, frequency}.
proc loop::phase_line {rises from to} {
    set points {}
    foreach rise $rises {
        if {$rise >= $from && $rise <= $to} { lappend points $rise }
    }
    set count [llength $points]
    if {$count < 4} {
        error "loop: [format %.3g $from] to [format %.3g $to] s holds $count oscillator periods, too few for a line"
    }
    set mean_time [expr {[tcl::mathop::+ {*}$points] / $count}]
    set mean_phase [expr {($count - 1) / 2.0}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points index [lsearch -all $points *] {
        set sxx [expr {$sxx + ($point - $mean_time) ** 2}]
        set sxy [expr {$sxy + ($point - $mean_time) * ($index - $mean_phase)}]
    }
    set frequency [expr {$sxy / $sxx}]
    set first [lsearch -exact $rises [lindex $points 0]]
    list [expr {$first + $mean_phase - $frequency * $mean_time}] $frequency
}

# Phase-equivalent lag of the changes: a change of df that settles late by
# lag leaves the phase behind by df times lag, so lag is the least-squares
# fit of -gap / step over every change, weighted by the step.
proc loop::change_lag {gaps steps} {
    if {[llength $gaps] != [llength $steps] || [llength $gaps] == 0} {
        error "loop: [llength $gaps] phase gaps against [llength $steps] frequency steps"
    }
    set num 0.0
    set den 0.0
    foreach gap $gaps step $steps {
        set num [expr {$num - $gap * $step}]
        set den [expr {$den + $step * $step}]
    }
    if {$den == 0} {
        error "loop: no code change moved the frequency"
    }
    expr {$num / $den}
}

# measure is a command prefix taking band and fine code, giving a frequency
# that rises with both. final, measure unless given, reads the code found.
proc loop::search {measure target {final {}}} {
    if {$final eq ""} { set final $measure }
    set band 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        set seen($trial,64) [{*}$measure $trial 64]
        if {$seen($trial,64) <= $target} { set band $trial }
    }
    if {![info exists seen($band,64)]} { set seen($band,64) [{*}$measure $band 64] }
    if {$band < 15} {
        set above [expr {$band + 1}]
        if {![info exists seen($above,64)]} { set seen($above,64) [{*}$measure $above 64] }
        if {abs($seen($above,64) - $target) < abs($seen($band,64) - $target)} { set band $above }
    }

    set low  [{*}$measure $band 0]
    set high [{*}$measure $band 127]
    set slope [expr {($high - $low) / 127.0}]
    if {$slope <= 0} {
        error "loop: the fine bank of band $band does not raise the frequency"
    }
    set fine [loop::clamp [expr {round(64 + ($target - $seen($band,64)) / $slope)}] 0 127]

    # one correction from a reading at the estimate
    set frequency [{*}$final $band $fine]
    set better [loop::clamp [expr {round($fine + ($target - $frequency) / $slope)}] 0 127]
    if {$better != $fine} {
        set fine $better
        set frequency [{*}$final $band $fine]
    }
    dict create band $band fine $fine frequency $frequency slope $slope
}

proc loop::clamp {value low high} {
    expr {min($high, max($low, $value))}
}

proc loop::preset {includes vdd target} {
    loop::search [list loop::fixture_frequency $includes $vdd $loop::step] $target \
        [list loop::fixture_frequency $includes $vdd $loop::fixture_step]
}

# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
# The logic is held in reset over REF edge 0, holds RESTART until after edge
# 2, and the counters start on edge 3, so edge 4 is the first whose decision
# the filter acts on, from edge 5. REF edges 0 to 4 come at t_first + k *
# period from one source. The run stops at the first DIV edge, near edge 4,
# and a second source in series then places edge 5 and those after it so that
# DIV edge 5, predicted from the preset frequency, lands at the wanted phase.
# The reference buffer's delay is taken from edge 3 of the same run.

proc loop::first_compared_edge {} { return 5 }

proc loop::early_reference {count period vdd} {
    variable t_first
    variable edge
    set points [list 0 0]
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {$t_first + $index * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend points [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $vdd
        lappend points [expr {$fall - $edge / 2}] $vdd [expr {$fall + $edge / 2}] 0
    }
    set text "vearly refmid 0 pwl("
    foreach {time value} $points {
        append text "\n+ [format %.6e $time] $value"
    }
    append text ")"
}

# The logic starts from the preset straps with the register port idle. P
# comes from its register, which resets to 7, and S from the swallow strap,
# which the logic takes in preset mode, so N = 28 to 35 can be strapped.
proc loop::straps {plan} {
    dict with plan {}
    if {$program != 7 || $swallow < 0 || $swallow > 7} {
        error "loop: the logic resets to P = 7 with S strapped 0 to 7, not P = $program and S = $swallow"
    }
    set names {pen pc3 pc2 pc1 pc0 pf6 pf5 pf4 pf3 pf2 pf1 pf0 pg1 pg0 ps2 ps1 ps0 we ad2 ad1 ad0}
    for {set bit 15} {$bit >= 0} {incr bit -1} { lappend names wd$bit }
    set text {}
    foreach strap $names \
            bit [concat 1 [loop::bits $band 4] [loop::bits $fine 7] [loop::bits $gear 2] \
                     [loop::bits $swallow 3] 0 [loop::bits 0 3] [loop::bits 0 16]] {
        append text "v$strap $strap 0 [expr {$bit * $vdd}]\n"
    }
    return $text
}

set loop::run_options(transistor) ""
set loop::run_options(behavioural) ""
set loop::fine_pins {finet6 finet5 finet4 finet3 finet2 finet1 finet0 fine3 fine2 fine1 fine0}
set loop::prop_pins {prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0}

# plan: vdd band fine gear program swallow period frequency phase cycles,
# where phase is DIV minus REF wanted at edge 5 and cycles the REF periods
# run after it. form is transistor (the whole top) or behavioural (the
# settling run's analog top, which must be among the includes), with the
# maximum step of the run, loop::step unless given.
proc loop::closed_run {name includes plan {form transistor} {step {}}} {
    dict with plan {}
    variable kick
    variable t_first
    variable edge
    variable root
    if {$step eq ""} { set step $loop::step }

    set vvp [file join $root build rtl ctrl_cosim.vvp]
    if {![file exists $vvp]} {
        error "loop: $vvp is missing; run make rtl"
    }
    file delete ctrl_cosim.vvp
    file link -symbolic ctrl_cosim.vvp $vvp

    set ratio [expr {4 * $program + $swallow}]
    set half [expr {$vdd / 2}]
    set start_stop [expr {$t_first + 3 * $period + 1e-9}]
    set stop [expr {$t_first + (5 + $cycles) * $period + abs($phase) + 1.5e-9}]
    set width [expr {$period / 2 - $edge}]
    set saved "v(xtop.ref) v(xtop.xanalog.div) v(refmid)"
    foreach pin $loop::fine_pins { append saved " v(xtop.$pin)" }
    if {$form eq "transistor"} {
        append saved " v(xtop.xanalog.lp) v(xtop.xanalog.ln) i(vsupa) i(vsupd)"
        set start "* bench source that starts the tank, 0.8 V differential at t=0
ikick xtop.xanalog.lp xtop.xanalog.ln $kick

* phasesel's AND-OR node and F4 at their reset levels, without which source
* stepping finds no operating point
.ic v([probe::net [loop::includes $includes] prescaler_core xtop.xanalog.xdivider.xpsc.xcore xsel.merged])=$vdd v(xtop.xanalog.f4)=0"
        set output "wrdata $name.txt $saved"
        set top bulvane

        # the tank's own period over the last DIV cycle, which the fixture
        # misses by its loads and its steps
        set predicted "let tank = v(xtop.xanalog.lp) - v(xtop.xanalog.ln)
let tank_from = div_first - [format %.6e [expr {$period + 0.5e-9}]]
meas tran tank_first when tank=0 rise=1 td=\$&tank_from
meas tran tank_last when tank=0 rise=33 td=\$&tank_from
let divider_period = $ratio * (tank_last - tank_first) / 32"
    } elseif {$form eq "behavioural"} {
        append saved " v(xtop.xanalog.osc) v(xtop.early)"
        foreach pin $loop::prop_pins { append saved " v(xtop.$pin)" }
        set start ""
        set top loop_settling
        set predicted "let divider_period = [format %.6e [expr {$ratio / $frequency}]]"
        set tail [expr {$stop - 20 * $period}]
        set output "let cut-tstart = [format %.6e $tail]
let cut-tstop = [format %.6e $stop]
cutout v(xtop.ref) v(xtop.xanalog.div) v(xtop.xanalog.osc)
wrdata $name.tail.txt v(xtop.ref) v(xtop.xanalog.div) v(xtop.xanalog.osc)
setplot tran1
let lin-tstart = 0
let lin-tstop = [format %.6e $stop]
let lin-tstep = 10p
linearize v(xtop.ref) v(xtop.xanalog.div)
wrdata $name.history.txt v(xtop.ref) v(xtop.xanalog.div)
setplot tran1
let lin-tstep = 1n
linearize [lrange $saved 3 end]
wrdata $name.codes.txt [lrange $saved 3 end]"
    } else {
        error "loop: the run form is transistor or behavioural, not $form"
    }

    set body [loop::includes $includes]
    append body "
vsupa vdda 0 $vdd
vsupd vdd  0 $vdd
vsupf vdrv 0 $vdd
vrstn rstn 0 pwl(0 0 [format %.6e [expr {$t_first + $period / 2}]] 0 [format %.6e [expr {$t_first + $period / 2 + 50e-12}]] $vdd)
[loop::straps $plan]
[loop::early_reference 5 $period $vdd]
vlate refsrc refmid pulse(0 $vdd 1 $edge $edge $width $period)
rref refsrc refin 100

* forwarding driver, first inverter and its wire, on a supply of its own
xfwp fwd clkout vdrv vdrv sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xfwn fwd clkout 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xfww fwd 0 cparasitic c=100f

xtop vdda vdd 0 refin clkout rstn pen pc3 pc2 pc1 pc0 pf6 pf5 pf4 pf3 pf2 pf1 pf0
+ pg1 pg0 ps2 ps1 ps0 we ad2 ad1 ad0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8
+ wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 $top

$start

.control
set wr_vecnames
set wr_singlescale
$loop::run_options($form)
save $saved

* run to the first DIV edge after the restart
stop when time > [format %.6e $start_stop]
tran 2p [format %.6e $stop] 0 [format %.3g $step]
delete all
stop when v(xtop.xanalog.div) < [expr {$vdd / 4}]
resume
delete all
stop when v(xtop.xanalog.div) > $half
resume
delete all

* place REF edge 5 from the predicted DIV edge and the buffer delay
meas tran div_first when v(xtop.xanalog.div)=$half rise=last
meas tran source_3 when v(refmid)=$half rise=4
meas tran buffer_3 when v(xtop.ref)=$half rise=4
$predicted
let delay = divider_period - [format %.6e [expr {$phase + $edge / 2}]] + div_first - (buffer_3 - source_3)
print delay
alter @vlate\[pulse\] = \[ 0 $vdd \$&delay $edge $edge $width $period \]
resume
$output
.endc"

    set text [loop::simulate $name $body]
    if {$form eq "transistor"} {
        return [dict create table [file normalize $name.txt]]
    }
    dict create tail [file normalize $name.tail.txt] history [file normalize $name.history.txt] \
        codes [file normalize $name.codes.txt]
}

proc loop::transistor_run {name includes plan} {
    loop::closed_run $name $includes $plan transistor
}

# Trapezoidal mean of vdd times the supply currents between two times, in mW.
proc loop::power {table vdd from to} {
    set times [waves::column $table time]
    set currents [lmap a [waves::column $table i(vsupa)] d [waves::column $table i(vsupd)] {expr {$a + $d}}]
    set area 0.0
    set previous_time {}
    foreach time $times current $currents {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set left  [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set area [expr {$area + ($right - $left) * ($current + $previous) / 2}]
        }
        set previous_time $time
        set previous $current
    }
    if {$to <= $from || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "loop: the power window [format %.3g $from] to [format %.3g $to] s is not inside the run"
    }
    expr {-1000.0 * $vdd * $area / ($to - $from)}
}

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

proc loop::edges {table column level} {
    waves::crossings [waves::column $table time] [waves::column $table $column] $level rise
}

# Time from REF edge number index to the nearest DIV edge, positive when
# DIV is late.
proc loop::offset_at {ref_edges div_edges index} {
    if {$index >= [llength $ref_edges]} {
        error "loop: REF edge $index is not in the run ([llength $ref_edges] edges)"
    }
    lindex [waves::offsets [list [lindex $ref_edges $index]] $div_edges] 0
}

# Bang-bang corrections seen on the fine code. A decision taken at edge k
# (DIV late, offset above zero, raises the frequency) moves the code read
# after edge k+1. The code must never step against the decision, and it must
# step with it where the decision before was the opposite one. Offsets within
# guard of zero are not judged, since the detector's own offset decides those.
proc loop::corrections {offsets codes {guard 5e-12}} {
    if {[llength $codes] != [llength $offsets]} {
        error "loop: [llength $offsets] offsets against [llength $codes] codes"
    }
    set checked 0
    set wrong 0
    for {set edge 0} {$edge < [llength $offsets] - 1} {incr edge} {
        set now [lindex $offsets $edge]
        if {abs($now) < $guard} continue
        set step [expr {[lindex $codes [expr {$edge + 1}]] - [lindex $codes $edge]}]
        set reversed 0
        if {$edge > 0} {
            set before [lindex $offsets [expr {$edge - 1}]]
            set reversed [expr {abs($before) >= $guard && ($now > 0) != ($before > 0)}]
        }
        incr checked
        if {($step != 0 && ($step > 0) != ($now > 0)) || ($step == 0 && $reversed)} { incr wrong }
    }
    dict create checked $checked wrong $wrong
}

# Corrections seen on the phase. The fine code settles over a few
# nanoseconds, so only the DIV period after two agreeing decisions is
# judged: after decisions at edges k and k+1, the period from edge k+2 to
# k+3 runs on a settled code and must bring DIV toward REF. Offsets within
# guard of zero are not judged.
proc loop::phase_corrections {offsets {guard 5e-12}} {
    set checked 0
    set wrong 0
    for {set edge 0} {$edge < [llength $offsets] - 3} {incr edge} {
        set now [lindex $offsets $edge]
        set next [lindex $offsets [expr {$edge + 1}]]
        if {abs($now) < $guard || abs($next) < $guard || ($now > 0) != ($next > 0)} continue
        set move [expr {[lindex $offsets [expr {$edge + 3}]] - [lindex $offsets [expr {$edge + 2}]]}]
        incr checked
        if {$move == 0 || ($move > 0) == ($now > 0)} { incr wrong }
    }
    dict create checked $checked wrong $wrong
}

# Fine code of the segmented bank from its pin levels, T6 first: sixteen
# steps a thermometer cell, T0 on from code 16, and the binary part F3..F0.
proc loop::fine_code {levels vdd} {
    if {[llength $levels] != 11} {
        error "loop: [llength $levels] fine pins, not 11"
    }
    set cells 0
    set seen_off 0
    foreach level [lreverse [lrange $levels 0 6]] {
        if {$level > $vdd / 2} {
            if {$seen_off} {
                error "loop: fine cells [lrange $levels 0 6] are not a thermometer code"
            }
            incr cells
        } else {
            set seen_off 1
        }
    }
    set low 0
    foreach level [lrange $levels 7 10] {
        set low [expr {2 * $low + ($level > $vdd / 2)}]
    }
    expr {16 * $cells + $low}
}

# Fine code read half a period after each of the given edges.
proc loop::codes_after {table edges period vdd} {
    set times [waves::column $table time]
    set columns [lmap pin $loop::fine_pins {waves::column $table v(xtop.$pin)}]
    set row 0
    set codes {}
    foreach edge $edges {
        set when [expr {$edge + $period / 2}]
        if {$when > [lindex $times end]} {
            error "loop: the run ends before the code after [format %.3g $edge] s can be read"
        }
        while {[lindex $times $row] < $when} { incr row }
        lappend codes [loop::fine_code [lmap column $columns {lindex $column $row}] $vdd]
    }
    return $codes
}

# One line a REF edge: index, time in ns, DIV minus REF in ps and the fine
# code read half a period later.
proc loop::write_history {table ref_edges div_edges period vdd output} {
    set usable [lmap edge $ref_edges {
        if {$edge + $period / 2 > [lindex [waves::column $table time] end]} continue
        set edge
    }]
    set codes [loop::codes_after $table $usable $period $vdd]
    set channel [open $output w]
    puts $channel "edge time_ns offset_ps fine"
    foreach edge $usable code $codes index [lsearch -all $usable *] {
        set offset [lindex [waves::offsets [list $edge] $div_edges] 0]
        puts $channel [format "%d %.4f %.3f %d" $index [expr {$edge * 1e9}] [expr {$offset * 1e12}] $code]
    }
    close $channel
}


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

# The deck's text with each named .param line given a new value. A name that
# the deck does not define is an error, so a fit can never be dropped.
proc loop::set_params {text values} {
    dict for {name value} $values {
        set pattern "(?n)^\\.param\[ \t\]+$name\[ \t\]*=.*$"
        if {[regsub -all $pattern $text ".param $name = $value" text] != 1} {
            error "loop: the deck defines .param $name other than once"
        }
    }
    return $text
}

# The fine table of the behavioural oscillator: the readings around the
# preset in MHz from the preset's, carried to codes 0 and 127 with the mean
# slope of the readings.
proc loop::fine_table {text table frequency} {
    set codes [dict keys $table]
    if {[llength $codes] < 2} {
        error "loop: a fine table needs two codes or more"
    }
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set slope [expr {([dict get $table $high] - [dict get $table $low]) / double($high - $low)}]
    if {$slope <= 0} {
        error "loop: the fine readings do not rise with the code"
    }
    set points {}
    if {$low > 0} {
        lappend points 0 [expr {([dict get $table $low] - $slope * $low - $frequency) / 1e6}]
    }
    dict for {code reading} $table {
        lappend points $code [expr {($reading - $frequency) / 1e6}]
    }
    if {$high < 127} {
        lappend points 127 [expr {([dict get $table $high] + $slope * (127 - $high) - $frequency) / 1e6}]
    }
    set line "bfine fine VSS v = pwl(v(code), [join [lmap value $points {format %.6g $value}] {, }])"
    if {[regsub -line {^bfine .*$} $text $line text] != 1} {
        error "loop: the deck has no bfine line"
    }
    return $text
}

# fit: fpreset pcoarse pfine kunit kprop tlag tdiv and table (code to Hz).
proc loop::settling_run {name includes plan fit step} {
    variable root
    set channel [open [file join $root benches loop_behavioural.sp] r]
    set text [read $channel]
    close $channel
    set values [dict remove $fit table frequency]
    set text [loop::fine_table [loop::set_params $text $values] [dict get $fit table] [dict get $fit frequency]]
    set analog [file normalize $name.analog.spice]
    set channel [open $analog w]
    puts -nonewline $channel $text
    close $channel
    loop::closed_run $name [concat $includes [list $analog]] $plan behavioural $step
}

# Proportional pins read half a period after each edge: the units on
# (P7..P1) and the pulsed unit P0.
proc loop::units_after {table edges period vdd} {
    set times [waves::column $table time]
    set columns [lmap pin $loop::prop_pins {waves::column $table v(xtop.$pin)}]
    set units {}
    set pulses {}
    foreach edge $edges {
        set when [expr {$edge + $period / 2}]
        if {$when > [lindex $times end]} {
            error "loop: the codes end before the units after [format %.3g $edge] s can be read"
        }
        set bits [lmap column $columns {expr {[waves::value_at $times $column $when] > $vdd / 2}}]
        lappend units [tcl::mathop::+ {*}[lrange $bits 0 6]]
        lappend pulses [lindex $bits 7]
    }
    list $units $pulses
}

# Gear 3 seen on the pins. Gears 0 and 1 kick the fine code by 16 or 2
# steps, gear 2 moves the units by one either side of their level with each
# decision, and gear 3 holds the units and drives P0 from the decision, so
# the gear-3 span starts after the last fine step over one code or unit
# step of two. A window lies in gear 3 when it starts in that span and its
# P0 is both high and low, which no other gear gives with the units held.
proc loop::gear_three_start {fines units} {
    if {[llength $fines] != [llength $units] || [llength $fines] < 2} {
        error "loop: [llength $fines] fine codes against [llength $units] unit counts"
    }
    set start 0
    for {set index 1} {$index < [llength $fines]} {incr index} {
        set before [expr {$index - 1}]
        if {abs([lindex $fines $index] - [lindex $fines $before]) > 1 ||
                abs([lindex $units $index] - [lindex $units $before]) == 2} {
            set start [expr {$index + 1}]
        }
    }
    return $start
}

proc loop::in_gear_three {fines units pulses window} {
    set start [loop::gear_three_start $fines $units]
    set from [expr {[llength $pulses] - $window}]
    set seen [lsort -unique [lrange $pulses $from end]]
    expr {$from >= 0 && $start <= $from && $seen eq {0 1}}
}

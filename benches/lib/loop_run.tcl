# ------------------------------------------------------------------------------
# loop_run.tcl    Decks and readings of the transistor loop bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lock.tcl]

namespace eval loop {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kick    "pulse(0 8m 0 10p 10p 100p 1)"
    variable step    2e-12
    variable edge    50e-12
    variable t_first 1e-9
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

proc loop::fixture_frequency {includes vdd band fine {codes {}}} {
    set codes [dict merge $loop::start_codes $codes]
    set cells {}
    for {set cell 6} {$cell >= 0} {incr cell -1} {
        lappend cells [expr {$fine >= 16 * ($cell + 1) ? 1 : 0}]
    }
    set bits [concat [loop::bits $band 4] $cells [loop::bits [expr {$fine % 16}] 4] \
        [loop::bits [dict get $codes quarter] 3] [dict get $codes dither] \
        [loop::bits [dict get $codes prop] 8] 0]
    set sources {}
    foreach code {c3 c2 c1 c0 t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0 q2 q1 q0 d
            p7 p6 p5 p4 p3 p2 p1 p0 pw} bit $bits {
        append sources "v$code $code 0 [expr {$bit * $vdd}]\n"
    }
    set body [loop::includes $includes]
    append body "
.param tail_start=0 kick_amp=0.012
vsupa vdda 0 $vdd
vsupd vdd  0 $vdd
$sources
xfix lp ln vdda vdd 0 c3 c2 c1 c0 t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0 q2 q1 q0 d
+ p7 p6 p5 p4 p3 p2 p1 p0 pw osc_fixture
ikick lp ln pulse(0 {kick_amp} 0 10p 10p 100p 1)
.ic v(xfix.xdco.xcore.tail)={tail_start}
.control
op
let tail_start = v(xfix.xdco.xcore.tail) + 0.066
alterparam tail_start = \$&tail_start
reset
save lp ln xfix.xdco.xcore.tail
tran 2p 3n 0 2p
let vd = v(lp) - v(ln)
meas tran tail_mean avg v(xfix.xdco.xcore.tail) from=2.4n to=3n
meas tran first_peak max vd from=0 to=0.3n
meas tran steady_peak max vd from=2.4n to=3n
let kick_next = 0.012 * 1.03 * steady_peak / first_peak
alterparam tail_start = \$&tail_mean
alterparam kick_amp = \$&kick_next
reset
save lp ln
tran 2p 8n 0 2p
let vdiff = v(lp) - v(ln)
meas tran t_first when vdiff=0 rise=1 td=3n
meas tran t_last  when vdiff=0 rise=17 td=3n
let freq = 16/(t_last - t_first)
print freq
.endc"
    set name [format "fixture_%02d_%03d_%d_%d_%03d" $band $fine {*}[dict values $codes]]
    loop::value [loop::simulate $name $body] freq
}

# measure is a command prefix taking band and fine code, giving a frequency
# that rises with both.
proc loop::search {measure target} {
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
    set frequency [{*}$measure $band $fine]
    set better [loop::clamp [expr {round($fine + ($target - $frequency) / $slope)}] 0 127]
    if {$better != $fine} {
        set fine $better
        set frequency [{*}$measure $band $fine]
    }
    dict create band $band fine $fine frequency $frequency slope $slope
}

proc loop::clamp {value low high} {
    expr {min($high, max($low, $value))}
}

proc loop::preset {includes vdd target} {
    loop::search [list loop::fixture_frequency $includes $vdd] $target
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

# plan: vdd band fine gear program swallow period frequency phase cycles,
# where phase is DIV minus REF wanted at edge 5 and cycles the REF periods
# run after it.
proc loop::transistor_run {name includes plan} {
    dict with plan {}
    variable kick
    variable t_first
    variable edge
    variable root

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
    set saved "v(xtop.ref) v(xtop.xanalog.div) v(xtop.xanalog.lp) v(xtop.xanalog.ln)"
    append saved " v(xtop.fine6) v(xtop.fine5) v(xtop.fine4) v(xtop.fine3) v(xtop.fine2)"
    append saved " v(xtop.fine1) v(xtop.fine0) i(vsupa) i(vsupd) v(refmid)"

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
+ wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 bulvane

* bench source that starts the tank, 0.8 V differential at t=0
ikick xtop.xanalog.lp xtop.xanalog.ln $kick

.control
set wr_vecnames
set wr_singlescale
save $saved

* run to the first DIV edge after the restart
stop when time > [format %.6e $start_stop]
tran 2p [format %.6e $stop] 0 2p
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
let delay = [format %.6e [expr {$ratio / $frequency - $phase - $edge / 2}]] + div_first - (buffer_3 - source_3)
print delay
alter @vlate\[pulse\] = \[ 0 $vdd \$&delay $edge $edge $width $period \]
resume
wrdata $name.txt $saved
.endc"

    set text [loop::simulate $name $body]
    dict create table [file normalize $name.txt]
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

# Fine code read half a period after each of the given edges.
proc loop::codes_after {table edges period vdd} {
    set times [waves::column $table time]
    set bits {}
    foreach bit {6 5 4 3 2 1 0} { lappend bits [waves::column $table v(xtop.fine$bit)] }
    set row 0
    set codes {}
    foreach edge $edges {
        set when [expr {$edge + $period / 2}]
        if {$when > [lindex $times end]} {
            error "loop: the run ends before the code after [format %.3g $edge] s can be read"
        }
        while {[lindex $times $row] < $when} { incr row }
        set code 0
        foreach column $bits {
            set code [expr {2 * $code + ([lindex $column $row] > $vdd / 2)}]
        }
        lappend codes $code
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
# Behavioural settling run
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

proc loop::behavioural_run {name values} {
    variable root
    set channel [open [file join $root benches loop_behavioural.sp] r]
    set text [read $channel]
    close $channel
    set vvp [file join $root build rtl ctrl_cosim.vvp]
    if {![file exists $vvp]} {
        error "loop: $vvp is missing; run make rtl"
    }
    file mkdir $name
    file delete [file join $name ctrl_cosim.vvp]
    file link -symbolic [file join $name ctrl_cosim.vvp] $vvp
    set channel [open [file join $name $name.sp] w]
    puts -nonewline $channel [loop::set_params $text $values]
    close $channel

    set here [pwd]
    cd $name
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    cd $here
    set found [loop::errors $log]
    if {$status != 0 || [llength $found] > 0} {
        error "loop: behavioural run failed: [lindex [concat $found [list $message]] 0] (see [file normalize $name/$name.log])"
    }
    lock::measure [file join $name tail.txt]
}

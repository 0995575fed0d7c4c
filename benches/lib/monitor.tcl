# ------------------------------------------------------------------------------
# monitor.tcl    Decks and readings of the monitor bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] prescaler.tcl]
source [file join [file dirname [file normalize [info script]]] tank.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] ripple3_count.tcl]

namespace eval monitor {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # ripple3 is read this long before CLR rises, as in its own bench
    variable read_lead 100e-12
}

proc monitor::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc monitor::clamp {value low high} {
    expr {min($high, max($low, $value))}
}

# ------------------------------------------------------------------------------
# Oscillator fixture
# ------------------------------------------------------------------------------
# Every code pin of the fixture, in port order, with its level. This is the
# only place that knows the fixture's code ports. The banks other than the
# coarse one sit where the logic starts: fine code 64 (T3 to T0 on), quarter
# cells at mid-scale (011), dither low, units 1 to 4 on and no pulsed unit.

proc monitor::fixture_codes {band} {
    set pins {c3 c2 c1 c0 t6 t5 t4 t3 t2 t1 t0 f3 f2 f1 f0 q2 q1 q0 d p7 p6 p5 p4 p3 p2 p1 p0 pw}
    set levels [concat [monitor::bits $band 4] [tank::bits 64] {0 1 1} 0 \
        [monitor::bits 30 8] 0]
    set codes {}
    foreach pin $pins level $levels { lappend codes $pin $level }
    return $codes
}

proc monitor::fixture_deck {common band} {
    variable root
    set codes [monitor::fixture_codes $band]
    set sources {}
    foreach {pin level} $codes {
        lappend sources [format "v%-3s %-3s 0 %s" $pin $pin [expr {$level ? "{vdd}" : 0}]]
    }
    join [list \
        "Oscillator band reading for the monitor bench" \
        $common \
        ".include $root/spice/dco.spice" \
        ".include $root/benches/osc_fixture.spice" \
        "vsupa VDDA 0 {vdd}" \
        "vsupd VDD  0 {vdd}" \
        {*}$sources \
        "xfix LP LN VDDA VDD 0 [dict keys $codes] osc_fixture" \
        "ikick LP LN pulse(0 8m 0 10p 10p 100p 1)" \
        ".tran 4p 4n 0 4p" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata band_$band.txt v(lp) v(ln)" \
        ".endc" \
        ".end"] "\n"
}

# Frequency and swing a side of one band at mid codes, from 2.5 ns to the end
# of a 4 ns run kicked at t=0, as the prescaler bench reads its swing. The
# bank nodes are not settled by then, and a step of 4 ps reads 2.4 MHz low at
# tt against 2 ps, both far less than a band step, at 60% of the cost.
proc monitor::oscillator {folder common band} {
    set table [waves::read [prescaler::simulate $folder band_$band [monitor::fixture_deck $common $band]]]
    monitor::tone [waves::column $table time] \
        [lmap p [waves::column $table v(lp)] n [waves::column $table v(ln)] {expr {($p - $n) / 2}}] \
        2.5e-9 4e-9
}

# Frequency from the rising zero crossings between from and to, and the
# amplitude of the fundamental at that frequency.
proc monitor::tone {times values from to} {
    set crossings {}
    foreach crossing [waves::crossings $times $values 0.0 rise] {
        if {$crossing >= $from && $crossing <= $to} { lappend crossings $crossing }
    }
    if {[llength $crossings] < 3} {
        error "monitor: fewer than three rising crossings between $from and $to"
    }
    set frequency [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
    dict create frequency $frequency \
        swing [monitor::fundamental $times $values $frequency $from $to]
}

# Band whose mid-code frequency lies nearest the target. measure is a command
# prefix that takes a band and returns a dict holding its frequency. Each move
# is the error over the step between the last two bands read (first 40 MHz),
# so two or three readings serve. Between two bands already read, the nearer
# one is kept.
proc monitor::pick_band {measure target {band 8} {step 40e6}} {
    set seen($band) [{*}$measure $band]
    for {set tries 0} {$tries < 6} {incr tries} {
        set frequency [dict get $seen($band) frequency]
        if {![string is double -strict $frequency]} {
            error "monitor: band $band read '$frequency', not a frequency"
        }
        set next [monitor::clamp [expr {$band + round(($target - $frequency) / $step)}] 0 15]
        if {$next == $band} break
        if {[info exists seen($next)]} {
            if {abs([dict get $seen($next) frequency] - $target) < abs($frequency - $target)} {
                set band $next
            }
            break
        }
        set seen($next) [{*}$measure $next]
        set slope [expr {([dict get $seen($next) frequency] - $frequency) / ($next - $band)}]
        if {$slope <= 0} {
            error "monitor: band $next does not lie above band $band in frequency"
        }
        set step $slope
        set band $next
    }
    dict merge $seen($band) [dict create band $band]
}

# ------------------------------------------------------------------------------
# Tank drive
# ------------------------------------------------------------------------------
# The long run takes eight steps an input period, where the trapezoidal rule
# places a resonance lower by a factor of tan(x)/x (x = pi f h), 5.5% at
# 4 GHz, and a tank tuned to fin would see the drive well off its peak. The tank is therefore tuned to the frequency that the rule maps onto
# fin, and its current is calibrated at the same step.

proc monitor::warped {fin step} {
    set x [expr {acos(-1) * $fin * $step}]
    if {$x <= 0 || $x >= acos(-1) / 2} {
        error "monitor: a step of $step s cannot carry $fin Hz"
    }
    expr {$fin * tan($x) / $x}
}

proc monitor::tank {fin step current} {
    set capacitance [prescaler::tank_capacitance [monitor::warped $fin $step]]
    join [list \
        "xcoil  LP LN VDDA VSS coil" \
        "ctank  LP LN [format %.5g $capacitance]" \
        "idrive LN LP sin(0 [format %.6g $current] $fin)"] "\n"
}

# Amplitude of the component at frequency in values between from and to, by
# a least-squares fit of a cosine, a sine and an offset. Samples at a large
# step miss the peaks, which a fit does not.
proc monitor::fundamental {times values frequency from to} {
    set omega [expr {2 * acos(-1) * $frequency}]
    foreach name {cc cs c1 ss s1 n vc vs v1} { set $name 0.0 }
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {![string is double -strict $value]} {
            error "monitor: sample '$value' at $time s is not a number"
        }
        set c [expr {cos($omega * $time)}]
        set s [expr {sin($omega * $time)}]
        set cc [expr {$cc + $c * $c}]
        set cs [expr {$cs + $c * $s}]
        set c1 [expr {$c1 + $c}]
        set ss [expr {$ss + $s * $s}]
        set s1 [expr {$s1 + $s}]
        set n  [expr {$n + 1}]
        set vc [expr {$vc + $value * $c}]
        set vs [expr {$vs + $value * $s}]
        set v1 [expr {$v1 + $value}]
    }
    if {$n < 6} {
        error "monitor: fewer than six samples between $from and $to"
    }

    # normal equations, by Cramer's rule
    set det [expr {$cc * ($ss * $n - $s1 * $s1) - $cs * ($cs * $n - $s1 * $c1) + $c1 * ($cs * $s1 - $ss * $c1)}]
    if {abs($det) < 1e-9 * $n * $n * $n} {
        error "monitor: the samples between $from and $to cannot resolve $frequency Hz"
    }
    set a [expr {($vc * ($ss * $n - $s1 * $s1) - $cs * ($vs * $n - $s1 * $v1) + $c1 * ($vs * $s1 - $ss * $v1)) / $det}]
    set b [expr {($cc * ($vs * $n - $s1 * $v1) - $vc * ($cs * $n - $s1 * $c1) + $c1 * ($cs * $v1 - $vs * $c1)) / $det}]
    expr {hypot($a, $b)}
}

# Current for a swing a side at LP and LN: a run of the tank with the
# prescaler core and the bias at the long run's step, scaled from the tank's
# own formula until the fitted swing lies within 2% of the target.
proc monitor::drive_current {folder common fin coil_q step swing} {
    set current [prescaler::tank_current $fin $coil_q $swing]
    set master_p [probe::net $common prescaler_core xcore xfast.master_p]
    set master_n [probe::net $common prescaler_core xcore xfast.master_n]
    for {set run 1} {$run <= 3} {incr run} {
        set deck [join [list \
            "Drive calibration for the monitor bench" \
            $common \
            [prescaler::supplies] \
            [monitor::tank $fin $step $current] \
            [prescaler::bias] \
            [prescaler::core_load] \
            ".ic v($master_p)={vdd} v($master_n)={vdd-0.4}" \
            ".option gminsteps=0" \
            ".tran $step 6n 0 $step" \
            ".control" \
            "run" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "wrdata calibration_$run.txt v(lp) v(ln)" \
            ".endc" \
            ".end"] "\n"]
        set table [waves::read [prescaler::simulate $folder calibration_$run $deck]]
        set half [lmap p [waves::column $table v(lp)] n [waves::column $table v(ln)] {expr {($p - $n) / 2}}]
        set reached [monitor::fundamental [waves::column $table time] $half $fin 4e-9 6e-9]
        if {$reached <= 0} {
            error "monitor: the calibration run gave no swing"
        }
        set current [expr {$current * $swing / $reached}]
        if {abs($reached / $swing - 1) < 0.02} break
    }
    return $current
}

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# Links the compiled wrapper into the run folder, since ngspice lowers the
# case of a path given in sim_args.
proc monitor::link_logic {folder} {
    variable root
    set image [file join $root build rtl monitor_cosim.vvp]
    if {![file exists $image]} {
        error "monitor: $image is missing (run make rtl)"
    }
    set link [file join $folder monitor_cosim.vvp]
    file delete $link
    file link -symbolic $link $image
}

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

# The counting window is the one pulse of EN at ripple3's pin.
proc monitor::window {table vdd} {
    set times [waves::column $table time]
    set enable [waves::column $table v(en)]
    set opens  [waves::crossings $times $enable [expr {$vdd / 2}] rise]
    set closes [waves::crossings $times $enable [expr {$vdd / 2}] fall]
    if {[llength $opens] == 0} {
        error "monitor: no counting window (EN never rises)"
    }
    if {[llength $opens] > 1} {
        error "monitor: EN rises [llength $opens] times, not once"
    }
    set open [lindex $opens 0]
    set close [ripple::first_after $closes $open]
    if {$close eq ""} {
        error "monitor: the window opened at [format %.4g $open] s never closes"
    }
    list $open $close
}

# Rising edges of I that ripple3 counts: its gate samples EN at each falling
# edge of I and passes the rising edge that follows. The margin is the
# closest approach of an EN edge to a falling edge of I, where the gate's
# decision is not sure.
proc monitor::gated_edges {table vdd} {
    lassign [monitor::window $table $vdd] open close
    set times [waves::column $table time]
    set difference [lmap p [waves::column $table v(i)] n [waves::column $table v(ib)] {expr {$p - $n}}]
    set rising  [waves::crossings $times $difference 0.0 rise]
    set falling [waves::crossings $times $difference 0.0 fall]
    if {[llength $falling] == 0 || [lindex $falling 0] > $open} {
        error "monitor: I has no falling edge before the window"
    }

    set edges 0
    foreach edge $falling {
        if {$edge <= $open || $edge >= $close} continue
        if {[ripple::first_after $rising $edge] eq ""} {
            error "monitor: the table ends before the edge of I gated at [format %.4g $edge] s"
        }
        incr edges
    }

    set margin {}
    foreach mark [list $open $close] {
        foreach edge $falling {
            set distance [expr {abs($edge - $mark)}]
            if {$margin eq "" || $distance < $margin} { set margin $distance }
        }
    }
    dict create edges $edges margin $margin open $open close $close
}

# Count held by ripple3 just before CLR rises after the window: eight for
# each fall of MON2 in the window and after it, plus the bits.
proc monitor::ripple_reading {table vdd} {
    variable read_lead
    lassign [monitor::window $table $vdd] open close
    set times [waves::column $table time]
    set clear [ripple::first_after \
        [waves::crossings $times [waves::column $table v(clr)] [expr {$vdd / 2}] rise] $close]
    if {$clear eq ""} {
        error "monitor: no CLR after the window that closed at [format %.4g $close] s"
    }
    set read [expr {$clear - $read_lead}]
    set falls [waves::crossings $times [waves::column $table v(mon2)] [expr {$vdd / 2}] fall]
    set wraps [lindex [waves::counts_between [list $open $read] $falls] 0]
    set value $wraps
    foreach name {v(mon2) v(mon1) v(mon0)} {
        set value [expr {2 * $value + [ripple::bit $times [waves::column $table $name] $read $vdd $name]}]
    }
    return $value
}

# Reading of the logic, sampled from its probes half a nanosecond after DONE
# first rises.
proc monitor::logic_reading {table vdd {width 14}} {
    set times [waves::column $table time]
    set done [waves::crossings $times [waves::column $table v(done)] [expr {$vdd / 2}] rise]
    if {[llength $done] == 0} {
        error "monitor: the logic never raised DONE"
    }
    set when [expr {[lindex $done 0] + 0.5e-9}]
    set value 0
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set name v(read$bit)
        set value [expr {2 * $value + [ripple::bit $times [waves::column $table $name] $when $vdd $name]}]
    }
    return $value
}

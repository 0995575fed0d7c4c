# ------------------------------------------------------------------------------
# loop_behavioural.tcl    Runs and judges the behavioural closed loop
# ------------------------------------------------------------------------------
# Usage: tclsh benches/loop_behavioural.tcl ?run_folder?
# Exits 0 when the loop is locked, 1 when it is not or a step fails.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib lock.tcl]

set deck   [file join $root benches loop_behavioural.sp]
set image  [file join $root build rtl ctrl_cosim.vvp]
set folder [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : "/tmp/loop_behavioural.[pid]"}]

# Values the deck and logic set: the REF period, the REF edge whose DIV edge
# is the first the filter acts on, and the REF edges that end gears 1 and 2
# when the run starts in gear 1.
set ref_period  8e-9
set first_check 4
set gear_ends   {132 388}
set threshold   0.6

proc fail {message} {
    puts "locked = 0"
    puts stderr "loop_behavioural: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Run folder and simulation
# ------------------------------------------------------------------------------

# The folder is emptied first, so it must be a folder of its own under /tmp
if {![string match /tmp/?* $folder]} {
    fail "the run folder must lie under /tmp, not $folder"
}
if {![file exists $image]} {
    fail "$image is missing, run make rtl first"
}
foreach source [glob -directory [file join $root rtl] *.sv] {
    if {[file mtime $source] > [file mtime $image]} {
        fail "$image is older than [file tail $source], run make rtl first"
    }
}

file delete -force $folder
file mkdir $folder
file copy $deck [file join $folder loop_behavioural.sp]
file copy $image [file join $folder ctrl_cosim.vvp]
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
close $init

set started [clock milliseconds]
cd $folder
if {[catch {exec ngspice -b loop_behavioural.sp > ngspice.log 2>@1} message]} {
    fail "ngspice failed ($message), see [file join $folder ngspice.log]"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

foreach table {tail.txt history.txt codes.txt} {
    if {![file exists $table] || [file size $table] == 0} {
        fail "ngspice wrote no $table, see [file join $folder ngspice.log]"
    }
}

# ------------------------------------------------------------------------------
# Lock over the last 16 reference cycles
# ------------------------------------------------------------------------------

if {[catch {lock::measure tail.txt} result]} {
    fail $result
}

# ------------------------------------------------------------------------------
# Settling from the whole run
# ------------------------------------------------------------------------------

if {[catch {
    set history [waves::read history.txt]
    set times [waves::column $history time]
    set ref_edges [waves::crossings $times [waves::column $history v(ref)] $threshold rise]
    set div_edges [waves::crossings $times [waves::column $history v(div)] $threshold rise]
    set offsets [waves::offsets $ref_edges $div_edges]
    set settled [lock::settled $ref_edges $div_edges]
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Final codes
# ------------------------------------------------------------------------------
# Codes are read 4 ns after each REF edge, halfway to the next update. The
# mean fine code counts each quarter cell and the dither cell as a quarter
# step, averaged over the last 64 cycles.

proc bit {table name row} {
    expr {[lindex [waves::column $table $name] $row] > $::threshold}
}

proc word {table names row} {
    set value 0
    foreach name $names { set value [expr {2 * $value + [bit $table $name $row]}] }
    return $value
}

if {[catch {
    set codes [waves::read codes.txt]
    set code_times [waves::column $codes time]
    set step [expr {[lindex $code_times 1] - [lindex $code_times 0]}]
    set rows {}
    foreach edge [lrange $ref_edges end-64 end-1] {
        lappend rows [expr {int(round(($edge + $ref_period / 2) / $step))}]
    }
    set last [lindex $rows end]
    if {$last >= [llength $code_times]} { error "codes.txt ends before the last cycle" }

    set coarse  [word $codes {v(c3) v(c2) v(c1) v(c0)} $last]
    set fine    [word $codes {v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)} $last]
    set quarter [join [lmap name {v(q2) v(q1) v(q0)} {bit $codes $name $last}] ""]
    set prop    [join [lmap name {v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0)} {bit $codes $name $last}] ""]

    set sub_sum 0.0
    set dither_sum 0
    set pulsed_sum 0
    foreach row $rows {
        set dither [bit $codes v(dith) $row]
        incr dither_sum $dither
        incr pulsed_sum [bit $codes v(p0) $row]
        set quarters [expr {[bit $codes v(q2) $row] + [bit $codes v(q1) $row] + [bit $codes v(q0) $row]}]
        set sub_sum [expr {$sub_sum + [word $codes {v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)} $row]
                           + ($quarters + $dither) / 4.0}]
    }
    set mean_code [expr {$sub_sum / [llength $rows]}]
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set locked  [dict get $result locked]
set counts  [dict get $result counts]
set window  [dict get $result offsets]
set initial [expr {$first_check < [llength $offsets] ? [lindex $offsets $first_check] : "none"}]

puts "locked = $locked"
puts [format "worst_offset_ps = %.2f" [expr {[dict get $result worst_offset] * 1e12}]]
puts [format "offset_range_ps = %.2f %.2f" \
    [expr {[tcl::mathfunc::min {*}$window] * 1e12}] [expr {[tcl::mathfunc::max {*}$window] * 1e12}]]
puts "div_periods = [llength $counts]"
puts "osc_periods = [lsort -integer -unique $counts]"
puts [format "frequency_ghz = %.6f" [expr {[dict get $result frequency] / 1e9}]]
if {$initial ne "none"} {
    puts [format "initial_offset_ps = %.2f" [expr {$initial * 1e12}]]
}
if {$settled >= 0} {
    puts "cycles_to_lock = $settled"
    puts [format "lock_time_us = %.3f" [expr {[lindex $ref_edges $settled] * 1e6}]]
} else {
    puts "cycles_to_lock = none"
}

# peak-to-peak DIV offset over the last 64 cycles of each gear
foreach name {gear1 gear2 gear3} stop [list {*}$gear_ends [expr {[llength $offsets] - 1}]] {
    set span [lrange $offsets [expr {$stop - 63}] $stop]
    if {[llength $span] == 64} {
        set pp [expr {([tcl::mathfunc::max {*}$span] - [tcl::mathfunc::min {*}$span]) * 1e12}]
        puts [format "offset_pp_%s_ps = %.2f" $name $pp]
    }
}

puts "final_coarse = $coarse"
puts "final_fine = $fine"
puts "final_quarter = $quarter"
puts "final_prop = $prop"
puts [format "dither_duty = %.3f" [expr {$dither_sum / double([llength $rows])}]]
puts [format "pulsed_unit_duty = %.3f" [expr {$pulsed_sum / double([llength $rows])}]]
puts [format "mean_fine_code = %.3f" $mean_code]
puts [format "run_seconds = %.0f" $seconds]

if {$locked} {
    cd /
    file delete -force $folder
    exit 0
}
puts stderr "loop_behavioural: not locked, waveforms kept in $folder"
exit 1

# ------------------------------------------------------------------------------
# loop.tcl    Closed transistor loop at one corner
# ------------------------------------------------------------------------------
# Usage: tclsh benches/loop.tcl ?full?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loop_run.tcl]
set form [expr {$argc > 0 ? [lindex $argv 0] : "two-run"}]
if {$form ni {two-run full}} {
    error "loop: the form is two-run or full, not $form"
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set target      4.000e9
set period      8e-9
set program     7
set swallow     4
set ratio       [expr {4 * $program + $swallow}]
set gear        1
set phase_start 30e-12
set settle      14
set hold        16
set in_lock     10
set ref_step    20e-12
set settling    420
set settle_step 20e-12

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

set folder  [loop::setting DIR]
set vdd     [loop::setting VDD]
cd $folder
set started [clock milliseconds]

# The kit's standard cells serve the buffers and inverters at the logic
set common [list [loop::setting HEADER] [loop::setting NETLIST] \
    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
set includes [concat $common [list \
    [file join $root spice dco.spice] \
    [file join $root spice prescaler.spice] \
    [file join $root spice divider.spice] \
    [file join $root spice pll_analog.spice] \
    [file join $root spice bulvane.spice] \
    [file join $root benches osc_fixture.spice]]]

# ------------------------------------------------------------------------------
# Preset codes from the loaded oscillator
# ------------------------------------------------------------------------------

set preset [loop::preset $includes $vdd $target]
set band      [dict get $preset band]
set fine      [dict get $preset fine]
set frequency [dict get $preset frequency]
puts "preset_band = $band"
puts "preset_fine = $fine"
puts [format "preset_error_mhz = %.4f" [expr {($frequency - $target) / 1e6}]]

set plan [dict create vdd $vdd band $band fine $fine gear $gear \
    program $program swallow $swallow period $period frequency $frequency]
set first [loop::first_compared_edge]

proc report_run {table hold} {
    global vdd period first
    set ref_edges [loop::edges $table v(xtop.ref) [expr {$vdd / 2}]]
    set div_edges [loop::edges $table v(xtop.xanalog.div) [expr {$vdd / 2}]]
    loop::write_history $table $ref_edges $div_edges $period $vdd history.txt
    set start [loop::offset_at $ref_edges $div_edges $first]
    puts [format "phase_start_ps = %.2f" [expr {1e12 * $start}]]
    set to [lindex $ref_edges end]
    set from [lindex $ref_edges end-$hold]
    puts [format "power_mw = %.3f" [loop::power $table $vdd $from $to]]
    list $ref_edges $div_edges
}

if {$form eq "full"} {

    # --------------------------------------------------------------------------
    # Transistor loop from a 30 ps phase error
    # --------------------------------------------------------------------------

    set main [loop::transistor_run full $includes \
        [dict merge $plan [dict create phase $phase_start cycles [expr {$settle + $hold}]]]]
    set table [waves::read [dict get $main table]]
    report_run $table $hold
    set result [lock::measure [dict get $main table] \
        -ref v(xtop.ref) -div v(xtop.xanalog.div) \
        -osc v(xtop.xanalog.lp) -oscb v(xtop.xanalog.ln) \
        -ref_level [expr {$vdd / 2}] -div_level [expr {$vdd / 2}] \
        -cycles $hold -window 10e-12 -ratio $ratio]
    puts [format "phase_worst_ps = %.2f" [expr {1e12 * [dict get $result worst_offset]}]]
    puts "count_worst = [dict get $result worst_count]"
    puts [format "run_minutes = %.1f" [expr {([clock milliseconds] - $started) / 60000.0}]]
    puts "locked = [dict get $result locked]"
    exit 0
}

# ------------------------------------------------------------------------------
# Local steps and code lag on the loaded oscillator
# ------------------------------------------------------------------------------

set sweep [loop::fixture_sweep $includes $vdd $band $fine]
set table [dict get $sweep table]
set reading [dict get $sweep frequency]
set code_lag [expr {max(0.0, [dict get $sweep lag] - [dict get $sweep buffer])}]
foreach {code value} $table {
    puts [format "fit_fine_%03d_mhz = %.4f" $code [expr {($value - $reading) / 1e6}]]
}
puts [format "fit_repeat_mhz = %.4f" [expr {[dict get $sweep repeat] / 1e6}]]
puts [format "fit_quarter_mhz = %.4f" [expr {[dict get $sweep quarter] / 1e6}]]
puts [format "fit_unit_mhz = %.4f" [expr {[dict get $sweep unit] / 1e6}]]
puts [format "fit_buffer_ps = %.1f" [expr {1e12 * [dict get $sweep buffer]}]]
puts [format "fit_lag_ps = %.1f" [expr {1e12 * $code_lag}]]

# frequency at any code from the readings, carried on by their mean slope
proc fixture_at {table code} {
    set codes [dict keys $table]
    if {[dict exists $table $code]} { return [dict get $table $code] }
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set slope [expr {([dict get $table $high] - [dict get $table $low]) / double($high - $low)}]
    set from [expr {$code < $low ? $low : $high}]
    expr {[dict get $table $from] + $slope * ($code - $from)}
}

# ------------------------------------------------------------------------------
# Settling run, behavioural oscillator and divider
# ------------------------------------------------------------------------------

set fit [dict create fpreset [fixture_at $table $fine] pcoarse $band pfine $fine \
    kunit [expr {[dict get $sweep quarter] / 1e6}] kprop [expr {[dict get $sweep unit] / 1e6}] \
    tlag [format %.4e [expr {max($code_lag, 1e-12)}]] \
    tdiv [format %.6e [expr {$loop::t_first + 4 * $period + 0.1e-9}]] \
    table $table frequency [fixture_at $table $fine]]
set settle_plan [dict merge $plan [dict create phase $phase_start cycles $settling \
    frequency [fixture_at $table $fine]]]
set run [loop::settling_run settling $common $settle_plan $fit $settle_step]

set tail [lock::measure [dict get $run tail] -ref v(xtop.ref) -div v(xtop.xanalog.div) \
    -osc v(xtop.xanalog.osc) -osc_level 0.0 -ref_level [expr {$vdd / 2}] \
    -div_level [expr {$vdd / 2}] -cycles $hold -window 10e-12 -ratio $ratio]
set history [waves::read [dict get $run history]]
set ref_edges [loop::edges $history v(xtop.ref) [expr {$vdd / 2}]]
set div_edges [loop::edges $history v(xtop.xanalog.div) [expr {$vdd / 2}]]
set codes [waves::read [dict get $run codes]]
set compared [lrange $ref_edges $first end-1]
lassign [loop::units_after $codes $compared $period $vdd] units pulses
set settled_codes [loop::codes_after $codes $compared $period $vdd]
set gear_three [expr {$first + [loop::gear_three_start $settled_codes $units]}]
set in_gear [loop::in_gear_three $settled_codes $units $pulses $hold]
set settled_fine [lindex $settled_codes end]
set settled_offsets [dict get $tail offsets]
set detector_offset [expr {[tcl::mathop::+ {*}$settled_offsets] / [llength $settled_offsets]}]
set settle_locked [expr {[dict get $tail locked] && $in_gear}]
loop::write_history $codes $ref_edges $div_edges $period $vdd settling_history.txt

puts "settle_gear3_edge = $gear_three"
puts "settle_edges = [llength $ref_edges]"
puts "settle_window_in_gear3 = $in_gear"
puts [format "settle_worst_ps = %.2f" [expr {1e12 * [dict get $tail worst_offset]}]]
puts [format "settle_mean_ps = %.2f" [expr {1e12 * $detector_offset}]]
puts "settle_count_worst = [dict get $tail worst_count]"
puts "settle_fine = $settled_fine"
puts "settle_locked = $settle_locked"

# ------------------------------------------------------------------------------
# Ten transistor cycles from the settled codes, REF stepped
# ------------------------------------------------------------------------------

set step_plan [dict merge $plan [dict create fine $settled_fine phase $ref_step cycles $in_lock \
    frequency [fixture_at $table $settled_fine]]]
set hold_run [loop::transistor_run in_lock $includes $step_plan]
set table_run [waves::read [dict get $hold_run table]]
lassign [report_run $table_run 8] ref_edges div_edges
set osc [lmap p [waves::column $table_run v(xtop.xanalog.lp)] n [waves::column $table_run v(xtop.xanalog.ln)] {expr {$p - $n}}]
set osc_edges [waves::crossings [waves::column $table_run time] $osc 0.0 rise]

# Oscillator frequency at the start code, from edge 4 to edge 5 of this
# run, where the code has not moved yet. The model takes it in place of the
# fixture's reading, which differs from the top by its loads and by the
# trapezoidal rule's pull at the steps that each run took.
set start_codes [loop::codes_after $table_run [lrange $ref_edges 3 4] $period $vdd]
if {[lsort -unique $start_codes] ne $settled_fine} {
    error "loop: the fine code moved before edge 5 ($start_codes against $settled_fine)"
}
set run_frequency [lindex [loop::phase_line $osc_edges [lindex $ref_edges 4] [lindex $ref_edges 5]] 1]
puts [format "hold_start_mhz = %.4f" [expr {$run_frequency / 1e6}]]
puts [format "hold_start_error_mhz = %.4f" [expr {($run_frequency - [fixture_at $table $settled_fine]) / 1e6}]]

set held [lock::check $ref_edges $div_edges $osc_edges -cycles $in_lock -window 1.0 -ratio $ratio]
set compared [lrange $ref_edges $first end-1]
set offsets [waves::offsets $compared $div_edges]
set codes_run [loop::codes_after $table_run $compared $period $vdd]
set corrections [loop::corrections $offsets $codes_run]
set moves [loop::phase_corrections $offsets]
set checked [expr {[dict get $corrections checked] + [dict get $moves checked]}]
set wrong [expr {[dict get $corrections wrong] + [dict get $moves wrong]}]

set counts_right [expr {[dict get $held worst_count] == $ratio && [llength [dict get $held counts]] == $in_lock}]
set signs_right [expr {$wrong == 0 && [dict get $corrections checked] >= 1 && [dict get $moves checked] >= 1}]
puts "hold_count_worst = [dict get $held worst_count]"
puts "hold_counts = [llength [dict get $held counts]]"
puts [format "hold_phase_worst_ps = %.2f" [expr {1e12 * [lock::worst [lrange $offsets 1 end]]}]]
puts "hold_code_steps_checked = [dict get $corrections checked]"
puts "hold_code_steps_wrong = [dict get $corrections wrong]"
puts "hold_phase_moves_checked = [dict get $moves checked]"
puts "hold_phase_moves_wrong = [dict get $moves wrong]"

# ------------------------------------------------------------------------------
# Step response and what the model repeats
# ------------------------------------------------------------------------------
# response.txt holds DIV minus REF at every REF edge from 4 on. The landing
# at edge 4 gives the model its first decision, edge 5 its start.

set channel [open response.txt w]
puts $channel "edge offset_ps fine"
set all_offsets [waves::offsets [lrange $ref_edges 4 end] $div_edges]
set all_codes [concat [loop::codes_after $table_run [lrange $ref_edges 4 end-1] $period $vdd] -1]
foreach offset $all_offsets code $all_codes index [lsearch -all $all_offsets *] {
    puts $channel [format "%d %.4f %d" [expr {$index + 4}] [expr {1e12 * $offset}] $code]
}
close $channel

set channel [open fit.txt w]
foreach {name value} [list band $band fine $settled_fine gear $gear swallow $swallow \
        quarter_hz [dict get $sweep quarter] unit_hz [dict get $sweep unit] lag_s $code_lag \
        detector_offset_s $detector_offset run_hz $run_frequency] {
    puts $channel "$name $value"
}
foreach {code value} $table { puts $channel "table_$code $value" }
close $channel

puts [format "run_minutes = %.1f" [expr {([clock milliseconds] - $started) / 60000.0}]]
puts "hold_signs_right = $signs_right"
puts "hold_counts_right = $counts_right"
puts "locked = [expr {$settle_locked && $counts_right && $signs_right}]"

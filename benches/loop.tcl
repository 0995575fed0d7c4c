# ------------------------------------------------------------------------------
# loop.tcl    Closed transistor loop at one corner
# ------------------------------------------------------------------------------
# Usage: tclsh benches/loop.tcl ?full?
# Without an argument the two-run form is used: a behavioural settling run
# fitted at the corner, then ten transistor cycles started in lock. With
# "full" the transistor loop settles from a 30 ps phase error by itself.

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
set behavioural 64

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

set folder  [loop::setting DIR]
set vdd     [loop::setting VDD]
cd $folder
set started [clock milliseconds]

# The kit's standard cells serve the buffers and inverters at the logic
set includes [list [loop::setting HEADER] [loop::setting NETLIST] \
    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
    [file join $root spice dco.spice] \
    [file join $root spice prescaler.spice] \
    [file join $root spice divider.spice] \
    [file join $root spice pll_analog.spice] \
    [file join $root spice bulvane.spice] \
    [file join $root benches osc_fixture.spice]]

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
# Settling run, behavioural oscillator and divider fitted here
# ------------------------------------------------------------------------------
# Gains come from the loaded oscillator: the fine slope of the preset band,
# the quarter-step cell from two more cells on, and one proportional unit.

set slope   [dict get $preset slope]
set quarter [expr {([loop::fixture_frequency $includes $vdd $band $fine {quarter 7 dither 1}] - $frequency) / 2}]
set unit    [expr {[loop::fixture_frequency $includes $vdd $band $fine {prop 62}] - $frequency}]
set fit [dict create kfine $slope kunit $quarter kprop $unit kcoarse 40e6 \
    pcoarse $band pfine $fine pgear $gear tlate $phase_start \
    tstop [expr {$behavioural * $period}]]
dict set fit fbase [expr {$frequency - 40e6 * ($band - 8) - $slope * ($fine - 64) - 2 * $quarter - 4 * $unit}]
puts [format "fit_fine_mhz = %.4f" [expr {$slope / 1e6}]]
puts [format "fit_quarter_mhz = %.4f" [expr {$quarter / 1e6}]]
puts [format "fit_unit_mhz = %.4f" [expr {$unit / 1e6}]]

set settling [loop::behavioural_run settling $fit]
puts "settle_locked = [dict get $settling locked]"
puts [format "settle_worst_ps = %.2f" [expr {1e12 * [dict get $settling worst_offset]}]]

# ------------------------------------------------------------------------------
# Ten transistor cycles started in lock
# ------------------------------------------------------------------------------

set hold_run [loop::transistor_run in_lock $includes \
    [dict merge $plan [dict create phase 0.0 cycles $in_lock]]]
set table [waves::read [dict get $hold_run table]]
lassign [report_run $table 8] ref_edges div_edges
set osc [lmap p [waves::column $table v(xtop.xanalog.lp)] n [waves::column $table v(xtop.xanalog.ln)] {expr {$p - $n}}]
set osc_edges [waves::crossings [waves::column $table time] $osc 0.0 rise]

set held [lock::check $ref_edges $div_edges $osc_edges -cycles $in_lock -window 1.0 -ratio $ratio]
set compared [lrange $ref_edges $first end-1]
set offsets [waves::offsets $compared $div_edges]
set codes [loop::codes_after $table $compared $period $vdd]
set corrections [loop::corrections $offsets $codes]
set moves [loop::phase_corrections $offsets]
set checked [expr {[dict get $corrections checked] + [dict get $moves checked]}]
set wrong [expr {[dict get $corrections wrong] + [dict get $moves wrong]}]

set counts_right [expr {[dict get $held worst_count] == $ratio && [llength [dict get $held counts]] == $in_lock}]
set signs_right [expr {$wrong == 0 && $checked >= 2}]
puts "hold_count_worst = [dict get $held worst_count]"
puts [format "hold_phase_worst_ps = %.2f" [expr {1e12 * [lock::worst $offsets]}]]
puts "hold_code_steps_checked = [dict get $corrections checked]"
puts "hold_code_steps_wrong = [dict get $corrections wrong]"
puts "hold_phase_moves_checked = [dict get $moves checked]"
puts "hold_phase_moves_wrong = [dict get $moves wrong]"
puts [format "run_minutes = %.1f" [expr {([clock milliseconds] - $started) / 60000.0}]]
puts "locked = [expr {[dict get $settling locked] && $counts_right && $signs_right}]"

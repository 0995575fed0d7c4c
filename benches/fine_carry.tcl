# ------------------------------------------------------------------------------
# fine_carry.tcl    Every fine step at three corners and five samples
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib tank.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/fine_carry.tcl OUTPUT"
    exit 2
}
set output [file normalize [lindex $argv 0]]
set base   [file join $root build fine_carry]
cd $root

# ------------------------------------------------------------------------------
# Runs, through the sign-off tool
# ------------------------------------------------------------------------------

set started [clock seconds]
file delete -force $base
foreach {corner samples} {tt 0 tt 5 ss_hot 0 ff_cold 0} {
    set out [file join $base $corner.$samples]
    set status [catch {exec signoff sim signoff/bulvane.toml fine_all --corner $corner \
        --samples $samples -j 2 --out $out 2>@1} message]
    if {$status != 0} {
        puts stderr $message
        error "fine_carry: signoff sim at $corner with $samples samples failed"
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# ------------------------------------------------------------------------------
# Steps of each run
# ------------------------------------------------------------------------------

proc read_steps {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "code frequency_mhz step_ratio"} {
        error "fine_carry: $path has no steps header"
    }
    set codes {}
    set frequencies {}
    foreach line [lrange $lines 1 end] {
        lappend codes [lindex $line 0]
        lappend frequencies [lindex $line 1]
    }
    list $codes $frequencies
}

set runs {
    tt        tt.0/spec/fine_all/tt
    ss_hot    ss_hot.0/spec/fine_all/ss_hot
    ff_cold   ff_cold.0/spec/fine_all/ff_cold
    "tt, 1"   tt.5/spec/fine_all/tt_sample_1
    "tt, 2"   tt.5/spec/fine_all/tt_sample_2
    "tt, 3"   tt.5/spec/fine_all/tt_sample_3
    "tt, 4"   tt.5/spec/fine_all/tt_sample_4
    "tt, 5"   tt.5/spec/fine_all/tt_sample_5
}
set rows {}
foreach {label folder} $runs {
    lassign [read_steps [file join $base $folder steps.txt]] codes frequencies
    set ratios [tank::ratios $codes $frequencies]
    lassign [tank::extremes $ratios] low_code low high_code high
    set outside 0
    foreach pair $ratios {
        if {[lindex $pair 1] < 0.5 || [lindex $pair 1] > 1.5} { incr outside }
        set ratio([lindex $pair 0]) [lindex $pair 1]
    }
    set carries [lmap code {15 31 47 63 79 95 111} {format %.3f $ratio($code)}]
    lappend rows [list $label [llength $ratios] [tank::mean_step $codes $frequencies] \
        $low $low_code $high $high_code $outside $carries]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

set lines {}
lappend lines "Fine steps of the segmented bank, every code" ""
lappend lines "1 Setup" ""
lappend lines "The fine bench (benches/fine.tcl with the argument all, bench fine_all) runs the"
lappend lines "loaded oscillator fixture in band 8 and steps the fine code from 0 to 127 in one"
lappend lines "transient, each code held 1.2 ns and read over the last 0.6 ns. Each step is the"
lappend lines "frequency change from one code to the next in mean steps of the range,"
lappend lines "(f(127) - f(0)) / 127. The mismatch samples take the kit's mismatch models with"
lappend lines "the sign-off tool's fixed seeds 1 to 5. Schematic netlists, 4 ps step."
lappend lines ""
lappend lines [format "The runs were made by make fine-carry, two at a time, in about %.0f minutes." [expr {max(1, $minutes)}]]
lappend lines "" "2 Results" ""
lappend lines "The smallest and largest step of each run, the number of steps outside 0.5 to 1.5"
lappend lines "mean steps, and the seven thermometer carries (15 to 16 up to 111 to 112) are"
lappend lines "given in the following table."
lappend lines ""
lappend lines [format "%-8s %-6s %-9s %-14s %-14s %-8s %s" run steps mean_mhz smallest largest outside carries]
foreach row $rows {
    lassign $row label count mean low low_code high high_code outside carries
    lappend lines [format "%-8s %-6d %-9.4f %-14s %-14s %-8d %s" $label $count $mean \
        [format "%.3f (%d)" $low $low_code] [format "%.3f (%d)" $high $high_code] $outside [join $carries " "]]
}
lappend lines "" "The code in brackets is the lower code of the step."
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]

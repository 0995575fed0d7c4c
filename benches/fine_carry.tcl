# ------------------------------------------------------------------------------
# fine_carry.tcl    Fine-bank carry steps with device mismatch
# ------------------------------------------------------------------------------

set script [file normalize [info script]]
set here [file dirname $script]
source [file join $here lib prescaler.tcl]
source [file join $here lib loop_run.tcl]

set corner   tt
set band     10
set codes    {0 31 32 63 64 95 96 127}
set samples  {0 1 2 3 4 5}
set parallel 3
set root     $prescaler::root
set base     [file join $root build fine_carry]

# ------------------------------------------------------------------------------
# One sample: sample 0 has nominal devices, the others mismatch with that seed
# ------------------------------------------------------------------------------

proc sample_header {corner sample} {
    set header [prescaler::header $corner]
    if {$sample == 0} { return $header }
    foreach {pattern replacement} {
        {(cornerMOSlv\.lib mos_\w+)} {\1_mismatch}
        {(cornerRES\.lib res_\w+)}   {\1_mismatch}
        {(cornerCAP\.lib cap_\w+)}   {\1_mismatch}
    } {
        if {[regsub $pattern $header $replacement header] != 1} {
            error "fine_carry: the corner header no longer matches '$pattern'"
        }
    }
    return "$header\n.option seed=$sample"
}

proc run_sample {folder corner sample band codes} {
    global root
    prescaler::prepare $folder
    cd $folder
    set cells {coil dcocore capcoarse capfine capsub capprop bias cmlbuf cml2cmos div2fast div2ms phasesel pscctrl counters ripple3}
    prescaler::spill header.spice [sample_header $corner $sample]
    prescaler::spill cells.spice [prescaler::cells $cells]
    set includes [list [file normalize header.spice] [file normalize cells.spice] \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        [file join $root spice dco.spice] \
        [file join $root spice prescaler.spice] \
        [file join $root benches osc_fixture.spice]]
    set vdd [prescaler::corner_value $corner vdd]
    set lines {}
    foreach code $codes {
        lappend lines "$code [loop::fixture_frequency $includes $vdd $band $code]"
    }
    prescaler::spill frequencies.txt "[join $lines \n]\n"
}

if {[lindex $argv 0] eq "--sample"} {
    lassign $argv - folder sample
    run_sample $folder $corner $sample $band $codes
    exit 0
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/fine_carry.tcl OUTPUT"
    exit 2
}
set output [file normalize [lindex $argv 0]]
set started [clock seconds]

# ------------------------------------------------------------------------------
# Samples, a few at a time
# ------------------------------------------------------------------------------

set pending $samples
set running {}
set failures {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $parallel && [llength $pending]} {
        set sample [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set folder [file join $base sample_$sample]
        file delete -force $folder
        set command [list tclsh $script --sample $folder $sample]
        lappend running [list [open |[concat $command [list 2>@1]] r] $sample]
    }
    lassign [lindex $running 0] channel sample
    set running [lrange $running 1 end]
    set text [read $channel]
    if {[catch {close $channel} message]} {
        lappend failures "sample $sample: [string trim "$text $message"]"
    }
}
if {[llength $failures]} {
    puts stderr [join $failures \n]
    exit 1
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# ------------------------------------------------------------------------------
# Carry steps against the mean step of the band
# ------------------------------------------------------------------------------

set rows {}
set worst 0.0
foreach sample $samples {
    set channel [open [file join $base sample_$sample frequencies.txt] r]
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line code frequency
        set f($code) $frequency
    }
    close $channel
    set mean [expr {($f(127) - $f(0)) / 127.0}]
    set row [list $sample [expr {$mean / 1e6}]]
    foreach {below above} {31 32 63 64 95 96} {
        set step [expr {($f($above) - $f($below)) / $mean}]
        lappend row $step
        if {$sample > 0} { set worst [expr {max($worst, abs($step - 1))}] }
    }
    lappend row [expr {($f(64) - $f(63) - $mean) / 1e6}]
    lappend rows $row
}

set lines {}
lappend lines "Fine-bank carry steps with device mismatch"
lappend lines ""
lappend lines "1 Setup"
lappend lines ""
lappend lines "The loaded oscillator fixture of the osc bench runs at $corner in band $band, with"
lappend lines "every other code at its start value, and each frequency is read over 16"
lappend lines "periods from 10 ns. Sample 0 has nominal devices, and samples"
lappend lines "1 to [lindex $samples end] take the kit's mismatch models for MOS, resistors and capacitors with"
lappend lines "that seed. Each carry step is the frequency change from code 2^k-1 to 2^k,"
lappend lines "in mean steps of the band, (f(127) - f(0)) / 127. The gap is the 63-to-64"
lappend lines "step less the mean step."
lappend lines ""
lappend lines [format "The runs were made by make fine-carry, %d samples at a time, in about %.0f minutes." \
    $parallel [expr {max(1, $minutes)}]]
lappend lines ""
lappend lines "2 Results"
lappend lines ""
lappend lines "The carry steps of each sample are given in the following table."
lappend lines ""
lappend lines [format "%-7s %-10s %-9s %-9s %-9s %-9s" sample mean_mhz 31_32 63_64 95_96 gap_mhz]
foreach row $rows {
    lappend lines [format "%-7d %-10.4f %-9.3f %-9.3f %-9.3f %-9.3f" {*}$row]
}
lappend lines ""
lappend lines [format "Largest carry error with mismatch: %.3f of the mean step." $worst]
prescaler::spill $output "[join $lines \n]\n"
puts [join $lines \n]

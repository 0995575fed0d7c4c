# ------------------------------------------------------------------------------
# run.tcl    Runs every unit test of the project's scripts
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set failed {}

# Tests write their scratch files in the folder they run in, so give them one
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bulvane_tests.[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# Each file runs in its own tclsh, so an error while sourcing one is
# reported against it instead of stopping the others.
foreach file [lsort [glob -directory $here *.test.tcl]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        lappend failed "$name (no summary)"
    } elseif {$status != 0 || $failures > 0 || $total == 0 || $skipped > 0} {
        lappend failed "$name ($failures of $total failed, $skipped skipped)"
    }
}

foreach file [lsort [glob -nocomplain -directory $here *.test.py]] {
    set name [file tail $file]
    set status [catch {exec python3 $file 2>@1} output]
    puts $output
    if {$status != 0 || ![regexp {\nOK} $output]} { lappend failed "$name" }
}

cd $here
file delete -force $scratch

if {[llength $failed] > 0} {
    puts "unit tests failed: [join $failed {, }]"
    exit 1
}
puts "unit tests passed"

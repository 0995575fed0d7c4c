# ------------------------------------------------------------------------------
# probe.test.tcl    Tests of the inner-net paths
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib probe.tcl]

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# The core as xschem writes it, with its cells below it, and as an
# extraction writes it, flat with underscored names.

set hierarchical {
.subckt prescaler_core LP LN VB IBMS IBPS C0 C0B C1 C2 RSTB I IB Q QB F4 VDDA VDD VSS
xfast LP LN VB ck ckb VDDA VSS div2fast
xms ck ckb IBMS I IB Q QB VDDA VSS div2ms
xsel I IB Q QB C0 C0B C1 C2 RSTB IBPS F4 VDD VSS phasesel
.ends
.subckt div2fast LP LN VB Q QB VDDA VSS
XM3 master_n QB master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM4 master_p Q
+ master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends
.subckt div2ms CK CKB IBIAS I IB Q QB VDDA VSS
.ends
.subckt phasesel I IB Q QB C0 C0B C1 C2 RSTB IBIAS F4 VDD VSS
XM60 merged out_i en_i VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
}

set flat {
* extracted
.subckt prescaler_core LP LN VB IBMS IBPS C0 C0B C1 C2 RSTB I IB Q QB F4 VDDA VDD VSS
X0 xfast_master_n QB xfast_master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4
X1 XFAST_MASTER_P ck xfast_master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4
C0 xsel_merged VSS 1.2f
.ends prescaler_core
}

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

test hierarchical-path {a schematic netlist keeps the dotted path} -body {
    list [probe::net $hierarchical prescaler_core xdiv.xpsc.xcore xfast.master_p] \
        [probe::net $hierarchical prescaler_core xcore xsel.merged] \
        [probe::net $hierarchical prescaler_core xcore xsel.en_i]
} -result {xdiv.xpsc.xcore.xfast.master_p xcore.xsel.merged xcore.xsel.en_i}

test flat-path {an extracted netlist gives the underscored net} -body {
    list [probe::net $flat prescaler_core xdiv.xpsc.xcore xfast.master_p] \
        [probe::net $flat prescaler_core xcore xsel.merged]
} -result {xdiv.xpsc.xcore.xfast_master_p xcore.xsel_merged}

test top-instance {a cell at the top of the deck takes no prefix} -body {
    probe::net $flat prescaler_core "" xfast.master_n
} -result {xfast_master_n}

test port {a port of the cell is found as it is} -body {
    probe::net $hierarchical prescaler_core xcore F4
} -result {xcore.f4}

test included {the netlist is read through .include} -setup {
    set path [makeFile $flat flat.spice]
} -body {
    probe::net ".include \"$path\"" prescaler_core xcore xsel.merged
} -cleanup {
    removeFile flat.spice
} -result {xcore.xsel_merged}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

test missing-net {a net in neither form fails} -body {
    probe::net $hierarchical prescaler_core xcore xsel.nothing
} -returnCodes error -match glob -result {*holds no net xsel.nothing*xsel_nothing*}

test missing-flat-net {an extracted netlist without the net fails} -body {
    probe::net $flat prescaler_core xcore xfast.slave_p
} -returnCodes error -match glob -result {*holds no net*}

test missing-instance {a path through an instance that is not there fails} -body {
    probe::net $hierarchical prescaler_core xcore xother.merged
} -returnCodes error -match glob -result {*holds no net*}

test missing-cell {a netlist without the cell fails} -body {
    probe::net $hierarchical prescaler xcore xfast.master_p
} -returnCodes error -match glob -result {*no subcircuit prescaler*}

test missing-include {an included file that is missing fails} -body {
    probe::net ".include /nonexistent/cells.spice" prescaler_core xcore xfast.master_p
} -returnCodes error -match glob -result {*cannot read*}

test built-core {the built core netlist holds the probed nets} -body {
    set text ".include [file join $root build cells prescaler_core.spice]"
    lmap path {xfast.master_p xfast.master_n xsel.merged xsel.en_i xsel.en_q xsel.out_i
        xsel.out_q xsel.pol_i xsel.pol_q} {
        probe::net $text prescaler_core xcore $path
    }
} -result {xcore.xfast.master_p xcore.xfast.master_n xcore.xsel.merged xcore.xsel.en_i xcore.xsel.en_q xcore.xsel.out_i xcore.xsel.out_q xcore.xsel.pol_i xcore.xsel.pol_q}

cleanupTests

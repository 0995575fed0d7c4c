# ------------------------------------------------------------------------------
# probe.tcl    Inner-net paths in schematic or extracted cells
# ------------------------------------------------------------------------------

namespace eval probe {}

# Subcircuits of a netlist as a dict from lower-case name to its ports and
# element lines. .include lines are followed, because a deck under signoff
# includes its netlist by path. .lib sections hold models only and are not.
proc probe::subcircuits {text {depth 0}} {
    if {$depth > 4} {
        error "probe: .include nested more than four deep"
    }
    regsub -all {\n\+} $text " " text
    set cells {}
    set name {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $words 0]
        if {$keyword eq ".include" || $keyword eq ".inc"} {
            set path [string trim [lindex [regexp -all -inline {\S+} $line] 1] {"'}]
            if {![file readable $path]} {
                error "probe: cannot read the included netlist $path"
            }
            set channel [open $path r]
            set included [read $channel]
            close $channel
            set cells [dict merge $cells [probe::subcircuits $included [expr {$depth + 1}]]]
        } elseif {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            set body {}
        } elseif {$keyword eq ".ends" && $name ne ""} {
            dict set cells $name [dict create ports $ports lines $body]
            set name {}
        } elseif {$name ne "" && $keyword ne "" && ![string match {[.*]*} $keyword]} {
            lappend body $words
        }
    }
    return $cells
}

# Whether net is a port of the subcircuit or a node of one of its elements
proc probe::holds {cell net} {
    if {$net in [dict get $cell ports]} { return 1 }
    foreach words [dict get $cell lines] {
        if {$net in [lrange $words 1 end]} { return 1 }
    }
    return 0
}

# Probe path of an inner net of cell, whose instance in the deck is
# instance. path names it as in the schematic, instances and net joined by
# dots (xfast.master_p). An extracted cell is flat, and its nets carry the
# instance names joined by underscores (xfast_master_p), so the form that
# the netlist holds is returned. A net found in neither form is an error, so
# that no .ic or probe is lost without notice.
proc probe::net {netlist cell instance path} {
    set cells [probe::subcircuits $netlist]
    set top [string tolower $cell]
    if {![dict exists $cells $top]} {
        error "probe: the netlist holds no subcircuit $cell"
    }
    set parts [split [string tolower $path] .]

    set current $top
    foreach part [lrange $parts 0 end-1] {
        set next {}
        foreach words [dict get $cells $current lines] {
            if {[lindex $words 0] eq $part && [string match x* $part]} {
                set next [lindex [lmap word $words {
                    if {[string first = $word] >= 0} continue
                    set word
                }] end]
                break
            }
        }
        if {$next eq "" || ![dict exists $cells $next]} {
            set current {}
            break
        }
        set current $next
    }
    if {$current ne "" && [probe::holds [dict get $cells $current] [lindex $parts end]]} {
        set found [join $parts .]
    } elseif {[probe::holds [dict get $cells $top] [join $parts _]]} {
        set found [join $parts _]
    } else {
        error "probe: $cell holds no net $path, neither in its hierarchy nor flat as [join $parts _]"
    }
    if {$instance eq ""} { return $found }
    return "$instance.$found"
}

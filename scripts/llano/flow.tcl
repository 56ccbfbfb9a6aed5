#------------------------------------------------------------------------------
# flow.tcl  slack and violation counts of the routed logic
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide llano::flow 1.0

namespace eval ::llano::flow {
    namespace export slacks drc_count antenna_count figures

    # OpenSTA's worst slack when no path is constrained
    variable unconstrained 1e29
}

proc ::llano::flow::ReadLines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

#------------------------------------------------------------------------------
# Timing
#------------------------------------------------------------------------------

# Reads the report_worst_slack lines of flow/timing.tcl, which cover both
# corners, and returns a dict of setup and hold slack in ns. Any other line,
# a repeated or missing line, or a slack that is not a finite number is an
# error.
proc ::llano::flow::slacks {path} {
    variable unconstrained
    set found [dict create]
    set number 0
    foreach line [ReadLines $path "timing report"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> delay value]} {
            error "timing report $path line $number is not a worst slack: $line"
        }
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]
                || abs($value) >= $unconstrained} {
            error "timing report $path line $number: '$value' is not a slack"
        }
        if {[dict exists $found $delay]} {
            error "timing report $path holds two $delay slacks"
        }
        dict set found $delay [expr {double($value)}]
    }
    foreach delay {max min} {
        if {![dict exists $found $delay]} {
            error "timing report $path holds no $delay slack"
        }
    }
    return [dict create setup [dict get $found max] hold [dict get $found min]]
}

#------------------------------------------------------------------------------
# Routing and antenna checks
#------------------------------------------------------------------------------

# Counts the markers of a detailed-routing DRC report. Each marker is a
# "violation type" line followed by indented lines that end with its bbox.
# An empty report is a clean route; a marker without a bbox or any other
# line is an error.
proc ::llano::flow::drc_count {path} {
    set count 0
    set open 0
    set number 0
    foreach line [ReadLines $path "DRC report"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "DRC report $path line $number: marker above has no bbox"
            }
            incr count
            set open 1
        } elseif {$open && [regexp {^\s+bbox = \(.*\) on Layer \S+$} $line]} {
            set open 0
        } elseif {!($open && [regexp {^\s+\S} $line])} {
            error "DRC report $path line $number is not part of a marker: $line"
        }
    }
    if {$open} {
        error "DRC report $path ends inside a marker"
    }
    return $count
}

# Counts the nets of a check_antennas report. The report lists only
# violating nets, each with every pin and layer, so a net without a
# VIOLATED ratio or an unknown line means the file is damaged.
proc ::llano::flow::antenna_count {path} {
    set nets {}
    set violated {}
    set number 0
    foreach line [ReadLines $path "antenna report"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net: (\S+)\s*$} $line -> net]} {
            lappend nets $net
        } elseif {![llength $nets]} {
            error "antenna report $path line $number comes before any net: $line"
        } elseif {[regexp {^\s+Required ratio:\s+[0-9.]+ \([A-Za-z ]+\)\s*(\(VIOLATED\))?\s*$} $line -> mark]} {
            if {$mark ne ""} {
                lappend violated [lindex $nets end]
            }
        } elseif {![regexp {^\s+(Pin:\s+\S+ \(\S+\)|Layer: \S+|(Partial|Cumulative) area ratio:\s+[0-9.]+)\s*$} $line]} {
            error "antenna report $path line $number is not part of a net: $line"
        }
    }
    foreach net $nets {
        if {$net ni $violated} {
            error "antenna report $path: net $net has no violated ratio"
        }
    }
    return [llength $nets]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# Returns the figures of the flow bench from its three reports.
proc ::llano::flow::figures {timing drc antennas} {
    set slack [slacks $timing]
    return [dict create \
        setup_slack_ns [dict get $slack setup] \
        hold_slack_ns  [dict get $slack hold] \
        violations     [expr {[drc_count $drc] + [antenna_count $antennas]}]]
}

#------------------------------------------------------------------------------
# spice.tcl  ngspice sessions for the command testbenches
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide llano::spice 1.0

namespace eval ::llano::spice {
    namespace export environment open command value close batch
    variable marker @@llano@@
}

# Corner settings that signoff gives a command bench. A missing one is an
# error, so a bench run by hand fails instead of guessing a corner.
proc ::llano::spice::environment {} {
    set result [dict create]
    foreach name {HEADER NETLIST DIR CORNER VDD TEMP} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
        dict set result [string tolower $name] $::env(SIGNOFF_$name)
    }
    foreach name {HEADER NETLIST} {
        if {![file readable $::env(SIGNOFF_$name)]} {
            error "SIGNOFF_$name names a missing file"
        }
    }
    dict set result seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 1}]
    return $result
}

# Starts ngspice in pipe mode on a deck. The session keeps one mismatch
# sample across alterparam and reset.
proc ::llano::spice::open {deck log} {
    set channel [::open "|stdbuf -oL ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel log [::open $log w] sequence 0]
    command session {echo ready}
    return $session
}

# Sends commands and returns the lines printed until they end. Any error
# that ngspice reports fails the command.
proc ::llano::spice::command {sessionName commands} {
    upvar 1 $sessionName session
    variable marker
    set channel [dict get $session channel]
    set log [dict get $session log]
    dict incr session sequence
    set end "$marker[dict get $session sequence]"

    foreach line [split $commands \n] {
        if {[string trim $line] ne ""} {
            puts $channel $line
        }
    }
    puts $channel "echo $end"

    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended before '$end'"
        }
        puts $log $line
        set text [string trim $line]
        if {$text eq $end} break
        if {[regexp -nocase {^(error|fatal)|simulation interrupted|timestep too small|no such vector|singular matrix} $text]} {
            error "ngspice: $text"
        }
        lappend lines $line
    }
    flush $log
    return $lines
}

# Value of an ngspice expression, read back through echo.
proc ::llano::spice::value {sessionName expression} {
    upvar 1 $sessionName session
    set lines [command session "let llano_value = $expression\necho @value@ \$&llano_value"]
    foreach line $lines {
        if {[regexp {^@value@\s+(\S+)\s*$} [string trim $line] -> number]} {
            if {![string is double -strict $number]} {
                error "ngspice gave '$number' for $expression"
            }
            return $number
        }
    }
    error "no value for $expression"
}

proc ::llano::spice::close {sessionName} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    puts $channel quit
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
    }
    ::close [dict get $session log]
    if {[catch {::close $channel} message]} {
        if {![string match "*ngspice-*done*" $message]} {
            error "ngspice: $message"
        }
    }
}

# Runs a deck in batch mode and returns its output; a failed run is an error.
proc ::llano::spice::batch {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice batch run of $deck failed: $message"
    }
    set channel [::open $log r]
    set text [read $channel]
    ::close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix} $line]} {
            error "ngspice batch run of $deck: [string trim $line]"
        }
    }
    return $text
}

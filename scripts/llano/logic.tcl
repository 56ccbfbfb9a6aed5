#------------------------------------------------------------------------------
# logic.tcl  results of the calibration logic testbench
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide llano::logic 1.0

namespace eval ::llano::logic {
    namespace export case_result
}

# Reads what one case of benches/logic_tb.sv printed: check lines, unknown
# output lines and a closing summary, which must agree with the lines above
# it. Returns a dict of checks, failures, unknown and the failed check lines.
# Any other line, a line of another case, or a missing summary is an error.
proc ::llano::logic::case_result {name text} {
    set checks 0
    set failures 0
    set unknown 0
    set failed {}
    set summary {}
    if {[string trim $text] eq ""} {
        error "case $name printed nothing"
    }
    foreach line [split [string trimright $text \n] \n] {
        if {$summary ne ""} {
            error "case $name: line after the summary: $line"
        }
        if {[regexp {^check (\S+) (\S+) (pass|fail)(?: (.*))?$} $line -> owner item verdict detail]} {
            incr checks
            if {$verdict eq "fail"} {
                incr failures
                lappend failed "$item $detail"
            }
        } elseif {[regexp {^unknown (\S+) (code|trim|range|calup|caldn|done|fault) \S+$} $line -> owner]} {
            incr unknown
        } elseif {[regexp {^summary (\S+) checks (\d+) failures (\d+) unknown_outputs (\d+)$} \
                $line -> owner total failing unknowns]} {
            if {$total != $checks || $failing != $failures || $unknowns != $unknown} {
                error "case $name: summary '$line' disagrees with $checks checks, $failures failures\
                    and $unknown unknown outputs above it"
            }
            set summary $line
        } else {
            error "case $name: unparsed line: $line"
        }
        if {$owner ne $name} {
            error "case $name: line of case $owner: $line"
        }
    }
    if {$summary eq ""} {
        error "case $name printed no summary"
    }
    if {$checks == 0} {
        error "case $name made no checks"
    }
    return [dict create checks $checks failures $failures unknown $unknown failed $failed]
}

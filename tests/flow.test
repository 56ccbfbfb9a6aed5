#------------------------------------------------------------------------------
# flow.test  report readers of the logic flow bench
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::flow
namespace import ::llano::flow::*

proc case {name} {
    file join $::cases $name
}

#------------------------------------------------------------------------------
# Slack
#------------------------------------------------------------------------------

test slacks-known {setup and hold keep their sign} -body {
    slacks [case flow_timing_good.rpt]
} -result {setup -0.1234 hold 0.0567}

test slacks-reversed {hold printed first still reads as hold} -body {
    slacks [case flow_timing_reversed.rpt]
} -result {setup 1.5 hold 0.25}

test slacks-missing {a missing report fails} -body {
    slacks [case flow_timing_none.rpt]
} -returnCodes error -match glob -result {timing report * is missing}

test slacks-garbled {a slack that is not a number fails} -body {
    slacks [case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*line 2: 'ns' is not a slack}

test slacks-no-hold {a report without hold slack fails} -body {
    slacks [case flow_timing_no_hold.rpt]
} -returnCodes error -match glob -result {*holds no min slack}

test slacks-unconstrained {no constrained path fails} -body {
    slacks [case flow_timing_unconstrained.rpt]
} -returnCodes error -match glob -result {*'1e+30' is not a slack}

test slacks-twice {a second setup slack fails} -body {
    slacks [case flow_timing_twice.rpt]
} -returnCodes error -match glob -result {*holds two max slacks}

#------------------------------------------------------------------------------
# Routing DRC
#------------------------------------------------------------------------------

test drc-clean {an empty report is a clean route} -body {
    drc_count [case flow_clean.rpt]
} -result 0

test drc-known {three markers} -body {
    drc_count [case flow_drc_three.rpt]
} -result 3

test drc-missing {a missing report fails} -body {
    drc_count [case flow_drc_none.rpt]
} -returnCodes error -match glob -result {DRC report * is missing}

test drc-cut {a marker cut short fails} -body {
    drc_count [case flow_drc_cut.rpt]
} -returnCodes error -match glob -result {*ends inside a marker}

test drc-garbled {a line outside any marker fails} -body {
    drc_count [case flow_timing_good.rpt]
} -returnCodes error -match glob -result {*line 1 is not part of a marker*}

#------------------------------------------------------------------------------
# Antennas
#------------------------------------------------------------------------------

test antenna-clean {an empty report has no violation} -body {
    antenna_count [case flow_clean.rpt]
} -result 0

test antenna-known {two nets with three violated pins count as two} -body {
    antenna_count [case flow_antennas_two.log]
} -result 2

test antenna-missing {a missing report fails} -body {
    antenna_count [case flow_antennas_none.log]
} -returnCodes error -match glob -result {antenna report * is missing}

test antenna-garbled {an unparsed ratio fails} -body {
    antenna_count [case flow_antennas_garbled.log]
} -returnCodes error -match glob -result {*line 26 is not part of a net*}

test antenna-cut {a net cut short fails} -body {
    antenna_count [case flow_antennas_cut.log]
} -returnCodes error -match glob -result {*net pre_count\[3\] has no violated ratio}

test antenna-drc {a DRC report given as antenna report fails} -body {
    antenna_count [case flow_drc_three.rpt]
} -returnCodes error -match glob -result {*line 1 comes before any net*}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

test figures-sum {violations add DRC markers and antenna nets} -body {
    figures [case flow_timing_good.rpt] [case flow_drc_three.rpt] [case flow_antennas_two.log]
} -result {setup_slack_ns -0.1234 hold_slack_ns 0.0567 violations 5}

test figures-clean {a clean route with met slack} -body {
    figures [case flow_timing_reversed.rpt] [case flow_clean.rpt] [case flow_clean.rpt]
} -result {setup_slack_ns 1.5 hold_slack_ns 0.25 violations 0}

test figures-missing {one missing report fails the figures} -body {
    figures [case flow_timing_good.rpt] [case flow_drc_three.rpt] [case flow_antennas_none.log]
} -returnCodes error -match glob -result {antenna report * is missing}

cleanupTests

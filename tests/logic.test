#------------------------------------------------------------------------------
# logic.test  results of the calibration logic testbench
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::logic

# printed lines of one case
proc case_text {name args} {
    set lines {}
    set checks 0
    set failures 0
    set unknown 0
    foreach {item verdict} $args {
        if {$item eq "unknown"} {
            lappend lines "unknown $name $verdict 10.001_ns"
            incr unknown
            continue
        }
        lappend lines "check $name $item $verdict code=300 expected=300"
        incr checks
        if {$verdict eq "fail"} {
            incr failures
        }
    }
    lappend lines "summary $name checks $checks failures $failures unknown_outputs $unknown"
    return [join $lines \n]\n
}

test case-pass {three passed checks} -body {
    set result [::llano::logic::case_result law [case_text law done pass code pass trim pass]]
    list [dict get $result checks] [dict get $result failures] [dict get $result unknown]
} -result {3 0 0}

test case-fail {a failed check is counted and kept} -body {
    set result [::llano::logic::case_result law [case_text law done pass code fail trim pass]]
    list [dict get $result failures] [dict get $result failed]
} -result {1 {{code code=300 expected=300}}}

test case-unknown {two unknown outputs, in either order} -body {
    set first [::llano::logic::case_result law [case_text law unknown trim done pass unknown code]]
    set second [::llano::logic::case_result law [case_text law unknown code done pass unknown trim]]
    list [dict get $first unknown] [dict get $second unknown] [dict get $first failures]
} -result {2 2 0}

test case-unknown-controls {RANGE, CALUP and CALDN are watched too} -body {
    set result [::llano::logic::case_result law [case_text law unknown range unknown calup unknown caldn done pass]]
    list [dict get $result unknown] [dict get $result checks]
} -result {3 1}

test case-unknown-other {an unknown output of another name fails} -body {
    ::llano::logic::case_result law [case_text law unknown enable done pass]
} -returnCodes error -match glob -result {case law: unparsed line: unknown law enable*}

test case-garbled {an unparsed line fails} -body {
    set text [case_text law done pass code pass]
    ::llano::logic::case_result law "VVP ERROR: out of bounds\n$text"
} -returnCodes error -match glob -result {case law: unparsed line: VVP ERROR*}

test case-verdict {a check without pass or fail fails} -body {
    ::llano::logic::case_result law "check law done maybe\nsummary law checks 1 failures 0 unknown_outputs 0\n"
} -returnCodes error -match glob -result {*unparsed line: check law done maybe}

test case-missing-summary {a case cut short fails} -body {
    set text [case_text law done pass code pass]
    ::llano::logic::case_result law [join [lrange [split $text \n] 0 end-2] \n]
} -returnCodes error -result {case law printed no summary}

test case-summary-disagrees {a summary that counts otherwise fails} -body {
    ::llano::logic::case_result law "check law done fail cycles=20000\nsummary law checks 1 failures 0 unknown_outputs 0\n"
} -returnCodes error -match glob -result {*disagrees with 1 checks, 1 failures*}

test case-other {lines of another case fail} -body {
    ::llano::logic::case_result law [case_text code_0 done pass]
} -returnCodes error -match glob -result {case law: line of case code_0:*}

test case-after-summary {a line after the summary fails} -body {
    ::llano::logic::case_result law "[case_text law done pass]check law code pass code=300\n"
} -returnCodes error -match glob -result {case law: line after the summary:*}

test case-empty {a case that printed nothing fails} -body {
    ::llano::logic::case_result law ""
} -returnCodes error -result {case law printed nothing}

test case-no-checks {a summary alone fails} -body {
    ::llano::logic::case_result law "summary law checks 0 failures 0 unknown_outputs 0\n"
} -returnCodes error -result {case law made no checks}

cleanupTests

#------------------------------------------------------------------------------
# search.test  count arithmetic and code search
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::search
namespace import ::llano::search::*

# carrier laws
proc power_law {centre gamma code} {
    expr {$centre * pow((256.0 + $code) / 512.0, $gamma)}
}

proc falling_law {code} {
    expr {5.0e9 - 2.0e6 * $code}
}

proc best_code {law} {
    set best 0
    set bestError inf
    for {set code 0} {$code < 512} {incr code} {
        set error [expr {abs(3 * [count [{*}$law $code]] - 4000)}]
        if {$error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    return $best
}

#------------------------------------------------------------------------------
# Count
#------------------------------------------------------------------------------

test count-centre {4.0 GHz counts 1333} -body {
    count 4.0e9
} -result 1333

test count-floor {a count is never rounded up} -body {
    list [count 3.99999e9] [count 4.002e9]
} -result {1333 1334}

test count-saturates {a carrier past 12.285 GHz saturates at 4095} -body {
    list [count 12.284e9] [count 20e9]
} -result {4094 4095}

test count-stopped {a stopped prescaler counts 0} -body {
    count 0
} -result 0

test count-garbled {a garbled carrier fails} -body {
    count 4.0GHz
} -returnCodes error -match glob -result {*not a frequency*}

#------------------------------------------------------------------------------
# Nearer of CODE and CODE + 1
#------------------------------------------------------------------------------

test nearer-keep {1330 and 1337 keep CODE} -body {
    nearer 200 1330 1337
} -result 200

test nearer-next {1327 and 1335 keep CODE + 1} -body {
    nearer 200 1327 1335
} -result 201

test nearer-reversed {the same counts in the other order} -body {
    list [nearer 200 1337 1330] [nearer 200 1335 1327]
} -result {201 200}

#------------------------------------------------------------------------------
# Search
#------------------------------------------------------------------------------

test search-typical {power law with the 4.0 GHz point near code 256} -body {
    set law {power_law 4.0e9 0.8}
    set result [run $law]
    list [dict get $result code] [best_code $law]
} -result {256 256}

test search-slow {slow law puts the point high} -body {
    set law {power_law 3.2e9 0.85}
    set code [dict get [run $law] code]
    list [expr {$code == [best_code $law]}] [expr {$code > 400}]
} -result {1 1}

test search-error {centre error is at most half a step plus a count} -body {
    set law {power_law 4.37e9 0.75}
    set code [dict get [run $law] code]
    set step [expr {[power_law 4.37e9 0.75 [expr {$code + 1}]] - [power_law 4.37e9 0.75 $code]}]
    expr {abs([power_law 4.37e9 0.75 $code] - 4.0e9) <= 0.5 * $step + 3e6}
} -result 1

test search-trials {nine bits and a final pair are counted} -body {
    llength [dict get [run {power_law 4.0e9 0.8}] trials]
} -result 22

test search-reversed {a falling law rejects every bit and ends at 0} -body {
    dict get [run falling_law] code
} -result 0

test search-failure {a failed carrier run fails the search} -body {
    run {error "simulation failed"}
} -returnCodes error -result {simulation failed}

cleanupTests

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

#------------------------------------------------------------------------------
# Trim counts
#------------------------------------------------------------------------------

set cases [file join [file dirname [file normalize [info script]]] cases]

# thresholds 650, 660 .. 950
proc ramp_table {} {
    set thresholds {}
    for {set index 1} {$index <= 31} {incr index} {
        lappend thresholds [expr {640 + 10 * $index}]
    }
    return $thresholds
}

# eight pairs whose differences add up to sum, in the order A B A B ...
proc pairs_of {sum {countB 1200}} {
    set counts {}
    set share [expr {$sum / 8}]
    set rest [expr {$sum % 8}]
    for {set k 0} {$k < 8} {incr k} {
        lappend counts [expr {$countB + $share + ($k < $rest)}] $countB
    }
    return $counts
}

proc swap_pairs {counts} {
    set swapped {}
    foreach {countA countB} $counts {
        lappend swapped $countB $countA
    }
    return $swapped
}

test pair-codes-64 {CODE 64 counts at 64 and 24} -body {
    pair_codes 64
} -result {64 24}

test pair-codes-470 {CODE 470 clears its low bits and counts at 464 and 374} -body {
    pair_codes 470
} -result {464 374}

test pair-codes-ratio {NA : NB is 8 : 7 for every code} -body {
    set bad {}
    for {set code 40} {$code < 512} {incr code} {
        lassign [pair_codes $code] codeA codeB
        if {8 * (256 + $codeB) != 7 * (256 + $codeA)} {
            lappend bad $code
        }
    }
    set bad
} -result {}

test pair-codes-low {CODE 20 puts CODEB below 0} -body {
    lindex [pair_codes 20] 1
} -result -18

test pair-sum-known {eight pairs add up their differences} -body {
    pair_sum [pairs_of 805]
} -result {805 0}

test pair-sum-order {pairs counted B first give the negative sum, flagged} -body {
    pair_sum [swap_pairs [pairs_of 805]]
} -result {-805 1}

test pair-sum-zero {a difference of 0 is flagged} -body {
    pair_sum [pairs_of 0]
} -result {0 1}

test pair-sum-stopped {a stopped PRE, all counts 0, is flagged} -body {
    pair_sum [lrepeat 16 0]
} -result {0 1}

test pair-sum-missing {a missing count fails} -body {
    pair_sum [lrange [pairs_of 805] 0 end-1]
} -returnCodes error -match glob -result {15 counts where 16 were expected}

test pair-sum-garbled {a garbled count fails} -body {
    pair_sum [lreplace [pairs_of 805] 3 3 12o0]
} -returnCodes error -match glob -result {count '12o0' is not a count}

test pair-sum-range {a count past 4095 fails} -body {
    pair_sum [lreplace [pairs_of 805] 0 0 4096]
} -returnCodes error -match glob -result {count '4096' is not a count}

test phase-eighths {eight phased counts resolve an eighth of a count} -body {
    set results {}
    foreach carrier {4.0002e9 4.0011e9 3.5004e9} {
        set total 0
        for {set k 0} {$k < 8} {incr k} {
            incr total [count $carrier [expr {$k / 8.0}]]
        }
        lappend results $total [expr {int(floor(8 * $carrier / 3e6))}]
    }
    set results
} -result {10667 10667 10669 10669 9334 9334}

test phase-range {a phase of a whole cycle fails} -body {
    count 4.0e9 1.0
} -returnCodes error -match glob -result {*not within one cycle*}

#------------------------------------------------------------------------------
# Trim table
#------------------------------------------------------------------------------

test trim-low-end {a sum under the first threshold gives TRIM 0} -body {
    list [trim_of 0 [ramp_table]] [trim_of 649 [ramp_table]] [trim_of 650 [ramp_table]]
} -result {0 0 1}

test trim-high-end {a sum at or over the last threshold gives TRIM 31} -body {
    list [trim_of 949 [ramp_table]] [trim_of 950 [ramp_table]] [trim_of 4000 [ramp_table]]
} -result {30 31 31}

test trim-threshold-rising {an eighth of a count either side of 800, rising} -body {
    list [trim_of 799 [ramp_table]] [trim_of 801 [ramp_table]]
} -result {15 16}

test trim-threshold-falling {the same sums, falling} -body {
    list [trim_of 801 [ramp_table]] [trim_of 799 [ramp_table]]
} -result {16 15}

test trim-threshold-counts {the same sums from pair counts, A first and B first} -body {
    set results {}
    foreach sum {799 801} {
        lappend results [trim_of [lindex [pair_sum [pairs_of $sum]] 0] [ramp_table]]
        set reversed [swap_pairs [swap_pairs [pairs_of $sum 1150]]]
        lappend results [trim_of [lindex [pair_sum $reversed] 0] [ramp_table]]
    }
    set results
} -result {15 15 16 16}

test table-good {a table of 31 rising thresholds is read} -body {
    set thresholds [read_table [file join $cases trim_table_good.txt]]
    list [llength $thresholds] [lindex $thresholds 0] [lindex $thresholds end]
} -result {31 650 950}

test table-missing {a missing table fails} -body {
    read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*missing*}

test table-garbled {a garbled threshold fails} -body {
    read_table [file join $cases trim_table_garbled.txt]
} -returnCodes error -match glob -result {*is not a threshold*}

test table-falling {a threshold that does not increase fails} -body {
    read_table [file join $cases trim_table_falling.txt]
} -returnCodes error -match glob -result {*does not increase*}

test table-short {a table of 30 thresholds fails} -body {
    read_table [file join $cases trim_table_short.txt]
} -returnCodes error -match glob -result {*holds 30 thresholds, not 31*}

#------------------------------------------------------------------------------
# Calibration
#------------------------------------------------------------------------------

# carrier of a ring with tuning exponent gamma, 4.0 GHz near code 256
proc gamma_law {gamma code} {
    expr {4.0e9 * pow((256.0 + $code) / 512.0, $gamma)}
}

test calibrate-gamma {a higher gamma gives a higher sum and a higher TRIM} -body {
    set low [calibrate {gamma_law 0.47} [ramp_table]]
    set high [calibrate {gamma_law 0.71} [ramp_table]]
    list [expr {[dict get $low sum] < [dict get $high sum]}] \
        [expr {[dict get $low trim] < [dict get $high trim]}] [dict get $low flag] [dict get $high flag]
} -result {1 1 0 0}

test calibrate-sum {the sum is floor(8 xA) - floor(8 xB) of the counts} -body {
    set result [calibrate {gamma_law 0.6} [ramp_table]]
    set xA [expr {[gamma_law 0.6 [dict get $result code_a]] / 3e6}]
    set xB [expr {[gamma_law 0.6 [dict get $result code_b]] / 3e6}]
    expr {[dict get $result sum] - (int(floor(8 * $xA)) - int(floor(8 * $xB)))}
} -result 0

test calibrate-code-470 {a slow ring searched near 470 counts at 464 and 374} -body {
    set result [calibrate {power_law 3.359e9 0.5} [ramp_table]]
    list [dict get $result code] [dict get $result code_a] [dict get $result code_b] [dict get $result flag]
} -result {470 464 374 0}

test calibrate-code-64 {a fast ring searched near 64 counts at 64 and 24} -body {
    set result [calibrate {power_law 5.303e9 0.6} [ramp_table]]
    list [dict get $result code] [dict get $result code_a] [dict get $result code_b] [dict get $result flag]
} -result {64 64 24 0}

test calibrate-low-code {a CODEB below 0 is flagged and TRIM stays at 16} -body {
    set result [calibrate {power_law 5.794e9 0.6} [ramp_table]]
    list [expr {[dict get $result code] < 36}] [dict get $result flag] [dict get $result trim] [dict get $result counts]
} -result {1 1 16 {}}

test calibrate-flat {a ring that does not tune is flagged and TRIM stays at 16} -body {
    set result [calibrate {power_law 4.0e9 0.0} [ramp_table]]
    list [dict get $result sum] [dict get $result flag] [dict get $result trim]
} -result {0 1 16}

test calibrate-stopped {a stopped PRE counts 0 everywhere, is flagged, and TRIM stays at 16} -body {
    proc stopped {code} { return 0 }
    set result [calibrate stopped [ramp_table]]
    list [dict get $result code] [dict get $result flag] [dict get $result trim] [lsort -unique [dict get $result counts]]
} -result {511 1 16 0}

test calibrate-failure {a failed carrier run fails the calibration} -body {
    calibrate {error "simulation failed"} [ramp_table]
} -returnCodes error -result {simulation failed}

cleanupTests

#------------------------------------------------------------------------------
# search.test  count arithmetic, code search and deviation trim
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

# carrier whose count is exactly offset + rise x code
proc count_law {offset rise code} {
    expr {($offset + $rise * $code + 0.5) * 3.0e6}
}

# 1334 at code 511 in the search's last trial, 1333 when the nearer step counts it again
proc recount_law {code} {
    if {$code == 511} {
        incr ::recounts
        return [expr {(($::recounts == 1 ? 1334 : 1333) + 0.5) * 3.0e6}]
    }
    count_law -710 4 $code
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

#------------------------------------------------------------------------------
# Ends of the DAC's reach
#------------------------------------------------------------------------------

proc search_end {law} {
    set result [run $law]
    list [dict get $result code] [dict get $result beyond_reach] [llength [dict get $result trials]]
}

test reach-top-at {1333 at code 511 ends there without a nearer step, beyond the reach} -body {
    search_end {count_law -711 4}
} -result {511 1 18}

test reach-top-over {1334 at code 511, taken by the nearer step from 510 (1330), is within the reach} -body {
    search_end {count_law -710 4}
} -result {511 0 22}

test reach-top-recount {the nearer step's count of 511 is the one judged: 1333 after 1334} -body {
    set ::recounts 0
    search_end recount_law
} -result {511 1 22}

test reach-bottom-over {1334 at code 0 (1335 at 1) is beyond the reach} -body {
    search_end {count_law 1334 1}
} -result {0 1 22}

test reach-bottom-at {1333 at code 0 is within the reach, whatever code 1 counts (1334)} -body {
    search_end {count_law 1333 1}
} -result {0 0 22}

test reach-inside {a code inside the window is never beyond the reach} -body {
    list [search_end {count_law 1332 1}] [search_end {count_law 823 1}]
} -result {{1 0 22} {510 0 22}}

test search-failure {a failed carrier run fails the search} -body {
    run {error "simulation failed"}
} -returnCodes error -result {simulation failed}

#------------------------------------------------------------------------------
# Range
#------------------------------------------------------------------------------

test range-below {a count of 1332 at code 440 sets RANGE} -body {
    decide_range 1332
} -result 1

test range-at {a count of 1333 keeps RANGE low} -body {
    list [decide_range 1333] [decide_range 1400]
} -result {0 0}

test range-garbled {a garbled count fails} -body {
    decide_range 13x3
} -returnCodes error -match glob -result {*not a count*}

#------------------------------------------------------------------------------
# Trim sums
#------------------------------------------------------------------------------

test sum-order {the differences add whichever pair holds more} -body {
    list [trim_sum {1421 1246 1420 1246}] [trim_sum {1420 1246 1421 1246}]
} -result {{349 0} {349 0}}

test sum-reversed {a reversed slope sums below zero} -body {
    trim_sum {1246 1421 1246 1420}
} -result {-349 0}

test sum-zero {a zero count is flagged} -body {
    trim_sum {0 1246 1421 1246}
} -result {-1071 1}

test sum-short {three counts fail} -body {
    trim_sum {1421 1246 1421}
} -returnCodes error -match glob -result {*3 counts*}

test sum-garbled {a count that is no count fails} -body {
    trim_sum {1421 1246 14.5 1246}
} -returnCodes error -match glob -result {*not a count*}

test sum-over {a count past 4095 fails} -body {
    trim_sum {4096 1246 1421 1246}
} -returnCodes error -match glob -result {*not a count*}

test trim-nearer {the nearer of TRIM and TRIM + 1 to 350, both orders} -body {
    list [trim_nearer 20 353 348] [trim_nearer 20 352 347] [trim_nearer 20 351 349]
} -result {21 20 20}

#------------------------------------------------------------------------------
# Trim search
#------------------------------------------------------------------------------

# sum at a trim of a deviation that falls by a share of the trim, in counts
proc falling_sum {start share trim} {
    list [expr {int(floor($start * (1.0 - $share * $trim)))}] 0
}

proc table_sum {table trim} {
    list [lindex $table $trim] 0
}

# sums of one count a trim from a value at TRIM 0
proc steps_from {start} {
    set table {}
    for {set trim 0} {$trim < 64} {incr trim} {
        lappend table [expr {$start - $trim}]
    }
    return $table
}

test trim-keep-351 {351 keeps the bit, 349 drops it} -body {
    # sums 382 - trim: TRIM 31 gives 351, TRIM 32 gives 350, TRIM 33 gives 349
    set result [trim_search [list table_sum [steps_from 382]]]
    list [dict get $result trim] [dict get $result fault]
} -result {32 0}

test trim-kept-at-350 {a sum of exactly 350 keeps its trim} -body {
    dict get [trim_search [list table_sum [steps_from 360]]] trim
} -result 10

test trim-nearer-up {the last trial kept, TRIM + 1 nearer} -body {
    # TRIM 21 at 352 and TRIM 22 at 349.5 rounded to 349: 349 is nearer than 352
    set table [steps_from 373]
    lset table 22 349
    lset table 21 352
    set result [trim_search [list table_sum $table]]
    list [dict get $result trim] [dict keys [dict get $result sums]]
} -result {22 {32 16 24 20 22 21}}

test trim-nearer-down {the last trial dropped, TRIM nearer} -body {
    # TRIM 20 at 353, TRIM 22 dropped at 340 and TRIM 21 at 345
    set table [steps_from 373]
    lset table 22 340
    lset table 21 345
    set result [trim_search [list table_sum $table]]
    list [dict get $result trim] [dict keys [dict get $result sums]]
} -result {20 {32 16 24 20 22 21}}

test trim-law {a falling law ends at the trim nearest 350} -body {
    set law {falling_sum 520.0 0.007}
    set result [trim_search $law]
    set best 0
    for {set trim 0} {$trim < 64} {incr trim} {
        if {abs([lindex [{*}$law $trim] 0] - 350) < abs([lindex [{*}$law $best] 0] - 350)} {
            set best $trim
        }
    }
    list [dict get $result trim] $best [dict get $result fault]
} -result {46 46 0}

proc counted_sum {trim} {
    lappend ::sumTrims $trim
    falling_sum 520.0 0.007 $trim
}

test trim-count {six trials and one more sum, at TRIM when the last trial was dropped} -body {
    set ::sumTrims {}
    trim_search counted_sum
    set ::sumTrims
} -result {32 48 40 44 46 47 46}

test trim-count-kept {the sum at TRIM + 1 when the last trial was kept} -body {
    set ::sumTrims {}
    set table [steps_from 395]
    trim_search [list apply {{table trim} {lappend ::sumTrims $trim; list [lindex $table $trim] 0}} $table]
    set ::sumTrims
} -result {32 48 40 44 46 45 46}

test trim-low-end {a deviation short of 350 at TRIM 0 keeps 0 and faults} -body {
    set result [trim_search [list table_sum [steps_from 340]]]
    list [dict get $result trim] [dict get $result fault]
} -result {0 1}

test trim-high-end {a deviation over 350 at TRIM 63 keeps 63 and faults} -body {
    set result [trim_search [list table_sum [steps_from 500]]]
    list [dict get $result trim] [dict get $result fault]
} -result {63 1}

test trim-zero-difference {no deviation at TRIM 0 faults with the middle trim} -body {
    set result [trim_search [list table_sum [lrepeat 64 0]]]
    list [dict get $result trim] [dict get $result fault]
} -result {32 1}

test trim-zero-count {a zero count faults with the middle trim} -body {
    set result [trim_search {apply {{trim} {list 400 [expr {$trim == 48}]}}}]
    list [dict get $result trim] [dict get $result fault]
} -result {32 1}

#------------------------------------------------------------------------------
# Whole calibration
#------------------------------------------------------------------------------

# carrier of a modulator whose deviation is 600 MHz x (1 - trim / 100) and
# whose ring current rises by 1.3 at RANGE 1; reference ref, up or down
proc modulator {centre gamma code range trim reference} {
    set base [expr {$centre * pow((256.0 + $code) * ($range ? 1.3 : 1.0) / 512.0, $gamma)}]
    set half [expr {300e6 * (1.0 - $trim / 100.0) * $base / 4.0e9}]
    switch -- $reference {
        ref  { return $base }
        up   { return [expr {$base + $half}] }
        down { return [expr {$base - $half}] }
    }
    error "reference '$reference'"
}

test calibrate-typical {RANGE low, the code of 4.0 GHz and the trim of 525 MHz} -body {
    set result [calibrate {modulator 4.0e9 0.6}]
    list [dict get $result range] [dict get $result code] [dict get $result fault] \
        [expr {abs(600.0 * (1.0 - [dict get $result trim] / 100.0) - 525.0) <= 4.0}]
} -result {0 256 0 1}

test calibrate-range {a slow law sets RANGE and searches at the high range} -body {
    set result [calibrate {modulator 3.0e9 0.6}]
    set code [dict get $result code]
    list [dict get $result range] [expr {abs([modulator 3.0e9 0.6 $code 1 0 ref] - 4.0e9) < 8e6}] \
        [dict get $result fault]
} -result {1 1 0}

test calibrate-stopped {a stopped ring ends at code 511, fault and the middle trim} -body {
    set result [calibrate {apply {{code range trim reference} {return 0}}}]
    list [dict get $result code] [dict get $result trim] [dict get $result fault]
} -result {511 32 1}

test calibrate-top {a ring too slow at code 511 and RANGE high faults with its searched trim} -body {
    set law {modulator 2.5e9 0.6}
    set result [calibrate $law]
    set trim [trim_search [list ::llano::search::TrialSum $law 511 1]]
    list [dict get $result range] [dict get $result code] [dict get $result fault] \
        [expr {[dict get $result trim] == [dict get $trim trim]}] [dict get $trim fault]
} -result {1 511 1 1 0}

test calibrate-bottom {a ring too fast at code 0 faults with its searched trim} -body {
    set law {modulator 7.0e9 0.6}
    set result [calibrate $law]
    set trim [trim_search [list ::llano::search::TrialSum $law 0 0]]
    list [dict get $result range] [dict get $result code] [dict get $result fault] \
        [expr {[dict get $result trim] == [dict get $trim trim]}] [dict get $trim fault]
} -result {0 0 1 1 0}

test calibrate-failure {a failed carrier run fails the calibration} -body {
    calibrate {apply {{args} {error "simulation failed"}}}
} -returnCodes error -result {simulation failed}

cleanupTests

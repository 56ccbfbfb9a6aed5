#------------------------------------------------------------------------------
# search.tcl  range decision, code search and deviation trim
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide llano::search 1.0

namespace eval ::llano::search {
    namespace export count nearer run decide_range trim_sum trim_nearer trim_search calibrate

    # count window and target
    variable countHz     3e6
    variable countTarget 1333
    variable countFull   4095
    variable codeBits    9
    variable rangeCode   440

    # deviation trim, 525 MHz over two pairs of 3 MHz counts
    variable trimBits    6
    variable trimMiddle  32
    variable trimTarget  350
}

# Count of prescaled cycles over 512 reference cycles of 32 MHz. PRE runs at
# fc / 48, so 16 us hold fc / 3 MHz cycles; the counter saturates at 4095, and
# a stopped PRE counts 0. phase is the part of a PRE cycle already gone when
# the window opens: 0 gives floor(fc / 3 MHz), as in the search.
proc ::llano::search::count {carrierHz {phase 0.0}} {
    variable countHz
    variable countFull
    if {![string is double -strict $carrierHz] || $carrierHz < 0} {
        error "carrier '$carrierHz' is not a frequency"
    }
    if {![string is double -strict $phase] || $phase < 0 || $phase >= 1} {
        error "phase '$phase' is not within one cycle"
    }
    if {$carrierHz == 0} {
        return 0
    }
    set value [expr {int(floor($carrierHz / $countHz + $phase))}]
    return [expr {min($value, $countFull)}]
}

# Picks the code of the two whose count lies nearer 1333.3 (4000 / 3). The
# comparison is made on 3 x count against 4000, so it stays in integers.
proc ::llano::search::nearer {code countLow countHigh} {
    set low [expr {abs(3 * $countLow - 4000)}]
    set high [expr {abs(3 * $countHigh - 4000)}]
    if {$high < $low} {
        return [expr {$code + 1}]
    }
    return $code
}

# Runs the search with a command that returns the carrier in Hz at a code.
# Returns a dict with the code, the trials as {code count} pairs, and
# beyond_reach, which is 1 when the code ends at 511 on a count of 1333 or
# less, or at 0 on a count above 1333.
proc ::llano::search::run {carrierCommand} {
    variable countTarget
    variable codeBits
    set top [expr {(1 << $codeBits) - 1}]
    set trials {}

    # one bit a trial, MSB first
    set code 0
    for {set bit [expr {$codeBits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set value [count [{*}$carrierCommand $trial]]
        lappend trials $trial $value
        if {$value <= $countTarget} {
            set code $trial
        }
    }

    # nearer of CODE and CODE + 1
    if {$code < $top} {
        set low [count [{*}$carrierCommand $code]]
        set high [count [{*}$carrierCommand [expr {$code + 1}]]]
        lappend trials $code $low [expr {$code + 1}] $high
        set value $low
        if {[nearer $code $low $high] > $code} {
            incr code
            set value $high
        }
    }

    # The count judged at an end is the last one taken at the final code:
    # the last trial at 511, or the nearer step's count at 0 or 511.
    set beyond [expr {($code == $top && $value <= $countTarget) || ($code == 0 && $value > $countTarget)}]
    return [dict create code $code trials $trials beyond_reach $beyond]
}

# RANGE from the count at code 440 with RANGE low: a count below 1333 means
# that the low range cannot reach 4.0 GHz within the code window.
proc ::llano::search::decide_range {value} {
    variable countTarget
    if {![string is integer -strict $value] || $value < 0} {
        error "count '$value' is not a count"
    }
    return [expr {$value < $countTarget}]
}

#------------------------------------------------------------------------------
# Deviation trim
#------------------------------------------------------------------------------

# Summed difference of one trial's counts {up down up down}. Returns {sum
# zero}: zero is 1 when a count is 0. A count that is not a whole number from
# 0 to 4095 is an error.
proc ::llano::search::trim_sum {counts} {
    variable countFull
    if {[llength $counts] != 4} {
        error "[llength $counts] counts where 4 were expected"
    }
    set sum 0
    set zero 0
    foreach {up down} $counts {
        foreach value [list $up $down] {
            if {![string is integer -strict $value] || $value < 0 || $value > $countFull} {
                error "count '$value' is not a count"
            }
            if {$value == 0} {
                set zero 1
            }
        }
        incr sum [expr {$up - $down}]
    }
    return [list $sum $zero]
}

# Picks the trim of the two whose sum lies nearer 350; TRIM + 1 only when it
# is strictly nearer.
proc ::llano::search::trim_nearer {trim sumLow sumHigh} {
    variable trimTarget
    if {abs($sumHigh - $trimTarget) < abs($sumLow - $trimTarget)} {
        return [expr {$trim + 1}]
    }
    return $trim
}

# Successive approximation of TRIM, MSB first from 0, with a command that
# returns {sum zero} at a trim. A higher TRIM lowers the deviation, so a bit
# is kept while the sum is at least 350. One more sum, at whichever of TRIM
# and TRIM + 1 the trials did not measure, decides the nearer. Returns a dict
# with trim, fault and the sums measured, by trim.
proc ::llano::search::trim_search {sumCommand} {
    variable trimBits
    variable trimMiddle
    variable trimTarget
    set top [expr {(1 << $trimBits) - 1}]
    set sums [dict create]
    set zero 0

    set trim 0
    for {set bit [expr {$trimBits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$trim | (1 << $bit)}]
        lassign [{*}$sumCommand $trial] sum flag
        dict set sums $trial $sum
        set zero [expr {$zero || $flag}]
        set kept [expr {$sum >= $trimTarget}]
        if {$kept} {
            set trim $trial
        }
    }

    # the other side of the last trial, measured again if an earlier trial had it
    set other [expr {$kept ? $trim + 1 : $trim}]
    if {$other <= $top} {
        lassign [{*}$sumCommand $other] sum flag
        dict set sums $other $sum
        set zero [expr {$zero || $flag}]
    }
    if {$trim < $top} {
        set trim [trim_nearer $trim [dict get $sums $trim] [dict get $sums [expr {$trim + 1}]]]
    }

    # a zero count, or no deviation at TRIM 0, leaves the middle value
    set fault 0
    if {$zero || ([dict exists $sums 0] && [dict get $sums 0] <= 0)} {
        return [dict create trim $trimMiddle fault 1 sums $sums]
    }

    # a target past either end of the reach keeps that end
    set final [dict get $sums $trim]
    if {($trim == 0 && $final < $trimTarget) || ($trim == $top && $final > $trimTarget)} {
        set fault 1
    }
    return [dict create trim $trim fault $fault sums $sums]
}

# Whole calibration at zero subcarrier with a command that returns the
# carrier in Hz for {code range trim reference}, reference being ref, up
# (CALUP) or down (CALDN). The k-th count of a trial opens its window k/4 of a
# PRE cycle late, as an asynchronous window falls. Returns a dict with code,
# range, trim, fault, the code trials and the trim sums.
proc ::llano::search::calibrate {carrierCommand} {
    variable rangeCode
    variable trimMiddle

    # RANGE, then CODE at that range
    set first [count [{*}$carrierCommand $rangeCode 0 $trimMiddle ref]]
    set range [decide_range $first]
    set search [run [list ::llano::search::CodeCarrier $carrierCommand $range]]
    set code [dict get $search code]
    set zero [expr {$first == 0 || 0 in [dict values [dict get $search trials]]}]

    # TRIM on the reference-gate counts, searched even past the DAC's reach
    set trim [trim_search [list ::llano::search::TrialSum $carrierCommand $code $range]]
    set fault [expr {$zero || [dict get $search beyond_reach] || [dict get $trim fault]}]
    set value [expr {$zero ? $trimMiddle : [dict get $trim trim]}]
    return [dict create code $code range $range trim $value fault $fault \
        trials [dict get $search trials] sums [dict get $trim sums] range_count $first]
}

proc ::llano::search::CodeCarrier {carrierCommand range code} {
    variable trimMiddle
    return [{*}$carrierCommand $code $range $trimMiddle ref]
}

proc ::llano::search::TrialSum {carrierCommand code range trim} {
    set counts {}
    set k 0
    foreach reference {up down up down} {
        lappend counts [count [{*}$carrierCommand $code $range $trim $reference] [expr {$k / 4.0}]]
        incr k
    }
    return [trim_sum $counts]
}

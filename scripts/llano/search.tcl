#------------------------------------------------------------------------------
# search.tcl  successive-approximation search of the DAC code
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide llano::search 1.0

namespace eval ::llano::search {
    namespace export count nearer run pair_codes pair_sum trim_of read_table trim_counts calibrate

    # count window and target
    variable countHz     3e6
    variable countTarget 1333
    variable countFull   4095
    variable codeBits    9

    # deviation trim
    variable trimBits    5
    variable trimMiddle  16
    variable pairs       8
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
# Returns a dict with the code and the trials as {code count} pairs.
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
        set code [nearer $code $low $high]
    }
    return [dict create code $code trials $trials]
}

#------------------------------------------------------------------------------
# Deviation trim
#------------------------------------------------------------------------------

# Codes of the trim counts. CODEA clears the three low bits of CODE, so
# NA = 256 + CODEA is a multiple of 8 and CODEB = CODEA - NA / 8 puts the two
# currents exactly in the ratio 8 : 7. Returns {CODEA CODEB}, with CODEB
# negative when the pair does not fit below CODE.
proc ::llano::search::pair_codes {code} {
    variable codeBits
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $codeBits)} {
        error "code '$code' is not a DAC code"
    }
    set codeA [expr {$code & ~7}]
    set codeB [expr {$codeA - (256 + $codeA) / 8}]
    return [list $codeA $codeB]
}

# Sum of the differences of the alternating pairs {countA countB ...}. Returns
# {sum flag}: flag is 1 when a count is 0 or the sum is 0 or less. A count that
# is not a whole number from 0 to 4095 is an error.
proc ::llano::search::pair_sum {counts} {
    variable pairs
    variable countFull
    if {[llength $counts] != 2 * $pairs} {
        error "[llength $counts] counts where [expr {2 * $pairs}] were expected"
    }
    set sum 0
    set flag 0
    foreach {countA countB} $counts {
        foreach value [list $countA $countB] {
            if {![string is integer -strict $value] || $value < 0 || $value > $countFull} {
                error "count '$value' is not a count"
            }
            if {$value == 0} {
                set flag 1
            }
        }
        incr sum [expr {$countA - $countB}]
    }
    if {$sum <= 0} {
        set flag 1
    }
    return [list $sum $flag]
}

# Reads the trim table: 31 increasing whole thresholds, one a line, after
# comment lines that start with #.
proc ::llano::search::read_table {path} {
    variable trimBits
    if {![file readable $path]} {
        error "trim table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set thresholds {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is integer -strict $line]} {
            error "trim table $path line $number: '$line' is not a threshold"
        }
        if {[llength $thresholds] > 0 && $line <= [lindex $thresholds end]} {
            error "trim table $path line $number: $line does not increase"
        }
        lappend thresholds $line
    }
    set expected [expr {(1 << $trimBits) - 1}]
    if {[llength $thresholds] != $expected} {
        error "trim table $path holds [llength $thresholds] thresholds, not $expected"
    }
    return $thresholds
}

# TRIM for a summed difference: the number of thresholds that the sum reaches.
# A higher sum means a higher gamma, and a higher TRIM puts more of RDEG in.
proc ::llano::search::trim_of {sum thresholds} {
    set trim 0
    foreach threshold $thresholds {
        if {$sum >= $threshold} {
            incr trim
        }
    }
    return $trim
}

# Alternating pairs of counts at CODEA and CODEB below a searched CODE. The
# k-th count of each code opens its window k/8 of a PRE cycle late, which is
# how an asynchronous window falls over eight counts, so the sum resolves an
# eighth of a count. A CODEB below 0 is flagged and counts nothing.
proc ::llano::search::trim_counts {carrierCommand code} {
    variable pairs
    lassign [pair_codes $code] codeA codeB
    set counts {}
    set sum 0
    set flag 1
    if {$codeB >= 0} {
        for {set k 0} {$k < $pairs} {incr k} {
            set phase [expr {double($k) / $pairs}]
            lappend counts [count [{*}$carrierCommand $codeA] $phase]
            lappend counts [count [{*}$carrierCommand $codeB] $phase]
        }
        lassign [pair_sum $counts] sum flag
    }
    return [dict create sum $sum flag $flag code_a $codeA code_b $codeB counts $counts]
}

# Whole calibration at zero subcarrier: the search of CODE, the pairs of
# counts, and TRIM from the table, or its middle value when flagged.
proc ::llano::search::calibrate {carrierCommand thresholds} {
    variable trimMiddle
    set search [run $carrierCommand]
    set code [dict get $search code]
    set result [trim_counts $carrierCommand $code]
    set trim [expr {[dict get $result flag] ? $trimMiddle : [trim_of [dict get $result sum] $thresholds]}]
    return [dict merge $result [dict create code $code trim $trim trials [dict get $search trials]]]
}

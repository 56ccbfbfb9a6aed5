#------------------------------------------------------------------------------
# search.tcl  successive-approximation search of the DAC code
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide llano::search 1.0

namespace eval ::llano::search {
    namespace export count nearer run

    # count window and target
    variable countHz     3e6
    variable countTarget 1333
    variable countFull   4095
    variable codeBits    9
}

# Count of prescaled cycles over 512 reference cycles of 32 MHz. PRE runs at
# fc / 48, so 16 us hold floor(fc / 3 MHz) whole cycles; the counter
# saturates at 4095, and a stopped PRE counts 0.
proc ::llano::search::count {carrierHz} {
    variable countHz
    variable countFull
    if {![string is double -strict $carrierHz] || $carrierHz < 0} {
        error "carrier '$carrierHz' is not a frequency"
    }
    set value [expr {int(floor($carrierHz / $countHz))}]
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

#------------------------------------------------------------------------------
# spectrum.tcl  baseband spectrum, bandwidth and ripple
#------------------------------------------------------------------------------

package require Tcl 8.6
package require math::fourier
package provide llano::spectrum 1.0

namespace eval ::llano::spectrum {
    namespace export read_phases periodogram smooth spectrum measure write_spectrum

    # lowest level, given to empty bins
    variable floorDb      -300.0

    # kernel cut at five sigma (-54 dB)
    variable kernelSigmas 5.0
}

#------------------------------------------------------------------------------
# Phase file
#------------------------------------------------------------------------------

# Reads one phase sample in cycles a line. Comment lines start with # and
# blank lines are skipped. With count given, the file must hold exactly that
# many samples.
proc ::llano::spectrum::read_phases {path {count {}}} {
    if {![file readable $path]} {
        error "phase file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set phases {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $line]} {
            error "phase file $path line $number: '$line' is not a number"
        }
        set value [expr {double($line)}]
        if {abs($value) > 1.7976931348623157e308} {
            error "phase file $path line $number: '$line' is not finite"
        }
        lappend phases $value
    }

    if {[llength $phases] == 0} {
        error "phase file $path holds no samples"
    }
    if {$count ne "" && [llength $phases] != $count} {
        error "phase file $path holds [llength $phases] samples, not $count"
    }
    return $phases
}

#------------------------------------------------------------------------------
# Periodogram and smoothing
#------------------------------------------------------------------------------

# Power of exp(j 2 pi phase) in each DFT bin, ordered from -rate/2 up to one
# bin below +rate/2. The sample count must be a power of two, because
# math::fourier falls back to a direct DFT otherwise.
proc ::llano::spectrum::periodogram {phases} {
    set count [llength $phases]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "spectrum needs a power of two of samples, got $count"
    }

    set pi [expr {acos(-1.0)}]
    set signal {}
    foreach phase $phases {
        set angle [expr {2.0 * $pi * ($phase - round($phase))}]
        lappend signal [list [expr {cos($angle)}] [expr {sin($angle)}]]
    }

    set power {}
    foreach bin [::math::fourier::dft $signal] {
        lassign $bin real imaginary
        lappend power [expr {($real * $real + $imaginary * $imaginary) / $count}]
    }

    # negative frequencies first
    set half [expr {$count / 2}]
    return [concat [lrange $power $half end] [lrange $power 0 [expr {$half - 1}]]]
}

# Circular convolution of a power list with a Gaussian of the given full
# width at half maximum. The spectrum of a sampled signal repeats every rate,
# so the kernel wraps round the ends.
proc ::llano::spectrum::smooth {power step fwhm} {
    variable kernelSigmas
    set count [llength $power]
    set sigma [expr {$fwhm / (2.0 * sqrt(2.0 * log(2.0)))}]
    set reach [expr {int(ceil($kernelSigmas * $sigma / $step))}]
    if {2 * $reach + 1 > $count} {
        error "smoothing kernel of [expr {2 * $reach + 1}] bins exceeds $count bins"
    }

    # kernel
    set weights {}
    set total 0.0
    for {set k -$reach} {$k <= $reach} {incr k} {
        set weight [expr {exp(-0.5 * ($k * $step / $sigma) ** 2)}]
        lappend weights $weight
        set total [expr {$total + $weight}]
    }
    set kernel {}
    foreach weight $weights { lappend kernel [expr {$weight / $total}] }

    # wrapped copy of the power
    set wrapped [concat [lrange $power end-[expr {$reach - 1}] end] $power [lrange $power 0 [expr {$reach - 1}]]]

    set result {}
    set width [expr {2 * $reach}]
    for {set k 0} {$k < $count} {incr k} {
        set sum 0.0
        foreach value [lrange $wrapped $k [expr {$k + $width}]] weight $kernel {
            set sum [expr {$sum + $value * $weight}]
        }
        lappend result $sum
    }
    return $result
}

# Smoothed spectrum as a dict: frequencies in Hz relative to the reference,
# levels in dB relative to the smoothed peak.
proc ::llano::spectrum::spectrum {phases rate {fwhm 10e6}} {
    variable floorDb
    if {$rate <= 0 || $fwhm <= 0} {
        error "sample rate and kernel width must be positive"
    }
    set power [periodogram $phases]
    set count [llength $power]
    set step [expr {double($rate) / $count}]
    set smoothed [smooth $power $step $fwhm]

    set peak [tcl::mathfunc::max {*}$smoothed]
    if {$peak <= 0.0} {
        error "spectrum holds no power"
    }
    set frequencies {}
    set levels {}
    set half [expr {$count / 2}]
    for {set k 0} {$k < $count} {incr k} {
        lappend frequencies [expr {($k - $half) * $step}]
        set ratio [expr {[lindex $smoothed $k] / $peak}]
        if {$ratio > 0.0} {
            lappend levels [expr {max(10.0 * log10($ratio), $floorDb)}]
        } else {
            lappend levels $floorDb
        }
    }
    return [dict create frequencies $frequencies levels $levels]
}

#------------------------------------------------------------------------------
# Bandwidth and ripple
#------------------------------------------------------------------------------

# Level at frequency at, linear in dB between bins.
proc ::llano::spectrum::LevelAt {frequencies levels at} {
    set step [expr {[lindex $frequencies 1] - [lindex $frequencies 0]}]
    set position [expr {($at - [lindex $frequencies 0]) / $step}]
    set k [expr {int(floor($position))}]
    if {$k < 0 || $k >= [llength $levels] - 1} {
        error "frequency $at Hz lies outside the spectrum"
    }
    set fraction [expr {$position - $k}]
    set low [lindex $levels $k]
    set high [lindex $levels [expr {$k + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
}

# Bandwidth between the outermost points at threshold dB, and ripple over the
# central fraction of that span, from a dict made by spectrum. Frequencies in
# the result are in MHz relative to the reference.
proc ::llano::spectrum::measure {spectrum {threshold -10.0} {fraction 0.8}} {
    set frequencies [dict get $spectrum frequencies]
    set levels [dict get $spectrum levels]
    set count [llength $levels]
    if {$count < 3 || [llength $frequencies] != $count} {
        error "spectrum has [llength $frequencies] frequencies and $count levels"
    }
    if {$fraction <= 0.0 || $fraction > 1.0} {
        error "ripple fraction $fraction lies outside (0, 1]"
    }

    # outermost bins at or above the threshold
    set first -1
    set last -1
    set peakLevel -inf
    for {set k 0} {$k < $count} {incr k} {
        set level [lindex $levels $k]
        if {$level >= $threshold} {
            if {$first < 0} { set first $k }
            set last $k
        }
        if {$level > $peakLevel} {
            set peakLevel $level
            set peak $k
        }
    }
    if {$first < 0} {
        error "no level reaches $threshold dB"
    }
    if {$first == 0 || $last == $count - 1} {
        error "band reaches the edge of the spectrum at $threshold dB"
    }

    # edges between bins
    set below [lindex $levels [expr {$first - 1}]]
    set above [lindex $levels $first]
    set low [expr {[lindex $frequencies [expr {$first - 1}]]
        + ($threshold - $below) / ($above - $below)
        * ([lindex $frequencies $first] - [lindex $frequencies [expr {$first - 1}]])}]
    set above [lindex $levels $last]
    set below [lindex $levels [expr {$last + 1}]]
    set high [expr {[lindex $frequencies $last]
        + ($above - $threshold) / ($above - $below)
        * ([lindex $frequencies [expr {$last + 1}]] - [lindex $frequencies $last])}]
    set bandwidth [expr {$high - $low}]
    set midpoint [expr {0.5 * ($low + $high)}]

    # ripple window, its ends interpolated
    set start [expr {$midpoint - 0.5 * $fraction * $bandwidth}]
    set stop [expr {$midpoint + 0.5 * $fraction * $bandwidth}]
    set largest [LevelAt $frequencies $levels $start]
    set smallest $largest
    set level [LevelAt $frequencies $levels $stop]
    set largest [expr {max($largest, $level)}]
    set smallest [expr {min($smallest, $level)}]
    foreach frequency $frequencies level $levels {
        if {$frequency <= $start} continue
        if {$frequency >= $stop} break
        set largest [expr {max($largest, $level)}]
        set smallest [expr {min($smallest, $level)}]
    }

    return [dict create \
        bandwidth_mhz [expr {$bandwidth / 1e6}] \
        low_mhz       [expr {$low / 1e6}] \
        high_mhz      [expr {$high / 1e6}] \
        midpoint_mhz  [expr {$midpoint / 1e6}] \
        ripple_db     [expr {$largest - $smallest}] \
        peak_mhz      [expr {[lindex $frequencies $peak] / 1e6}]]
}

# Writes the smoothed spectrum for a plot: frequency in MHz, level in dB.
proc ::llano::spectrum::write_spectrum {spectrum path} {
    set channel [open $path w]
    puts $channel "# frequency_mhz level_db"
    foreach frequency [dict get $spectrum frequencies] level [dict get $spectrum levels] {
        puts $channel [format "%.4f %.3f" [expr {$frequency / 1e6}] $level]
    }
    close $channel
    return $path
}

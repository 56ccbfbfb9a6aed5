#------------------------------------------------------------------------------
# spectrum.test  baseband spectrum on signals of known answer
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::spectrum
namespace import ::llano::spectrum::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set rate  2.048e9
set count 16384

# signal helpers
proc phases_of {frequencies} {
    set phases {}
    set phase 0.0
    foreach frequency $frequencies {
        lappend phases $phase
        set phase [expr {$phase + $frequency / $::rate}]
    }
    return $phases
}

proc tone {offset} {
    set frequencies {}
    for {set n 0} {$n < $::count} {incr n} { lappend frequencies $offset }
    phases_of $frequencies
}

# Triangle sweep whose dwell density rises by tilt dB across the band, which
# gives a spectrum tilted by as much. The band is placed so that the mean
# frequency is zero, so the record wraps without a phase step.
proc sweep {span period tilt} {
    set half [expr {$span / 2.0}]
    set slope [expr {$tilt * log(10.0) / 10.0 / $span}]
    if {$slope != 0.0} {
        set bottom [expr {exp(-$slope * $half)}]
        set top [expr {exp($slope * $half)}]
        set mean [expr {$half * ($top + $bottom) / ($top - $bottom) - 1.0 / $slope}]
    }
    set frequencies {}
    for {set n 0} {$n < $::count} {incr n} {
        set position [expr {fmod($n / $::rate, $period) / $period}]
        set u [expr {$position < 0.5 ? 2.0 * $position : 2.0 - 2.0 * $position}]
        if {$slope == 0.0} {
            lappend frequencies [expr {($u - 0.5) * $span}]
        } else {
            lappend frequencies [expr {log($bottom + $u * ($top - $bottom)) / $slope - $mean}]
        }
    }
    phases_of $frequencies
}

# Frequency shift keying between two tones once a microsecond.
proc keying {first second dwell} {
    set frequencies {}
    for {set n 0} {$n < $::count} {incr n} {
        set position [expr {fmod($n / $::rate, 1e-6) / 1e-6}]
        lappend frequencies [expr {$position < $dwell ? $first : $second}]
    }
    phases_of $frequencies
}

# each spectrum is computed once and shared by the tests that read it
proc spectrum_of {name script} {
    if {![info exists ::spectra($name)]} {
        set ::spectra($name) [spectrum [uplevel #0 $script] $::rate]
    }
    return $::spectra($name)
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {result names} {
    set values {}
    foreach name $names { lappend values [format %.3f [dict get $result $name]] }
    return $values
}

#------------------------------------------------------------------------------
# Tone
#------------------------------------------------------------------------------

# The -10 dB width of the kernel alone is 2 sigma sqrt(2 ln 10) = 18.226 MHz,
# and a Gaussian in dB is a parabola, so the central 80 % spans 0.8^2 x 10 dB.
test tone-width {a tone reads the kernel width at its own offset} -body {
    set result [measure [spectrum_of tone+ {tone 150e6}]]
    list [near [dict get $result bandwidth_mhz] 18.226 0.01] \
        [near [dict get $result midpoint_mhz] 150.0 0.01] \
        [near [dict get $result low_mhz] 140.887 0.01] \
        [near [dict get $result high_mhz] 159.113 0.01] \
        [near [dict get $result peak_mhz] 150.0 0.001]
} -result {1 1 1 1 1}

test tone-negative {a tone below the reference reads a negative offset} -body {
    set result [measure [spectrum_of tone- {tone -150e6}]]
    list [near [dict get $result midpoint_mhz] -150.0 0.01] \
        [near [dict get $result low_mhz] -159.113 0.01] \
        [near [dict get $result high_mhz] -140.887 0.01]
} -result {1 1 1}

test tone-ripple {a tone reads 6.4 dB over the central 80 %} -body {
    near [dict get [measure [spectrum_of tone+ {tone 150e6}]] ripple_db] 6.4 0.02
} -result 1

test tone-plot {the plot file holds every bin in MHz and dB} -body {
    set path [makeFile {} tone_spectrum.txt]
    write_spectrum [spectrum_of tone+ {tone 150e6}] $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 1] [lindex $lines [expr {1 + 8192 + 1200}]]
} -result {16385 {-1024.0000 -300.000} {150.0000 0.000}}

#------------------------------------------------------------------------------
# Bands
#------------------------------------------------------------------------------

# A 500 MHz sweep widens by the kernel skirt of 1.28 sigma at each -10 dB edge
# (510.9 MHz). The turning points of a 1 MHz triangle leave Fresnel ripple some
# 60 MHz into the band, which reaches the window at 0.2 dB.
test band-flat {a 500 MHz triangle at 1 MHz reads about 510 MHz, flat} -body {
    set result [measure [spectrum_of flat {sweep 500e6 1e-6 0.0}]]
    list [near [dict get $result bandwidth_mhz] 510.0 5.0] \
        [near [dict get $result midpoint_mhz] 0.0 0.1] \
        [expr {[dict get $result ripple_db] < 0.5}]
} -result {1 1 1}

# One triangle over the record sweeps slowly enough that no Fresnel ripple
# reaches the window, so the ripple is the tilt over 80 % of the span. The span
# exceeds the sweep by the kernel skirts (about 1.4 %), which adds 0.06 dB.
test band-tilt-rising {a band rising by 5 dB reads 4 dB} -body {
    set result [measure [spectrum_of rising {sweep 500e6 8e-6 5.0}]]
    list [near [dict get $result ripple_db] 4.0 0.1] \
        [near [dict get $result bandwidth_mhz] 507.0 3.0] \
        [expr {[dict get $result peak_mhz] > 150.0}] \
        [near [dict get $result midpoint_mhz] -46.9 3.0]
} -result {1 1 1 1}

test band-tilt-falling {a band falling by 5 dB reads 4 dB} -body {
    set result [measure [spectrum_of falling {sweep 500e6 8e-6 -5.0}]]
    list [near [dict get $result ripple_db] 4.0 0.1] \
        [near [dict get $result bandwidth_mhz] 507.0 3.0] \
        [expr {[dict get $result peak_mhz] < -150.0}] \
        [near [dict get $result midpoint_mhz] 46.9 3.0]
} -result {1 1 1 1}

# Tones at -50 and +150 MHz with unequal dwell. The band runs from the outer
# skirt of one tone to that of the other, whichever is the stronger.
test band-outermost-low {the stronger tone below, edges from both tones} -body {
    set result [measure [spectrum_of low {keying -50e6 150e6 0.6}]]
    list [near [dict get $result low_mhz] -59.1 1.0] \
        [near [dict get $result high_mhz] 159.1 1.0] \
        [near [dict get $result peak_mhz] -50.0 0.5]
} -result {1 1 1}

test band-outermost-high {the stronger tone above, edges from both tones} -body {
    set result [measure [spectrum_of high {keying -50e6 150e6 0.4}]]
    list [near [dict get $result low_mhz] -59.1 1.0] \
        [near [dict get $result high_mhz] 159.1 1.0] \
        [near [dict get $result peak_mhz] 150.0 0.5]
} -result {1 1 1}

test band-threshold {a threshold above zero reaches no level} -body {
    measure [spectrum_of tone+ {tone 150e6}] 1.0
} -returnCodes error -match glob -result {*no level reaches*}

#------------------------------------------------------------------------------
# Phase files and sample counts
#------------------------------------------------------------------------------

test read-good {comments and blank lines are skipped} -body {
    read_phases [file join $cases phases_good.txt]
} -result {0.0 0.25 -0.5 0.175}

test read-count {a file of four samples is refused where 16384 are due} -body {
    read_phases [file join $cases phases_good.txt] 16384
} -returnCodes error -match glob -result {*holds 4 samples, not 16384*}

test read-missing {a missing file fails} -body {
    read_phases [file join $cases phases_absent.txt]
} -returnCodes error -match glob -result {*missing*}

test read-empty {an empty file fails} -body {
    read_phases [file join $cases phases_empty.txt]
} -returnCodes error -match glob -result {*no samples*}

test read-comments {a file of comments alone fails} -body {
    read_phases [file join $cases phases_comments.txt]
} -returnCodes error -match glob -result {*no samples*}

test read-garbled {a garbled sample fails} -body {
    read_phases [file join $cases phases_garbled.txt]
} -returnCodes error -match glob -result {*line 4: '0.5x' is not a number*}

test read-nan {a nan sample fails} -body {
    read_phases [file join $cases phases_nan.txt]
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number*}

test read-overflow {a sample beyond double range fails} -body {
    read_phases [file join $cases phases_overflow.txt]
} -returnCodes error -match glob -result {*line 3: '1e999' is not finite*}

test read-columns {two samples on one line fail} -body {
    read_phases [file join $cases phases_two_columns.txt]
} -returnCodes error -match glob -result {*line 1: '0.0 0.25' is not a number*}

test count-short {one sample short of 16384 fails} -body {
    spectrum [lrange [tone 150e6] 1 end] $rate
} -returnCodes error -match glob -result {*power of two of samples, got 16383*}

test count-file {a file of 16383 samples fails} -body {
    set path [makeFile [join [lrange [tone 150e6] 1 end] \n] short_phases.txt]
    spectrum [read_phases $path] $rate
} -returnCodes error -match glob -result {*power of two of samples, got 16383*}

cleanupTests

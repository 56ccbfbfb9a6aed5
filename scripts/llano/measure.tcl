#------------------------------------------------------------------------------
# measure.tcl  frequency, tone and linearity measurements
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide llano::measure 1.0

namespace eval ::llano::measure {
    namespace export read_columns crossings frequency tone dbm spur_db \
        lsq_line nonlinearity_pct window mean
}

#------------------------------------------------------------------------------
# Waveform files
#------------------------------------------------------------------------------

# Reads a file written by ngspice wrdata with wr_singlescale and wr_vecnames
# set, and returns a dict from vector name to list of values. A short,
# ragged or non-numeric file is an error, never an empty result.
proc ::llano::measure::read_columns {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path holds [llength $lines] lines"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names { set columns($name) {} }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "waveform file $path line $number has [llength $fields] fields, not $width"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "waveform file $path line $number: '$field' is not a number"
            }
            lappend columns($name) [expr {double($field)}]
        }
    }

    set result [dict create]
    foreach name $names { dict set result $name $columns($name) }
    return $result
}

#------------------------------------------------------------------------------
# Crossings and frequency
#------------------------------------------------------------------------------

# Times at which v crosses level in the given direction (rise or fall),
# interpolated linearly between samples, within [start, stop].
proc ::llano::measure::crossings {time value level edge {start -inf} {stop inf}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    if {[llength $time] != [llength $value]} {
        error "time and value lengths differ"
    }
    set result {}
    set previousTime [lindex $time 0]
    set previousValue [lindex $value 0]
    foreach t [lrange $time 1 end] v [lrange $value 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$previousValue < $level && $v >= $level}]
        } else {
            set crossed [expr {$previousValue > $level && $v <= $level}]
        }
        if {$crossed} {
            set at [expr {$previousTime + ($level - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
            if {$at >= $start && $at <= $stop} {
                lappend result $at
            }
        }
        set previousTime $t
        set previousValue $v
    }
    return $result
}

# Frequency over the whole periods between the first and last rising crossing
# inside the window. At least two whole periods are needed.
proc ::llano::measure::frequency {time value level {start -inf} {stop inf}} {
    set edges [crossings $time $value $level rise $start $stop]
    set count [llength $edges]
    if {$count < 3} {
        error "frequency needs three rising crossings of $level V, found $count"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [expr {($count - 1) / $span}]
}

# First and last rising crossing within the window, as a window of whole periods.
proc ::llano::measure::window {time value level {start -inf} {stop inf}} {
    set edges [crossings $time $value $level rise $start $stop]
    if {[llength $edges] < 3} {
        error "window needs three rising crossings of $level V, found [llength $edges]"
    }
    return [list [lindex $edges 0] [lindex $edges end] [expr {[llength $edges] - 1}]]
}

#------------------------------------------------------------------------------
# Single-bin DFT
#------------------------------------------------------------------------------

# Linear interpolation of a sampled waveform at time at.
proc ::llano::measure::Sample {time value at} {
    set low 0
    set high [expr {[llength $time] - 1}]
    if {$at < [lindex $time 0] || $at > [lindex $time end]} {
        error "time $at lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $value $low]
    set v1 [lindex $value $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Peak amplitude of the component at frequency f over [start, stop], by the
# trapezoidal rule on the samples. The window must hold whole periods of f.
proc ::llano::measure::tone {time value f start stop} {
    if {$stop <= $start} {
        error "empty DFT window"
    }
    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * $f}]
    set t0 $start
    set v0 [Sample $time $value $start]
    set real 0.0
    set imaginary 0.0
    foreach t $time v $value {
        if {$t <= $start} continue
        if {$t >= $stop} break
        set real [expr {$real + 0.5 * ($t - $t0) * ($v0 * cos($w * $t0) + $v * cos($w * $t))}]
        set imaginary [expr {$imaginary + 0.5 * ($t - $t0) * ($v0 * sin($w * $t0) + $v * sin($w * $t))}]
        set t0 $t
        set v0 $v
    }
    set v [Sample $time $value $stop]
    set real [expr {$real + 0.5 * ($stop - $t0) * ($v0 * cos($w * $t0) + $v * cos($w * $stop))}]
    set imaginary [expr {$imaginary + 0.5 * ($stop - $t0) * ($v0 * sin($w * $t0) + $v * sin($w * $stop))}]
    return [expr {2.0 * hypot($real, $imaginary) / ($stop - $start)}]
}

# Power in dBm of a sine of peak amplitude into a resistance.
proc ::llano::measure::dbm {amplitude {resistance 50.0}} {
    if {$amplitude <= 0} {
        error "no power at amplitude $amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# Carrier over the larger of the ring fundamental and its second harmonic.
proc ::llano::measure::spur_db {carrier fundamental second} {
    set spur [expr {max($fundamental, $second)}]
    if {$carrier <= 0 || $spur <= 0} {
        error "spur needs positive amplitudes"
    }
    return [expr {20.0 * log10($carrier / $spur)}]
}

# Time average of a waveform over [start, stop].
proc ::llano::measure::mean {time value start stop} {
    set t0 $start
    set v0 [Sample $time $value $start]
    set area 0.0
    foreach t $time v $value {
        if {$t <= $start} continue
        if {$t >= $stop} break
        set area [expr {$area + 0.5 * ($t - $t0) * ($v0 + $v)}]
        set t0 $t
        set v0 $v
    }
    set area [expr {$area + 0.5 * ($stop - $t0) * ($v0 + [Sample $time $value $stop])}]
    return [expr {$area / ($stop - $start)}]
}

#------------------------------------------------------------------------------
# Linearity
#------------------------------------------------------------------------------

# Least-squares line through the points, as {offset slope}.
proc ::llano::measure::lsq_line {x y} {
    set n [llength $x]
    if {$n != [llength $y]} {
        error "x and y lengths differ"
    }
    if {$n < 3} {
        error "a line fit needs three points, got $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach a $x b $y {
        set sx [expr {$sx + $a}]
        set sy [expr {$sy + $b}]
        set sxx [expr {$sxx + $a * $a}]
        set sxy [expr {$sxy + $a * $b}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "x values are all equal"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    return [list $offset $slope]
}

# Largest departure from the least-squares line, in percent of span.
proc ::llano::measure::nonlinearity_pct {x y span} {
    lassign [lsq_line $x $y] offset slope
    set worst 0.0
    foreach a $x b $y {
        set departure [expr {abs($b - $offset - $slope * $a)}]
        if {$departure > $worst} { set worst $departure }
    }
    return [expr {100.0 * $worst / $span}]
}

#------------------------------------------------------------------------------
# measure.test  measurement code on signals of known answer
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::measure
namespace import ::llano::measure::*

# signal helpers
proc uneven_times {stop count seed} {
    expr {srand($seed)}
    set times {0.0}
    set step [expr {$stop / $count}]
    set t 0.0
    while {$t < $stop} {
        set t [expr {$t + $step * (0.5 + rand())}]
        lappend times [expr {min($t, $stop)}]
    }
    return $times
}

proc tones {times components} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t $times {
        set v 0.0
        foreach {amplitude f phase} $components {
            set v [expr {$v + $amplitude * sin(2 * $pi * $f * $t + $phase)}]
        }
        lappend values $v
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set cases [file join [file dirname [file normalize [info script]]] cases]

#------------------------------------------------------------------------------
# Frequency
#------------------------------------------------------------------------------

test frequency-ring {1.3333 GHz sine on uneven steps} -body {
    set t [uneven_times 20e-9 8000 11]
    set v [tones $t {0.9 1.3333e9 0.3}]
    near [frequency $t $v 0.0 2e-9 20e-9] 1.3333e9 2e5
} -result 1

test frequency-slow {a tone at half the frequency reads half} -body {
    set t [uneven_times 40e-9 8000 12]
    set v [tones $t {0.9 0.66665e9 1.0}]
    near [frequency $t $v 0.0] 0.66665e9 1e5
} -result 1

test frequency-offset {crossing level above zero on an offset sine} -body {
    set t [uneven_times 20e-9 8000 13]
    set v {}
    foreach value [tones $t {0.9 1.5e9 0.0}] { lappend v [expr {$value + 0.9}] }
    near [frequency $t $v 0.9] 1.5e9 2e5
} -result 1

test frequency-flat {a flat line has no frequency} -body {
    frequency {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5 0.5} 0.9
} -returnCodes error -match glob -result {*three rising crossings*}

#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------

test crossings-rise {rising edges of a 30 % pulse} -body {
    set t {0 1 2 3 4 5 6 7 8 9 10}
    set v {0 1 1 1 0 0 0 0 0 0 1}
    crossings $t $v 0.5 rise
} -result {0.5 9.5}

test crossings-fall {falling edges of the same pulse are not its rising ones} -body {
    set t {0 1 2 3 4 5 6 7 8 9 10}
    set v {0 1 1 1 0 0 0 0 0 0 1}
    crossings $t $v 0.5 fall
} -result {3.5}

test crossings-edge {an unknown edge is refused} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

#------------------------------------------------------------------------------
# Tones and spurs
#------------------------------------------------------------------------------

test tone-amplitude {0.1 V carrier among spurs over whole ring periods} -body {
    set ring 1.3333e9
    set t [uneven_times 30e-9 30000 21]
    set v [tones $t [list 0.1 [expr {3 * $ring}] 0.2 0.01 $ring 1.1 0.003 [expr {2 * $ring}] 2.0]]
    set stop [expr {36 / $ring}]
    list [near [tone $t $v [expr {3 * $ring}] 0 $stop] 0.1 2e-4] \
        [near [tone $t $v $ring 0 $stop] 0.01 2e-4] \
        [near [tone $t $v [expr {2 * $ring}] 0 $stop] 0.003 2e-4]
} -result {1 1 1}

test tone-dbm {0.1 V peak into 50 ohm is -10 dBm} -body {
    near [dbm 0.1 50] -10.0 1e-9
} -result 1

test tone-dbm-zero {no amplitude has no power} -body {
    dbm 0.0
} -returnCodes error -match glob -result {*no power*}

test spur-fundamental {fundamental above second harmonic} -body {
    near [spur_db 1.0 0.1 0.01] 20.0 1e-9
} -result 1

test spur-second {second harmonic above fundamental} -body {
    near [spur_db 1.0 0.01 0.1] 20.0 1e-9
} -result 1

test spur-sign {a spur above the carrier reads negative} -body {
    expr {[spur_db 0.1 1.0 0.01] < 0}
} -result 1

test mean-supply {mean of a ramp} -body {
    near [mean {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12
} -result 1

#------------------------------------------------------------------------------
# Linearity
#------------------------------------------------------------------------------

test line-slope {line fit keeps the sign of a falling law} -body {
    lassign [lsq_line {-0.2 -0.1 0 0.1 0.2} {4250 4125 4000 3875 3750}] offset slope
    list [near $offset 4000 1e-9] [near $slope -1250 1e-9]
} -result {1 1}

test nonlinearity-end {worst departure at the last level} -body {
    set x {-0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2}
    set y {}
    foreach a $x { lappend y [expr {4000 + 1250 * $a}] }
    lset y end [expr {[lindex $y end] + 9.0}]
    near [nonlinearity_pct $x $y 500] [expr {100 * 9.0 * (1 - 1.0/9 - 0.2*0.2/(0.15))/500}] 1e-9
} -result 1

test nonlinearity-first {worst departure at the first level, the other order} -body {
    set x {-0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2}
    set y {}
    foreach a $x { lappend y [expr {4000 + 1250 * $a}] }
    lset y 0 [expr {[lindex $y 0] - 9.0}]
    near [nonlinearity_pct $x $y 500] [expr {100 * 9.0 * (1 - 1.0/9 - 0.2*0.2/(0.15))/500}] 1e-9
} -result 1

test nonlinearity-short {two points are no fit} -body {
    nonlinearity_pct {0 1} {0 1} 1
} -returnCodes error -match glob -result {*three points*}

#------------------------------------------------------------------------------
# Waveform files
#------------------------------------------------------------------------------

test columns-read {a wrdata file with names} -body {
    read_columns [file join $cases wave_good.txt]
} -result {time {0.0 1e-12 2e-12} v(out) {1.0 2.0 3.0}}

test columns-missing {a missing file fails} -body {
    read_columns [file join $cases wave_absent.txt]
} -returnCodes error -match glob -result {*missing*}

test columns-garbled {a non-numeric field fails} -body {
    read_columns [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test columns-ragged {a short row fails} -body {
    read_columns [file join $cases wave_ragged.txt]
} -returnCodes error -match glob -result {*fields*}

test columns-nan {a nan from a failed run fails} -body {
    read_columns [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*not a number*}

test columns-empty {a file with names and no rows fails} -body {
    read_columns [file join $cases wave_empty.txt]
} -returnCodes error -match glob -result {*lines*}

cleanupTests

#------------------------------------------------------------------------------
# model.test  real-number model on a known tuning law
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require llano::model

set cases [file join $here cases]
set work [makeDirectory model_work]

# probe testbench compiled on one parameter file, run, figures returned
proc probe {parameters} {
    set image [file join $::work probe.vvp]
    set log [file join $::work probe.log]
    exec iverilog -g2012 "-Pmodel_probe_tb.PARAMETERS=\"$parameters\"" -o $image \
        [file join $::here .. model llano_modulator_model.sv] [file join $::cases model_probe_tb.sv] 2>@1
    if {[catch {exec vvp -n $image >& $log}]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        error "probe run failed: $text"
    }
    ::llano::model::read_figures $log {stopped_hz code0_hz code256_hz code256_high_hz code256_high_trim63_hz \
        code256_calup_hz code256_both_hz code256_caldn_hz code256_range_hz \
        code256_caldn_trim63_high_hz code256_calup_trim63_high_hz}
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-4 * abs($expected)}
}

set known [probe [file join $cases model_power_law.txt]]

# F = 1 GHz (I / 1 mA)^0.5 with IU = 1 mA: fc = 3 F(N (IU + IM) / MD)
test carrier-code0 {N = 256 gives the unit current alone} -body {
    near [dict get $known code0_hz] 3.0e9
} -result 1

test carrier-code256 {N = 512 doubles the current} -body {
    near [dict get $known code256_hz] [expr {3e9 * sqrt(2.0)}]
} -result 1

test carrier-subcarrier {+200 mV adds 0.1 mA to IU} -body {
    near [dict get $known code256_high_hz] [expr {3e9 * sqrt(2.2)}]
} -result 1

test carrier-trim {TRIM 63 scales IM by 0.37 in this table} -body {
    near [dict get $known code256_high_trim63_hz] [expr {3e9 * sqrt(2.0 * 1.037)}]
} -result 1

test carrier-calup {CALUP takes the cal row's 0.11 mA, not the law's 0.1 mA at +200 mV} -body {
    near [dict get $known code256_calup_hz] [expr {3e9 * sqrt(2.22)}]
} -result 1

test carrier-caldn {CALDN takes the cal row's -0.09 mA, not the law's -0.1 mA at -200 mV} -body {
    near [dict get $known code256_caldn_hz] [expr {3e9 * sqrt(1.82)}]
} -result 1

# 0.11 and -0.09 mA x 0.37 from the cal rows, plus the law's 0.0185 mA at +100 mV
test carrier-calup-trim {CALUP at TRIM 63 adds the real input's share to its own cal row} -body {
    near [dict get $known code256_calup_trim63_high_hz] [expr {3e9 * sqrt(2.0 * 1.0592)}]
} -result 1

test carrier-caldn-trim {CALDN at TRIM 63 adds the real input's share to its own cal row} -body {
    near [dict get $known code256_caldn_trim63_high_hz] [expr {3e9 * sqrt(2.0 * 0.9852)}]
} -result 1

test carrier-both {CALUP and CALDN together leave the gate at VREF} -body {
    near [dict get $known code256_both_hz] [expr {3e9 * sqrt(2.0)}]
} -result 1

test carrier-range {RANGE 1 multiplies the ring current by 1.3} -body {
    near [dict get $known code256_range_hz] [expr {3e9 * sqrt(2.0 * 1.3)}]
} -result 1

test pre-divides {PRE runs at the carrier over 48} -body {
    list [near [dict get $known code0_pre_hz] [expr {3.0e9 / 48}]] \
         [near [dict get $known code256_pre_hz] [expr {3e9 * sqrt(2.0) / 48}]]
} -result {1 1}

test stopped {no ring before run} -body {
    dict get $known stopped_hz
} -result 0.000000e+00

test parameters-missing {a missing parameter file stops the model} -body {
    probe [file join $cases no_such_model.txt]
} -returnCodes error -match glob -result {*are missing*}

test parameters-garbled {a garbled table line stops the model} -body {
    probe [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*bad ring point*}

test parameters-short-trim {an im table that stops at TRIM 31 stops the model} -body {
    set source [open [file join $cases model_power_law.txt] r]
    set short [file join $::work model_short.txt]
    set channel [open $short w]
    foreach line [split [read $source] \n] {
        if {[regexp {^im\s+(\d+)} $line -> trim] && $trim > 31} continue
        puts $channel $line
    }
    close $channel
    close $source
    probe $short
} -returnCodes error -match glob -result {*0 im points at TRIM 32*}

# a copy of the known law with its cal rows edited by a command
proc edited_law {name edit} {
    set source [open [file join $::cases model_power_law.txt] r]
    set path [file join $::work $name]
    set channel [open $path w]
    foreach line [split [read $source] \n] {
        if {[regexp {^cal\s+(\d+)} $line -> trim]} {
            set line [{*}$edit $trim $line]
            if {$line eq ""} continue
        }
        puts $channel $line
    }
    close $channel
    close $source
    return $path
}

test parameters-no-cal {a table without the cal row of TRIM 17 stops the model} -body {
    probe [edited_law model_no_cal.txt {apply {{trim line} {expr {$trim == 17 ? "" : $line}}}}]
} -returnCodes error -match glob -result {*0 cal rows at TRIM 17*}

test parameters-short-cal {a cal row without its CALDN current stops the model} -body {
    probe [edited_law model_short_cal.txt {apply {{trim line} {
        expr {$trim == 40 ? [join [lrange $line 0 2]] : $line}
    }}}]
} -returnCodes error -match glob -result {*bad cal row*}

test parameters-garbled-cal {a garbled cal row stops the model} -body {
    probe [edited_law model_garbled_cal.txt {apply {{trim line} {
        expr {$trim == 5 ? "${line}x" : $line}
    }}}]
} -returnCodes error -match glob -result {*bad cal row*}

test parameters-twice-cal {a TRIM with two cal rows stops the model} -body {
    probe [edited_law model_twice_cal.txt {apply {{trim line} {
        expr {$trim == 9 ? "$line\n$line" : $line}
    }}}]
} -returnCodes error -match glob -result {*2 cal rows at TRIM 9*}

test parameters-no-levels {a table without vlo and vhi stops the model} -body {
    set source [open [file join $cases model_power_law.txt] r]
    set short [file join $::work model_no_levels.txt]
    set channel [open $short w]
    foreach line [split [read $source] \n] {
        if {[regexp {^v(lo|hi)\s} $line]} continue
        puts $channel $line
    }
    close $channel
    close $source
    probe $short
} -returnCodes error -match glob -result {*incomplete*}

#------------------------------------------------------------------------------
# Figures of a model log
#------------------------------------------------------------------------------

proc log_of {text} {
    set path [file join $::work figures.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test figures-read {figures and the finish line} -body {
    ::llano::model::read_figures [log_of "code = 225\ntrim = 14\nbench.sv:9: \$finish called at 5 (1fs)\n"] {code trim}
} -result {code 225 trim 14}

test figures-missing {a figure that was not printed} -body {
    ::llano::model::read_figures [log_of "code = 225\n"] {code trim}
} -returnCodes error -match glob -result {*holds no trim*}

test figures-garbled {a line that is no figure} -body {
    ::llano::model::read_figures [log_of "code = 225\nFATAL: model parameters are missing\n"] {code}
} -returnCodes error -match glob -result {*unexpected line*}

test figures-no-log {a missing log} -body {
    ::llano::model::read_figures [file join $::work none.log] {code}
} -returnCodes error -match glob -result {*missing*}

removeDirectory model_work
cleanupTests

#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# trim_table.tcl  fits the deviation-trim thresholds to corner runs
#------------------------------------------------------------------------------

package require Tcl 8.6

set here   [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require llano::search

set runs   [file join $here trim_runs.txt]
set table  [file join $here trim_table.txt]
set target 525.0
set trims  32

#------------------------------------------------------------------------------
# Figures of the trimfit bench
#------------------------------------------------------------------------------

# Reads the "name = value" lines of one bench run; a missing or garbled
# figure is an error.
proc bench_figures {path names} {
    if {![file readable $path]} {
        error "bench output $path is missing"
    }
    set channel [open $path r]
    set figures [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path has no figure $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "$path: $name = '$value' is not a number"
        }
        lappend values $value
    }
    return $values
}

proc run_names {} {
    global trims
    set names {trim_sum trim_flag gamma deviation_t0_mhz deviation_t16_mhz deviation_t31_mhz}
    for {set trim 0} {$trim < $trims} {incr trim} {
        lappend names ratio_t$trim
    }
    return $names
}

# Writes trim_runs.txt from the run folders of one trimfit bench run.
proc collect {folder} {
    global runs
    set corners [lsort [glob -nocomplain -type d -directory $folder *]]
    if {[llength $corners] == 0} {
        error "no corner runs under $folder"
    }
    set lines [list \
        "# Written by calibration/trim_table.tcl collect from the trimfit bench of" \
        "# corners/crossings.toml (signoff sim), [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." \
        "# corner [join [run_names] { }]"]
    foreach corner $corners {
        set values [bench_figures [file join $corner command.log] [run_names]]
        if {[lindex $values 1] != 0} {
            error "[file tail $corner]: the trim counts were flagged"
        }
        lappend lines "[file tail $corner] [join $values { }]"
    }
    set channel [open $runs w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $runs ([llength $corners] runs)"
}

#------------------------------------------------------------------------------
# Fit
#------------------------------------------------------------------------------

# Each run gives its summed difference D and its deviation law
# dev(T) = c ratio(T), with c from the full-circuit deviation at TRIM 16.
proc read_runs {} {
    global runs trims
    if {![file readable $runs]} {
        error "run file $runs is missing"
    }
    set channel [open $runs r]
    set result {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7 + $trims} {
            error "$runs line $number has [llength $fields] fields"
        }
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field]} {
                error "$runs line $number: '$field' is not a number"
            }
        }
        lassign $fields corner sum flag gamma deviation0 deviation16 deviation31
        set ratios [lrange $fields 7 end]
        dict set result $corner [dict create sum $sum gamma $gamma ratios $ratios \
            scale [expr {$deviation16 / [lindex $ratios 16]}] \
            measured [list $deviation0 $deviation16 $deviation31]]
    }
    close $channel
    if {[dict size $result] < 3} {
        error "$runs holds [dict size $result] runs, too few to fit"
    }
    return $result
}

# Geometric mean of the ratio laws, and a line scale = a + b D through the
# runs, each scale referred to the mean law at TRIM 16. The line is the one
# whose worst error, in ratio, is least over the runs that the trim can bring
# to the target; a run past either end of the trim places no threshold.
proc fit {data} {
    global trims target
    set law {}
    for {set trim 0} {$trim < $trims} {incr trim} {
        set total 0.0
        dict for {corner run} $data {
            set total [expr {$total + log([lindex [dict get $run ratios] $trim])}]
        }
        lappend law [expr {exp($total / [dict size $data])}]
    }

    set points {}
    set outside {}
    dict for {corner run} $data {
        set ratios [dict get $run ratios]
        set scale [dict get $run scale]
        if {$scale * [lindex $ratios 0] < $target || $scale * [lindex $ratios end] > $target} {
            lappend outside $corner
            continue
        }
        lappend points [dict get $run sum] [expr {$scale * [lindex $ratios 16] / [lindex $law 16]}]
    }
    if {[llength $points] < 6} {
        error "fewer than three runs lie within the trim's reach"
    }

    # least squares as the start
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]

    # least worst error on a grid around it
    set best inf
    for {set step 0} {$step <= 100} {incr step} {
        set b [expr {$slope * (0.5 + 0.01 * $step)}]
        for {set shift -800} {$shift <= 800} {incr shift 5} {
            set a [expr {$offset + $shift}]
            set worst 0.0
            foreach {x y} $points {
                set predicted [expr {$a + $b * $x}]
                if {$predicted <= 0} {
                    set worst inf
                    break
                }
                set worst [expr {max($worst, abs(log($predicted / $y)))}]
            }
            if {$worst < $best} {
                set best $worst
                set result [dict create law $law offset $a slope $b outside $outside worst $worst]
            }
        }
    }
    return $result
}

# Threshold T lies where the predicted deviations at TRIM T - 1 and T sit
# equally far, in ratio, either side of the target.
proc thresholds {model} {
    global target trims
    set law [dict get $model law]
    set result {}
    for {set trim 1} {$trim < $trims} {incr trim} {
        set mean [expr {sqrt([lindex $law [expr {$trim - 1}]] * [lindex $law $trim])}]
        set sum [expr {($target / $mean - [dict get $model offset]) / [dict get $model slope]}]
        lappend result [expr {int(round($sum))}]
    }
    for {set index 1} {$index < [llength $result]} {incr index} {
        if {[lindex $result $index] <= [lindex $result [expr {$index - 1}]]} {
            error "thresholds do not increase at TRIM [expr {$index + 1}]"
        }
    }
    return $result
}

proc write_table {} {
    global table runs target
    set data [read_runs]
    set model [fit $data]
    set limits [thresholds $model]

    set channel [open $table w]
    puts $channel "# Generated by calibration/trim_table.tcl from calibration/trim_runs.txt; do not edit."
    puts $channel [format "# Deviation target %.0f MHz; scale = %.4f + %.6f D MHz per unit ratio." \
        $target [dict get $model offset] [dict get $model slope]]
    puts $channel "# TRIM is the number of thresholds that the summed difference D reaches."
    puts $channel [format "# Worst fitted error %.1f %%; runs past the trim's reach: %s." \
        [expr {100.0 * (exp([dict get $model worst]) - 1.0)}] \
        [expr {[llength [dict get $model outside]] ? [join [dict get $model outside] {, }] : "none"}]]
    puts $channel [join $limits \n]
    close $channel
    puts "wrote $table"

    # each run at the TRIM that its own sum picks
    puts [format "%-22s %6s %6s %5s %10s %10s" corner D gamma TRIM deviation error_pct]
    dict for {corner run} $data {
        set trim 0
        foreach limit $limits {
            if {[dict get $run sum] >= $limit} {
                incr trim
            }
        }
        set deviation [expr {[dict get $run scale] * [lindex [dict get $run ratios] $trim]}]
        puts [format "%-22s %6d %6.3f %5d %10.1f %+10.2f" $corner [dict get $run sum] \
            [dict get $run gamma] $trim $deviation [expr {100.0 * ($deviation / $target - 1.0)}]]
    }
}

#------------------------------------------------------------------------------
# SystemVerilog include of the calibration logic
#------------------------------------------------------------------------------

# Threshold k (TRIM k + 1) goes in bits 16 k + 15 .. 16 k of TRIM_THRESHOLDS.
# The logic compares them with a signed 16-bit sum, so each must lie within
# 1 .. 32767. The include is written whole or not at all.
proc write_include {path source} {
    set thresholds [::llano::search::read_table $source]
    foreach threshold $thresholds {
        if {$threshold < 1 || $threshold > 32767} {
            error "trim table $source: threshold $threshold does not fit the 16-bit sum"
        }
    }
    set words {}
    foreach threshold [lreverse $thresholds] {
        lappend words "16'd$threshold"
    }
    set lines [list \
        "// Generated by calibration/trim_table.tcl svh from [file tail $source]; do not edit." \
        "// Threshold of TRIM k + 1 in bits 16 k + 15 .. 16 k." \
        "localparam int TRIM_STEPS = [llength $thresholds];" \
        "localparam logic \[16 * TRIM_STEPS - 1:0\] TRIM_THRESHOLDS = \{"]
    for {set index 0} {$index < [llength $words]} {incr index 8} {
        set row [join [lrange $words $index [expr {$index + 7}]] {, }]
        if {$index + 8 < [llength $words]} {
            append row ,
        }
        lappend lines "    $row"
    }
    lappend lines "\};"

    file mkdir [file dirname [file normalize $path]]
    set partial $path.partial
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $path
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    collect {
        if {[llength $argv] != 2} {
            error "usage: trim_table.tcl collect RUN_FOLDER"
        }
        collect [lindex $argv 1]
    }
    fit {
        write_table
    }
    svh {
        if {[llength $argv] < 2 || [llength $argv] > 3} {
            error "usage: trim_table.tcl svh OUTPUT ?TABLE?"
        }
        write_include [lindex $argv 1] [expr {[llength $argv] == 3 ? [lindex $argv 2] : $table}]
    }
    default {
        puts stderr "usage: trim_table.tcl collect RUN_FOLDER | fit | svh OUTPUT ?TABLE?"
        exit 2
    }
}

#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# logic.tcl  self-checking testbench of the calibration logic
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require llano::logic

# real-number model, one compiled image a corner
set corners {tt ss_cold ff_hot ss_hot}

# scripted PRE
set cases {
    law pre_late
    nearer_1330_1337 nearer_1337_1330 nearer_1327_1335 nearer_1335_1327
    saturation pre_stopped pre_dies reset_code
    code_511 code_0 code_511_1333 code_511_1334 code_511_recount code_0_1334 code_0_1333
    range_1332 range_1333
    trim_349_rising trim_349_falling trim_351_rising trim_351_falling
    trim_nearer_tie trim_nearer_upper trim_nearer_kept
    trim_end_0 trim_end_63 trim_flat trim_reversed pre_gap_calup reset_trim
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set dir [file normalize $::env(SIGNOFF_DIR)]

# Runs a tool, keeps its output in a log, and stops the bench when it fails.
proc run_logged {log args} {
    set status [catch {exec {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        puts stderr "[file tail [lindex $args 0]] failed, see $log"
        puts stderr $output
        exit 1
    }
    return $output
}

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------

set sources [list [file join $root benches logic_tb.sv] [file join $root logic llano_calibration.sv]]
set image [file join $dir logic.vvp]
run_logged [file join $dir compile.log] iverilog -g2012 -o $image {*}$sources
set scripted {}
foreach case $cases {
    lappend scripted $case $image
}

set cornerRuns {}

# Each corner's parameters come from the block simulations of the model
# testbench at that corner, kept in tests/cases.
foreach corner $corners {
    set parameters [file join $root tests cases model_$corner.txt]
    if {![file readable $parameters]} {
        puts stderr "model parameters $parameters are missing"
        exit 1
    }
    set cornerImage [file join $dir logic_$corner.vvp]
    run_logged [file join $dir compile_$corner.log] iverilog -g2012 \
        "-DLLANO_CORNER=\"$corner\"" "-DLLANO_MODEL=\"$parameters\"" -o $cornerImage \
        {*}$sources [file join $root model llano_modulator_model.sv]
    lappend cornerRuns corner_$corner $cornerImage
}

#------------------------------------------------------------------------------
# Cases, one simulation each from the unknown start
#------------------------------------------------------------------------------

# Four simulations run at once, the long corner cases first. Each case's
# output is kept whole and judged in the order of the list.
set parallel 4
set runs [concat $cornerRuns $scripted]
set queue $runs
set running 0

proc start_case {case image} {
    set channel [open "|vvp -n [list $image] +case=$case 2>@1" r]
    fconfigure $channel -blocking 0
    set ::outputs($case) ""
    fileevent $channel readable [list case_output $channel $case]
    incr ::running
}

proc case_output {channel case} {
    append ::outputs($case) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set ::statuses($case) [catch {close $channel}]
        incr ::running -1
        set ::ended $case
    }
}

while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $parallel} {
        set queue [lassign $queue case image]
        start_case $case $image
    }
    vwait ::ended
}

# A simulation that stops, such as the model refusing its parameters, fails
# its case as one failed check. The remaining cases still run, and the bench
# then exits non-zero.
set failures 0
set unknown 0
set stopped {}
foreach {case image} $runs {
    set log [file join $dir $case.log]
    set output [string trimright $outputs($case) \n]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$statuses($case)} {
        incr failures
        lappend stopped $case
        puts [format "%-22s %s" $case fail]
        puts "    simulation stopped, see $log"
        foreach line [lrange [split [string trim $output] \n] 0 4] {
            puts "    $line"
        }
        continue
    }
    if {[catch {::llano::logic::case_result $case $output} result]} {
        puts stderr $result
        exit 1
    }
    incr failures [dict get $result failures]
    incr unknown [dict get $result unknown]
    set verdict [expr {[dict get $result failures] + [dict get $result unknown] ? "fail" : "pass"}]
    puts [format "%-22s %s" $case $verdict]
    foreach line [dict get $result failed] {
        puts "    $line"
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
if {[llength $stopped] > 0} {
    puts stderr "simulation stopped in [join $stopped {, }]"
    exit 1
}

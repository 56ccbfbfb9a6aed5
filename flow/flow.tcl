#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# flow.tcl  OpenROAD flow of the calibration logic
#------------------------------------------------------------------------------

package require Tcl 8.6

set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
set cores 3

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Runs one command with its output in a log, and stops the flow on failure.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file readable $log]} {
            set channel [open $log r]
            set lines [split [string trimright [read $channel]] \n]
            close $channel
            puts stderr [join [lrange $lines end-29 end] \n]
        }
        fail "[lindex $args 0] failed, see $log"
    }
}

# tools and kit
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "\$$name is not set to a folder"
    }
}

# fresh work folder
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
cd $root

set env(LLANO_ROOT) $root
set env(TMPDIR)     /tmp

# Yosys's abc hangs when TERM is unset, as it can be under a batch runner.
if {![info exists env(TERM)] || $env(TERM) eq ""} {
    set env(TERM) dumb
}

# synthesis to routed design
set start [clock milliseconds]
set flow [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]
run [file join $work flow.log] {*}$flow finish

# timing of the routed design, both corners
run [file join $work timing.log] {*}$flow run RUN_SCRIPT=[file join $root flow timing.tcl] \
    RUN_LOG_NAME_STEM=7_timing

puts [format "flow: %s routed in %.1f min" $work [expr {([clock milliseconds] - $start) / 60000.0}]]

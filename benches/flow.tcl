#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# flow.tcl  OpenROAD flow bench of the calibration logic
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require llano::flow

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set dir [file normalize $::env(SIGNOFF_DIR)]

# synthesis to routed design, and its timing at both corners
if {[catch {exec [info nameofexecutable] [file join $root flow flow.tcl] $dir >@ stdout 2>@ stderr}]} {
    puts stderr "the flow failed"
    exit 1
}

set reports [file join $dir reports sky130hd llano_calibration base]
if {[catch {::llano::flow::figures [file join $reports 7_timing.rpt] [file join $reports 5_route_drc.rpt] \
        [file join $reports drt_antennas.log]} figures]} {
    puts stderr $figures
    exit 1
}

puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.4f"  [dict get $figures hold_slack_ns]]
puts [format "violations = %d"       [dict get $figures violations]]

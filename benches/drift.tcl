#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# drift.tcl  carrier at a held code for pushing and drift
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
namespace import ::llano::bench::*

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]} {
    error "usage: drift.tcl CODE TRIM"
}
lassign $argv code trim

set settings [setup]
set dir [dict get $settings dir]

set deck [modulator_deck [file join $dir drift.sp] "LLANO-TRIPLER carrier at a held code"]
set session [open_session $deck [file join $dir drift.log]]

# zero subcarrier and both ends of the swing
set centre [static_carrier session $code $trim 0.0]
set high [static_carrier session $code $trim 0.2]
set low [static_carrier session $code $trim -0.2]
::llano::spice::close session

figure centre_mhz    [expr {$centre / 1e6}] %.2f
figure deviation_mhz [expr {($high - $low) / 1e6}] %.2f

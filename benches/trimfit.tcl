#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# trimfit.tcl  trim counts and deviation for the trim table
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
namespace import ::llano::bench::*

set settings [setup]
set dir [dict get $settings dir]

#------------------------------------------------------------------------------
# Search and trim counts on the whole circuit
#------------------------------------------------------------------------------

set deck [modulator_deck [file join $dir trimfit.sp] "LLANO-TRIPLER trim-table run"]
set session [open_session $deck [file join $dir trimfit.log]]

set code [search_code session]
set counts [::llano::search::trim_counts [list ::llano::bench::carrier_at session] $code]

# static deviation at three trims, and the carrier at both trim ends
set deviations {}
foreach trim {0 16 31} {
    set high [static_carrier session $code $trim 0.2]
    set low [static_carrier session $code $trim -0.2]
    dict set deviations $trim [expr {($high - $low) / 1e6}]
}
set centreLow [static_carrier session $code 0 0.0]
set centreHigh [static_carrier session $code 31 0.0]
::llano::spice::close session

#------------------------------------------------------------------------------
# Block simulations: gamma and the V-to-I law at every trim
#------------------------------------------------------------------------------

set deck [block_deck [file join $dir blocks.sp] "LLANO-TRIPLER trim-table blocks"]
set blocks [open_session $deck [file join $dir blocks.log]]
set gamma [block_gamma blocks $code]

set ratios {}
for {set trim 0} {$trim < 32} {incr trim} {
    set currents {}
    foreach offset {0.2 -0.2} {
        ::llano::spice::command blocks "[trim_params $trim]\nalterparam shift=$offset\nreset\nop"
        lappend currents [::llano::spice::value blocks "i(Vmv)"]
    }
    set unit [::llano::spice::value blocks "i(Vmb)"]
    lappend ratios [expr {abs(([lindex $currents 0] - [lindex $currents 1]) / $unit)}]
}
::llano::spice::close blocks

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

figure code              $code %d
figure trim_sum          [dict get $counts sum] %d
figure trim_flag         [dict get $counts flag] %d
figure gamma             $gamma %.4f
foreach trim {0 16 31} {
    figure deviation_t${trim}_mhz [dict get $deviations $trim] %.2f
}
figure trim_shift_mhz    [expr {abs($centreHigh - $centreLow) / 1e6}] %.3f
set trim 0
foreach ratio $ratios {
    figure ratio_t$trim $ratio %.5f
    incr trim
}

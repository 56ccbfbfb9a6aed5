#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model.tcl  real-number model testbench at one corner
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
package require llano::model
package require llano::spectrum
namespace import ::llano::bench::*

set settings [setup]
set dir [dict get $settings dir]

#------------------------------------------------------------------------------
# Block simulations, then calibration by the logic around the model
#------------------------------------------------------------------------------

set deck [block_deck [file join $dir blocks.sp] "LLANO-TRIPLER block simulations for the model"]
set blocks [open_session $deck [file join $dir blocks.log]]
set run [::llano::model::corner_run blocks $settings]
::llano::spice::close blocks

#------------------------------------------------------------------------------
# Spectrum of the 1 MHz triangle and the static levels
#------------------------------------------------------------------------------

set phases [dict get $run phases]
set spectrum [::llano::spectrum::spectrum [::llano::spectrum::read_phases $phases 16384] 2.048e9]
set band [::llano::spectrum::measure $spectrum]
::llano::spectrum::write_spectrum $spectrum [file join $dir spectrum.txt]

set carriers {}
set offsets {}
for {set level 0} {$level < 9} {incr level} {
    lappend carriers [expr {[dict get $run level${level}_hz] / 1e6}]
    lappend offsets [expr {0.05 * ($level - 4)}]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

figure centre_mhz          [expr {[dict get $run centre_hz] / 1e6}] %.2f
figure bandwidth_mhz       [dict get $band bandwidth_mhz] %.2f
figure ripple_db           [dict get $band ripple_db] %.3f
figure band_low_mhz        [dict get $band low_mhz] %.2f
figure band_high_mhz       [dict get $band high_mhz] %.2f
figure code                [dict get $run code] %d
figure trim                [dict get $run trim] %d
figure fault               [dict get $run fault] %d
figure calibration_us      [dict get $run calibration_us] %.1f
figure deviation_mhz       [expr {[lindex $carriers end] - [lindex $carriers 0]}] %.2f
figure nonlinearity_pct    [::llano::measure::nonlinearity_pct $offsets $carriers 500.0] %.3f

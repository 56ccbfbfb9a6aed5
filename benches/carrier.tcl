#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# carrier.tcl  calibrated carrier, deviation and DAC carries, one sample
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
namespace import ::llano::bench::*

set settings [setup]
set dir [dict get $settings dir]

# one session, so the calibration, the carries and the carrier share the sample
set deck [modulator_deck [file join $dir carrier.sp] "LLANO-TRIPLER carrier, one sample"]
set session [open_session $deck [file join $dir carrier.log]]

set calibration [calibrate session]
set code [dict get $calibration code]
set range [dict get $calibration range]
set trim [dict get $calibration trim]

#------------------------------------------------------------------------------
# DAC carries, as steps at a 4.0 GHz carrier
#------------------------------------------------------------------------------

# A step seen at code c scales to the carrier as 4.0 GHz x (fc(c+1)/fc(c) - 1),
# which holds while gamma is alike at both frequencies.
set steps {}
foreach carry {63 127 255} {
    set low [carrier_at session $carry $range]
    set high [carrier_at session [expr {$carry + 1}] $range]
    dict set steps $carry [expr {4000.0 * ($high / $low - 1.0)}]
}

# zero-subcarrier carrier at both ends of the trim
set trimShift [expr {abs([static_carrier session $code $range 63 0.0] - [static_carrier session $code $range 0 0.0]) / 1e6}]

#------------------------------------------------------------------------------
# Carrier, spur and output power at -200 mV, 0 and +200 mV
#------------------------------------------------------------------------------

set results {}
foreach offset {-0.2 0.0 0.2} {
    dict set results $offset [static_level session $code $range $trim $offset level_[expr {round($offset * 1000)}]]
}
::llano::spice::close session

set spurs {}
set powers {}
foreach offset [dict keys $results] {
    lappend spurs [dict get $results $offset spur_db]
    lappend powers [dict get $results $offset dbm]
}
set deviation [expr {([dict get $results 0.2 carrier_hz] - [dict get $results -0.2 carrier_hz]) / 1e6}]

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

figure centre_mhz        [expr {[dict get $results 0.0 carrier_hz] / 1e6}] %.2f
figure deviation_mhz     $deviation %.2f
figure spur_db           [tcl::mathfunc::min {*}$spurs] %.2f
figure spur_centre_db    [dict get $results 0.0 spur_db] %.2f
figure carrier_dbm       [tcl::mathfunc::min {*}$powers] %.2f
figure code              $code %d
figure range             $range %d
figure trim              $trim %d
figure fault             [dict get $calibration fault] %d
figure trim_shift_mhz    $trimShift %.3f
foreach carry {63 127 255} {
    figure dac_step_${carry}_mhz [dict get $steps $carry] %.2f
}
figure dac_step_max_mhz  [tcl::mathfunc::max {*}[dict values $steps]] %.2f

#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# carrier.tcl  calibrated carrier, deviation and DAC carries, one sample
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
namespace import ::llano::bench::*
namespace import ::llano::measure::*

set settings [setup]
set dir [dict get $settings dir]

# one session, so the calibration, the carries and the carrier share the sample
set deck [modulator_deck [file join $dir carrier.sp] "LLANO-TRIPLER carrier, one sample"]
set session [open_session $deck [file join $dir carrier.log]]

set calibration [calibrate_code session [trim_table]]
set code [dict get $calibration code]
set trim [dict get $calibration trim]

#------------------------------------------------------------------------------
# DAC carries, as steps at a 4.0 GHz carrier
#------------------------------------------------------------------------------

# A step seen at code c scales to the carrier as 4.0 GHz x (fc(c+1)/fc(c) - 1),
# which holds while gamma is alike at both frequencies.
set steps {}
foreach carry {63 127 255} {
    set low [carrier_at session $carry]
    set high [carrier_at session [expr {$carry + 1}]]
    set step [expr {4000.0 * ($high / $low - 1.0)}]
    dict set steps $carry $step
}

#------------------------------------------------------------------------------
# Trim ends and static deviation
#------------------------------------------------------------------------------

# zero-subcarrier carrier at both ends of the trim
set trimShift [expr {abs([static_carrier session $code 31 0.0] - [static_carrier session $code 0 0.0]) / 1e6}]

set deviations {}
foreach setting [list $trim 16] {
    set high [static_carrier session $code $setting 0.2]
    set low [static_carrier session $code $setting -0.2]
    lappend deviations [expr {($high - $low) / 1e6}]
}

#------------------------------------------------------------------------------
# Carrier at the middle level
#------------------------------------------------------------------------------

set waveFile [file join $dir carrier.txt]
::llano::spice::command session [join [list \
    [code_params $code] \
    [trim_params $trim] \
    "reset" \
    "tran 2p 25n 0 5p" \
    "wrdata $waveFile v(load) v(xmod.pa) i(vdd)" \
] \n]
::llano::spice::close session
set result [level_figures [read_columns $waveFile] 5e-9 25e-9]

figure centre_mhz        [expr {[dict get $result carrier_hz] / 1e6}] %.2f
figure spur_db           [dict get $result spur_db] %.2f
figure carrier_dbm       [dict get $result dbm] %.2f
figure code              $code %d
figure trim              $trim %d
figure trim_sum          [dict get $calibration sum] %d
figure trim_shift_mhz    $trimShift %.3f
figure deviation_mhz     [lindex $deviations 0] %.2f
figure deviation_middle_trim_mhz [lindex $deviations 1] %.2f
foreach carry {63 127 255} {
    figure dac_step_${carry}_mhz [dict get $steps $carry] %.2f
}
figure dac_step_max_mhz  [tcl::mathfunc::max {*}[dict values $steps]] %.2f

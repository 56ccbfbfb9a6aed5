#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# modulator.tcl  whole-modulator testbench at one corner
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
package require llano::model
namespace import ::llano::bench::*
namespace import ::llano::measure::*

# -3 dB point of the ring current's response in an AC run of the block deck
proc response_pole {command file} {
    global blocks
    ::llano::spice::command blocks "$command\nac dec 40 1e5 1e10\nwrdata $file mag(i(Vmr))"
    set response [read_columns $file]
    set gain [dict get $response mag(i(Vmr))]
    set edges [crossings [dict get $response frequency] $gain [expr {[lindex $gain 0] / sqrt(2.0)}] fall]
    if {[llength $edges] == 0} {
        error "the response in $file never falls 3 dB"
    }
    return [lindex $edges 0]
}

set settings [setup]
set dir [dict get $settings dir]

#------------------------------------------------------------------------------
# Calibration by the logic around the model, from block simulations
#------------------------------------------------------------------------------

set deck [block_deck [file join $dir blocks.sp] "LLANO-TRIPLER block simulations"]
set blocks [open_session $deck [file join $dir blocks.log]]
set model [::llano::model::corner_run blocks $settings]
set code [dict get $model code]
set trim [dict get $model trim]
set range [dict get $model range]

#------------------------------------------------------------------------------
# Whole modulator on transistors at the model's CODE, TRIM and RANGE
#------------------------------------------------------------------------------

set deck [modulator_deck [file join $dir modulator.sp] "LLANO-TRIPLER whole modulator"]
set session [open_session $deck [file join $dir modulator.log]]

# nine static levels, each from its own operating point
set levels $::llano::bench::levels
set offsets {}
set carriers {}
set spurs {}
set powers {}
set index 0
foreach level $levels {
    set offset [expr {$level - 0.40}]
    set result [static_level session $code $range $trim $offset level$index]
    lappend offsets $offset
    lappend carriers [expr {[dict get $result carrier_hz] / 1e6}]
    lappend spurs [dict get $result spur_db]
    lappend powers [dict get $result dbm]
    if {$offset == 0.0} {
        set supplyPower [expr {[dict get $result power_w] * 1e3}]
    }
    incr index
}
set centre [lindex $carriers [expr {[llength $levels] / 2}]]
set deviation [expr {[lindex $carriers end] - [lindex $carriers 0]}]

# deviation read through the reference gate against the levels at -+200 mV
set calibrationHigh [static_carrier session $code $range $trim 0.0 up]
set calibrationLow [static_carrier session $code $range $trim 0.0 down]
set calibrationDeviation [expr {($calibrationHigh - $calibrationLow) / 1e6}]
set calibrationError [expr {100.0 * ($calibrationDeviation / $deviation - 1.0)}]

# the same comparison at both ends of the trim, every carrier from a short run
foreach end {0 63} {
    set up [static_carrier session $code $range $end 0.0 up]
    set down [static_carrier session $code $range $end 0.0 down]
    set high [static_carrier session $code $range $end 0.2]
    set low [static_carrier session $code $range $end -0.2]
    set endError($end) [expr {100.0 * (($up - $down) / ($high - $low) - 1.0)}]
}

# zero-subcarrier carrier at both ends of the trim
set trimShift [expr {abs([static_carrier session $code $range 63 0.0] - [static_carrier session $code $range 0 0.0]) / 1e6}]
::llano::spice::close session

# model against transistors at -200, -100, 0, +100 and +200 mV
set modelError 0.0
foreach index {0 2 4 6 8} {
    set difference [expr {abs([dict get $model level${index}_hz] / 1e6 - [lindex $carriers $index])}]
    set modelError [expr {max($modelError, $difference)}]
}

#------------------------------------------------------------------------------
# Block simulations: unit current, V-to-I, UNIT pole, gamma, DAC step
#------------------------------------------------------------------------------

set currentLow [ring_current blocks $code $range]
set unitCurrent [::llano::spice::value blocks "i(Vmb)"]
set currentHigh [ring_current blocks [expr {min($code + 1, 511)}] $range]
set dacStep [expr {$centre * ($currentHigh - $currentLow) / $currentLow}]

# V-to-I law over the nine levels at the calibrated trim
set imFile [file join $dir vtoi.txt]
::llano::spice::command blocks "[trim_params $trim]\ndc vsub 0.2 0.6 0.05\nwrdata $imFile i(Vmv)"
set law [read_columns $imFile]
set vtoiCurrents [dict get $law i(Vmv)]
set vtoiSpan [expr {[lindex $vtoiCurrents end] - [lindex $vtoiCurrents 0]}]
set vtoiNonlinearity [nonlinearity_pct [dict get $law v-sweep] $vtoiCurrents [expr {abs($vtoiSpan)}]]

set gamma [block_gamma blocks $code $range]
set dacStepMhz [expr {$gamma * $dacStep}]

# UNIT pole, then the modulation path from VSUB with the V-to-I, at code 511
set poleFile [file join $dir pole.txt]
set pole [response_pole "[code_params 511]\n[mode_params 0]" $poleFile]
set modulationPole [response_pole "alter @Iinj\[acmag\]=0\nalter @Vsub\[acmag\]=1" $poleFile]
::llano::spice::close blocks

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

figure centre_mhz        $centre %.2f
figure deviation_mhz     $deviation %.2f
figure nonlinearity_pct  [nonlinearity_pct $offsets $carriers 500.0] %.3f
figure spur_db           [tcl::mathfunc::min {*}$spurs] %.2f
figure carrier_dbm       [tcl::mathfunc::min {*}$powers] %.2f
figure power_mw          $supplyPower %.3f
figure gamma             $gamma %.4f
figure code              $code %d
figure trim              $trim %d
figure range             $range %d
figure static_deviation_mhz $deviation %.2f
figure calibration_deviation_mhz $calibrationDeviation %.2f
figure model_calibration_deviation_mhz [expr {[dict get $model cal_deviation_hz] / 1e6}] %.2f
figure cal_error_pct     $calibrationError %.3f
figure cal_error_trim0_pct $endError(0) %.3f
figure cal_error_trim63_pct $endError(63) %.3f
figure trim_flag         [dict get $model fault] %d
figure model_error_mhz   $modelError %.2f
figure model_centre_mhz  [expr {[dict get $model centre_hz] / 1e6}] %.2f
figure trim_shift_mhz    $trimShift %.3f
figure dac_step_mhz      $dacStepMhz %.2f
figure unit_pole_mhz     [expr {$pole / 1e6}] %.2f
figure modulation_pole_mhz [expr {$modulationPole / 1e6}] %.2f
figure unit_ua           [expr {abs($unitCurrent) * 1e6}] %.2f
figure vtoi_ratio        [expr {abs($vtoiSpan / $unitCurrent)}] %.4f
figure vtoi_nonlinearity_pct $vtoiNonlinearity %.3f
set index 0
foreach level $levels carrier $carriers {
    figure level${index}_mhz $carrier %.2f
    incr index
}

#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# carrier.tcl  searched carrier and DAC carries, one mismatch sample
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
namespace import ::llano::bench::*
namespace import ::llano::measure::*

set settings [setup]
set dir [dict get $settings dir]

# one session, so the search, the carries and the carrier share the sample
set deck [modulator_deck [file join $dir carrier.sp] "LLANO-TRIPLER carrier, one sample"]
set session [open_session $deck [file join $dir carrier.log]]

set code [search_code session]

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
# Carrier at the middle level
#------------------------------------------------------------------------------

set waveFile [file join $dir carrier.txt]
::llano::spice::command session [join [list \
    [code_params $code] \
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
foreach carry {63 127 255} {
    figure dac_step_${carry}_mhz [dict get $steps $carry] %.2f
}
figure dac_step_max_mhz  [tcl::mathfunc::max {*}[dict values $steps]] %.2f

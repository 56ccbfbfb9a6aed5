#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# drift.tcl  carrier at a held code for pushing and drift
#------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench
package require llano::measure
namespace import ::llano::bench::*

if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]
        || [lindex $argv 2] ni {0 1}} {
    error "usage: drift.tcl CODE TRIM RANGE"
}
lassign $argv code trim range

set settings [setup]
set dir [dict get $settings dir]

set deck [modulator_deck [file join $dir drift.sp] "LLANO-TRIPLER carrier at a held code"]
set session [open_session $deck [file join $dir drift.log]]

# zero subcarrier and both ends of the swing
set centre [static_carrier session $code $range $trim 0.0]
set high [static_carrier session $code $range $trim 0.2]
set low [static_carrier session $code $range $trim -0.2]
::llano::spice::close session

#------------------------------------------------------------------------------
# Supply power of each block at zero subcarrier
#------------------------------------------------------------------------------

set blocks {
    bias  {Xbias  vdd_bias 0 vref unit pbias vlo vhi llano_bias}
    vtoi  {Xvtoi  vdd_vtoi 0 vsub vref vlo vhi calup caldn pbias trim5 trim4 trim3 trim2 trim1 trim0 unit llano_vtoi}
    dac   {Xdac   vdd_dac 0 unit code8 code7 code6 code5 code4 code3 code2 code1 code0 iring llano_dac}
    ring  {Xring  vdd_ring 0 vdd_ring range iring pa pb pc llano_ring}
    trip  {Xtrip  vdd_trip 0 pa pb pc pd tripi llano_tripler}
    drv   {Xdrv   vdd_drv 0 tripi out llano_driver}
    pre   {Xpre   vdd_pre 0 pd pre llano_prescaler}
}
set lines [list [::llano::bench::Header "LLANO-TRIPLER supply power by block"] [::llano::bench::Stimulus]]
set meters {}
foreach {name line} $blocks {
    lappend lines "Vp$name vdd vdd_$name 0" $line
    lappend meters "i(Vp$name)"
}
lappend lines ".ic v(xring.n1)=0" ".end"
set deck [write_file [file join $dir power.sp] "[join $lines \n]\n"]
set session [open_session $deck [file join $dir power.log]]
set file [file join $dir power.txt]
::llano::spice::command session [join [list [code_params $code] [trim_params $trim] [mode_params $range] "reset" \
    "tran 2p 30n 0 5p" "wrdata $file v(pa) [join $meters { }]"] \n]
::llano::spice::close session

set waves [::llano::measure::read_columns $file]
set time [dict get $waves time]
lassign [::llano::measure::window $time [dict get $waves v(pa)] [expr {[dict get $settings vdd] / 2.0}] 10e-9 30e-9] first last
set powers {}
foreach {name line} $blocks {
    set current [::llano::measure::mean $time [dict get $waves i(Vp$name)] $first $last]
    dict set powers $name [expr {[dict get $settings vdd] * $current * 1e3}]
}

figure centre_mhz    [expr {$centre / 1e6}] %.2f
figure deviation_mhz [expr {($high - $low) / 1e6}] %.2f
# the DAC's current is drawn through the ring, so it has no figure of its own
foreach {name power} $powers {
    if {$name ne "dac"} {
        figure power_${name}_mw $power %.3f
    }
}

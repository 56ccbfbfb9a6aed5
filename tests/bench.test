#------------------------------------------------------------------------------
# bench.test  level figures and code bits of the testbenches
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::bench

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# one level: ring tap at f, carrier 0.1 V at 3f, a ring line 0.001 V at f,
# supply current -6 mA at 1.8 V
proc level_waves {ring} {
    set pi [expr {acos(-1.0)}]
    set time {}; set tap {}; set load {}; set supply {}
    for {set index 0} {$index <= 40000} {incr index} {
        set t [expr {$index * 0.5e-12}]
        lappend time $t
        lappend tap [expr {0.9 + 0.9 * sin(2 * $pi * $ring * $t)}]
        lappend load [expr {0.1 * sin(2 * $pi * 3 * $ring * $t + 0.4) + 0.001 * cos(2 * $pi * $ring * $t)}]
        lappend supply -6e-3
    }
    return [dict create time $time v(xmod.pa) $tap v(load) $load i(vdd) $supply]
}

set ::llano::bench::settings [dict create vdd 1.8]

test level-carrier {carrier is three times the tap frequency} -body {
    set result [::llano::bench::level_figures [level_waves 1.3333e9] 2e-9 20e-9]
    near [dict get $result carrier_hz] 4.0e9 1e6
} -result 1

test level-spur {ring line 40 dB under the carrier} -body {
    set result [::llano::bench::level_figures [level_waves 1.3333e9] 2e-9 20e-9]
    near [dict get $result spur_db] 40.0 0.05
} -result 1

test level-power {0.1 V into 50 ohm and 10.8 mW from the supply} -body {
    set result [::llano::bench::level_figures [level_waves 1.3333e9] 2e-9 20e-9]
    list [near [dict get $result dbm] -10.0 0.02] [near [dict get $result power_w] 10.8e-3 1e-9]
} -result {1 1}

test level-short {a window with too few ring periods fails} -body {
    ::llano::bench::level_figures [level_waves 1.3333e9] 2e-9 3e-9
} -returnCodes error -match glob -result {*rising crossings*}

test code-bits {code 266 sets bits 8, 3 and 1} -body {
    string map {\n " "} [::llano::bench::code_params 266]
} -result {alterparam c8=1 alter vc8 dc=1.8 alterparam c7=0 alter vc7 dc=0 alterparam c6=0 alter vc6 dc=0 alterparam c5=0 alter vc5 dc=0 alterparam c4=0 alter vc4 dc=0 alterparam c3=1 alter vc3 dc=1.8 alterparam c2=0 alter vc2 dc=0 alterparam c1=1 alter vc1 dc=1.8 alterparam c0=0 alter vc0 dc=0}

test trim-bits {trim 38 sets bits 5, 2 and 1} -body {
    string map {\n " "} [::llano::bench::trim_params 38]
} -result {alterparam t5=1 alter vt5 dc=1.8 alterparam t4=0 alter vt4 dc=0 alterparam t3=0 alter vt3 dc=0 alterparam t2=1 alter vt2 dc=1.8 alterparam t1=1 alter vt1 dc=1.8 alterparam t0=0 alter vt0 dc=0}

test mode-up {CALUP at RANGE 1} -body {
    string map {\n " "} [::llano::bench::mode_params 1 up]
} -result {alterparam rg=1 alter vrg dc=1.8 alterparam cu=1 alter vcu dc=1.8 alterparam cd=0 alter vcd dc=0}

test mode-down {CALDN at RANGE 0} -body {
    string map {\n " "} [::llano::bench::mode_params 0 down]
} -result {alterparam rg=0 alter vrg dc=0 alterparam cu=0 alter vcu dc=0 alterparam cd=1 alter vcd dc=1.8}

test shift-both-signs {VSUB 150 mV under and over VREF} -body {
    string map {\n " "} "[::llano::bench::shift_params -0.15] [::llano::bench::shift_params 0.15]"
} -result {alterparam shift=-0.15 alter vsub dc=0.25 alterparam shift=0.15 alter vsub dc=0.55}

test code-no-supply {code bits without the corner's supply fail} -setup {
    set saved $::llano::bench::settings
    set ::llano::bench::settings [dict create]
} -body {
    ::llano::bench::code_params 3
} -cleanup {
    set ::llano::bench::settings $saved
} -returnCodes error -match glob -result {*vdd*}

test mode-garbled {an unknown reference setting fails} -body {
    ::llano::bench::mode_params 0 both
} -returnCodes error -match glob -result {*not ref, up or down*}

#------------------------------------------------------------------------------
# Wire loads of the top cell
#------------------------------------------------------------------------------

test wire-loads {the top cell's loads with the block deck's net names} -body {
    ::llano::bench::TopWireLoads [file join [file dirname [file normalize [info script]]] cases top_loads.spice]
} -result "Cw_VLO vlo 0 5f\nCw_PD pd 0 2.5f"

test wire-loads-none {a top cell without wire loads fails} -body {
    ::llano::bench::TopWireLoads [file join [file dirname [file normalize [info script]]] cases divider.sp]
} -returnCodes error -match glob -result {*holds no wire loads*}

#------------------------------------------------------------------------------
# Extracted netlists of the drawn blocks
#------------------------------------------------------------------------------

set cases [file join [file dirname [file normalize [info script]]] cases]
set ::llano::bench::drawn {llano_tripler llano_driver}

test extracted-good {drawn blocks with parasitic capacitors pass} -body {
    ::llano::bench::RequireExtracted [file join $cases netlist_extracted.spice]
} -result {}

test extracted-schematic {a drawn block as its schematic fails} -body {
    ::llano::bench::RequireExtracted [file join $cases netlist_schematic.spice]
} -returnCodes error -match glob -result {llano_driver in * is its schematic, not its extracted layout}

test extracted-missing {a drawn block left out fails} -body {
    ::llano::bench::RequireExtracted [file join $cases netlist_no_driver.spice]
} -returnCodes error -match glob -result {llano_driver is missing from *}

cleanupTests

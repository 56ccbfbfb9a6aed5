#------------------------------------------------------------------------------
# spice.test  ngspice sessions and corner settings
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require llano::spice

set cases [file join [file dirname [file normalize [info script]]] cases]
set log [makeFile {} session.log]

test session-value {divider reads half, then a quarter after alterparam} -body {
    set session [::llano::spice::open [file join $cases divider.sp] $log]
    ::llano::spice::command session "op"
    set first [::llano::spice::value session "v(b)"]
    ::llano::spice::command session "alterparam upper=3k\nreset\nop"
    set second [::llano::spice::value session "v(b)"]
    ::llano::spice::close session
    list [format %.3f $first] [format %.3f $second]
} -result {0.500 0.250}

test session-error {an unknown vector fails the command} -body {
    set session [::llano::spice::open [file join $cases divider.sp] $log]
    ::llano::spice::command session "op"
    set status [catch {::llano::spice::value session "v(nowhere)"} message]
    ::llano::spice::close session
    list $status [string match "ngspice:*" $message]
} -result {1 1}

test batch-broken {a broken deck fails in batch mode} -body {
    ::llano::spice::batch [file join $cases broken.sp] $log
} -returnCodes error -match glob -result {*ngspice*}

test environment-missing {a bench run without corner settings fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set status [catch {::llano::spice::environment} message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_HEADER is not set}}

cleanupTests

#------------------------------------------------------------------------------
# trim_table.test  SystemVerilog include of the trim table
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require llano::search

set cases     [file join $here cases]
set generator [file join $here .. calibration trim_table.tcl]
set work      [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] llano_trim_table_[pid]]
file mkdir $work

# include from a table, then the thresholds that Icarus reads back from it
proc generate {folder args} {
    global generator
    file delete -force $folder
    exec [info nameofexecutable] $generator svh [file join $folder llano_trim_table.svh] {*}$args 2>@1
}

proc read_back {folder} {
    global cases
    set image [file join $folder probe.vvp]
    exec iverilog -g2012 -I $folder -o $image [file join $cases trim_table_probe.sv] 2>@1
    return [exec vvp -n $image]
}

test svh-good {Icarus reads the 31 thresholds back in order} -body {
    set folder [file join $work good]
    generate $folder [file join $cases trim_table_good.txt]
    set values [read_back $folder]
    list [llength $values] [lindex $values 0] [lindex $values 1] [lindex $values end]
} -result {31 650 660 950}

test svh-project {the project table is written unchanged} -body {
    set folder [file join $work project]
    generate $folder
    expr {[read_back $folder] eq [join [::llano::search::read_table [file join $here .. calibration trim_table.txt]] \n]}
} -result 1

test svh-missing {a missing table fails and writes nothing} -body {
    set folder [file join $work missing]
    set status [catch {generate $folder [file join $cases no_such_table.txt]} message]
    list $status [string match *missing* $message] [file exists [file join $folder llano_trim_table.svh]]
} -result {1 1 0}

test svh-garbled {a garbled table fails and writes nothing} -body {
    set folder [file join $work garbled]
    set status [catch {generate $folder [file join $cases trim_table_garbled.txt]} message]
    list $status [string match {*'7l0' is not a threshold*} $message] \
        [file exists [file join $folder llano_trim_table.svh]]
} -result {1 1 0}

test svh-falling {a table that does not increase fails} -body {
    generate [file join $work falling] [file join $cases trim_table_falling.txt]
} -returnCodes error -match glob -result {*does not increase*}

test svh-wide {a threshold past the 16-bit sum fails} -body {
    generate [file join $work wide] [file join $cases trim_table_wide.txt]
} -returnCodes error -match glob -result {*threshold 40000 does not fit the 16-bit sum*}

test svh-usage {an output folder alone is needed} -body {
    exec [info nameofexecutable] $generator svh 2>@1
} -returnCodes error -match glob -result {*usage: trim_table.tcl svh OUTPUT ?TABLE?*}

file delete -force $work
cleanupTests

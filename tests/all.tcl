#------------------------------------------------------------------------------
# all.tcl  runs every test file and totals the results
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# one process a file, so a file that dies counts as failed
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path -verbose e 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$name: $skip skipped"
            incr failed $skip
        }
    } else {
        puts "$name: no tcltest summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh, so one that exits or crashes cannot take
# the others down. A file that ends without tcltest's totals counts as one
# failure.
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set status 0
    if {[catch {exec [info nameofexecutable] $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        incr passed $ok
        incr failed $bad
        if {$bad == 0 && $status != 0} {
            puts "$name: exited with status $status"
            incr failed
        }
    } else {
        puts "$name: no totals, exit status $status"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

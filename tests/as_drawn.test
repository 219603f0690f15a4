package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools as_drawn.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] as_drawn_test_[pid]]
file mkdir $scratch
source [file join $root layout heads.tcl]

proc run {args} {
    global tool
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    list $status $output
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set stage [write stage.spice "* stage\n.subckt stage a b c vss\nxr1 a b sky130_fd_pr__res_generic_po w=4 l=22.58   ; rf\nxm1 b c vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5\nxr2 c vss sky130_fd_pr__res_high_po w=1 l=2\n.ends\n"]

test as_drawn-1 {a res_generic_po keeps its whole value less its heads, and its comment} -body {
    run $stage [file join $scratch out.spice]
    set line [lindex [split [slurp [file join $scratch out.spice]] \n] 2]
    list [regexp {^xr1 a b sky130_fd_pr__res_generic_po w=4 l=(\S+)   ; rf$} $line -> length] \
        [expr {abs($length - (22.58 - [heads::length 4])) < 1e-4}]
} -result {1 1}

test as_drawn-2 {transistors, other resistors and the title are copied as they stand} -body {
    set lines [split [slurp [file join $scratch out.spice]] \n]
    list [lindex $lines 0] [lindex $lines 3] [lindex $lines 4]
} -result {{* stage} {xm1 b c vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5} {xr2 c vss sky130_fd_pr__res_high_po w=1 l=2}}

test as_drawn-3 {a resistor shorter than its heads fails} -body {
    set short [write short.spice ".subckt short a b\nxr1 a b sky130_fd_pr__res_generic_po w=2 l=3\n.ends\n"]
    lindex [run $short [file join $scratch short_out.spice]] 0
} -result 1

test as_drawn-4 {a missing input fails} -body {
    lindex [run [file join $scratch none.spice] [file join $scratch none_out.spice]] 0
} -result 1

file delete -force $scratch
cleanupTests

#!/usr/bin/env tclsh

# A netlist gives each res_generic_po its whole value, heads included, while
# the layout draws the body alone and LVS compares the body's length. This
# writes the netlist with each such resistor's l shortened by the heads of
# layout/heads.tcl, for LVS only; everything else is copied as it stands.

source [file join [file dirname [file dirname [file normalize [info script]]]] layout heads.tcl]

proc number {text} {
    if {![string is double -strict $text]} {
        error "not a number: '$text'"
    }
    return $text
}

proc as_drawn {line} {
    set cut [string first ";" $line]
    set code [expr {$cut < 0 ? $line : [string range $line 0 [expr {$cut - 1}]]}]
    set comment [expr {$cut < 0 ? "" : [string range $line $cut end]}]
    set words [regexp -inline -all {\S+} $code]
    if {![string match -nocase x* [lindex $words 0]]
            || [lsearch -nocase $words sky130_fd_pr__res_generic_po] < 0} {
        return $line
    }
    set name [lindex $words 0]
    if {![regexp -nocase {\sw=(\S+)} $code -> width] || ![regexp -nocase {\sl=(\S+)} $code -> length]} {
        error "$name: no w or l"
    }
    set body [expr {[number $length] - [heads::length [number $width]]}]
    if {$body <= 0} {
        error "$name: l=$length is shorter than its heads"
    }
    regsub -nocase {(\s)l=\S+} $code "\\1l=[format %.6g $body]" code
    return $code$comment
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: as_drawn.tcl SCHEMATIC OUTPUT"
        exit 2
    }
    lassign $argv source target
    if {[catch {open $source} channel]} {
        puts stderr "as_drawn: cannot read $source"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {[regexp -line {^\+} $text]} {
        puts stderr "as_drawn: $source has continuation lines, which this reader does not join"
        exit 1
    }
    if {[catch {lmap line [split $text \n] {as_drawn $line}} lines]} {
        puts stderr "as_drawn: $lines"
        exit 1
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

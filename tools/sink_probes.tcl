#!/usr/bin/env tclsh

# The merged core keeps Magic's device names, which move whenever the layout
# changes. The dac testbench reads the stage-1 feedback-follower sinks by
# name, so their numbers are found here by their terminals (gate on vbs, one
# end on vss, the other on xs1.fp or xs1.fn) and written as parameters.

proc sinks {text} {
    set found [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "la_core"}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first] || [llength $words] < 6} continue
        lassign [lrange $words 1 5] drain gate source bulk model
        if {$gate ne "vbs" || $model ne "sky130_fd_pr__nfet_01v8"} continue
        set ends [lsort [list $drain $source]]
        foreach side {p n} {
            if {$ends eq [lsort [list vss xs1.f$side]]} {
                if {[dict exists $found $side]} {
                    error "more than one device sinks xs1.f$side"
                }
                if {![regexp {^xm(\d+)$} $first -> number]} {
                    error "sink $first is not named xm and a number"
                }
                dict set found $side $number
            }
        }
    }
    foreach side {p n} {
        if {![dict exists $found $side]} {
            error "no device on vbs sinks xs1.f$side"
        }
    }
    return $found
}

if {[llength $argv] != 2} {
    puts stderr "usage: sink_probes.tcl MERGED OUTPUT"
    exit 2
}
lassign $argv source target
if {[catch {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set found [sinks $text]
} message]} {
    puts stderr "sink_probes: $message"
    exit 1
}
set channel [open $target w]
puts $channel "* stage-1 feedback-follower sinks of $source, by device number"
puts $channel ".param sink_p=[dict get $found p] sink_n=[dict get $found n]"
close $channel

#!/usr/bin/env tclsh

proc corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [regexp -inline -all -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        regexp {^(.*?)(\n\[|$)} $rest -> body
        if {[regexp {\nname\s*=\s*"([^"]+)"} $body -> name]
            && [regexp {\nprocess\s*=\s*"([^"]+)"} $body -> process]
            && [regexp {\ntemp\s*=\s*(-?[0-9.]+)} $body -> temp]} {
            lappend found [list $name $process $temp]
        }
    }
    return $found
}

lassign $argv wanted temp path
if {$path eq ""} {
    set path [file join [file dirname [file dirname [file normalize [info script]]]] signoff raklim.limits.toml]
}
if {$wanted eq "" || ![string is double -strict $temp]} {
    puts stderr "corner: give CORNER and a numeric TEMP (got '$wanted' and '$temp')"
    exit 2
}
if {[catch {corners $path} known] || [llength $known] == 0} {
    puts stderr "corner: no corners read from $path"
    exit 2
}

# of the corners of that process, the one whose own temperature is nearest
set best {}
foreach corner $known {
    lassign $corner name process corner_temp
    if {$wanted ne $name && $wanted ne $process} continue
    set distance [expr {abs($corner_temp - $temp)}]
    if {$best eq "" || $distance < [lindex $best 1]} {
        set best [list $name $distance]
    }
}
if {$best eq ""} {
    set names [lsort -unique [concat {*}[lmap corner $known {list [lindex $corner 0] [lindex $corner 1]}]]]
    puts stderr "corner: unknown corner '$wanted'; known: [join $names {, }]"
    exit 2
}
puts [lindex $best 0]

#!/usr/bin/env tclsh

# Magic extracts every finger of a transistor as a device of its own. Fingers
# of one model and size whose gate and bulk nets and unordered drain and source
# nets agree are written back as one finger with m and mult equal to their
# count and the junctions averaged over them. The kit computes a device's
# corner shift of threshold from its instance width and its mismatch from
# l w mult, so this form simulates as the fingers do, where w=80 nf=16 would
# not. Each res_generic_po gets its heads back as a fixed resistor at each end
# (layout/heads.tcl), as Magic's resistive extraction has them, because the
# capacitance-only extraction gives the body alone. Inner nets that Magic
# names instance_net are named instance.net as in the schematic's hierarchy,
# so one probe serves both views. The source end of each half of a stage's
# pair is moved onto a node of its own, joined to the tail net through the
# wiring that the two halves' sources share in Magic's resistive extraction
# (layout/heads.tcl), which degenerates each half. The gates on the signal
# nets that layout/heads.tcl lists sit behind the wiring and gate poly measured
# in front of them, one fixed resistor a net. Capacitors are kept as Magic wrote them.
# --keep-fingers writes every finger as its own device with the same heads
# and names, for comparing the merged netlist with Magic's.

source [file join [file dirname [file dirname [file normalize [info script]]]] layout heads.tcl]

proc number {text} {
    set scale {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: '$text'"
    }
    if {![string is double -strict $value]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return $value
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

proc parameters {name words required} {
    set params [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "$name: cannot read '$word'"
        }
        dict set params [string tolower $key] [number $value]
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "$name: no $key"
        }
    }
    if {[dict exists $params nf] || [dict exists $params m] || [dict exists $params mult]} {
        error "$name: already carries nf, m or mult"
    }
    return $params
}

# instance names of the schematic's subcircuit
proc instances {text cell} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            lappend found $first
        }
    }
    if {![llength $found]} {
        error "the schematic holds no instance of subcircuit $cell"
    }
    return $found
}

proc rename {net instances} {
    if {[regexp {^([^_]+)_(.+)$} $net -> instance rest]
            && [string tolower $instance] in $instances} {
        return $instance.$rest
    }
    return $net
}

proc merge {lines instances {keep 0}} {
    set output {}
    set devices [dict create]
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] < 4 || ![string match -nocase {[xcr]*} [lindex $words 0]]} {
            lappend output [list line $line]
            continue
        }
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {[regexp {^sky130_fd_pr__res_generic_po} $model]} {
            lassign $words name one two
            set params [parameters $name [lrange $words 4 end] {w l}]
            set width [dict get $params w]
            set head [heads::ohms $width]
            set inner [string tolower $name]
            lappend output [list line [format "%s %s_head1 %s_head2 %s w=%.6g l=%.6g" $name \
                $inner $inner $model $width [dict get $params l]]]
            lappend output [list line [format "Rhead_%s_1 %s %s_head1 %.6g" $inner \
                [rename $one $instances] $inner $head]]
            lappend output [list line [format "Rhead_%s_2 %s_head2 %s %.6g" $inner \
                $inner [rename $two $instances] $head]]
            continue
        }
        if {![regexp {^sky130_fd_pr__[np]fet_} $model] || [lindex $words 5] ne $model} {
            set nets [lmap word [lrange $words 1 end] {
                if {[string match *=* $word] || $word eq $model || [string is double -strict $word]
                        || [regexp -nocase {^[-+0-9.]+[a-z]*$} $word]} {
                    set word
                } else {
                    rename $word $instances
                }
            }]
            lappend output [list line [join [list [lindex $words 0] {*}$nets]]]
            continue
        }
        lassign $words name drain gate source bulk
        set params [parameters $name [lrange $words 6 end] {w l ad as pd ps}]
        set ends [lsort [list $drain $source]]
        set key [list $model [dict get $params w] [dict get $params l] $gate $bulk {*}$ends]
        if {$keep} {
            lappend key $name
        }
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create nets [lmap net [list $drain $gate $source $bulk] {
                rename $net $instances
            }] fingers 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend output [list device $key]
        }
        # a finger drawn the other way round has its drain junction on the merged source
        set parts {ad ad as as pd pd ps ps}
        if {[rename $drain $instances] ne [lindex [dict get $devices $key nets] 0]} {
            set parts {ad as as ad pd ps ps pd}
        }
        dict with devices $key {
            incr fingers
            foreach {part from} $parts {
                set $part [expr {[set $part] + [dict get $params $from]}]
            }
        }
    }

    set index 0
    set result {}
    set joined {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign $value model width length
        set device [dict get $devices $value]
        set fingers [dict get $device fingers]
        set junctions [lmap part {ad as pd ps} {expr {[dict get $device $part] / $fingers}}]
        set nets [dict get $device nets]
        lassign [source_node $nets] at node ohms
        if {$at ne ""} {
            set tail [lindex $nets $at]
            lset nets $at $node
            if {$node ni $joined} {
                lappend joined $node
                lappend result [format "Rsource_%s %s %s %.6g" [string map {. _} $node] $node $tail $ohms]
            }
        }
        set gate [lindex $nets 1]
        set ohms [heads::gate_ohms $gate]
        if {$ohms ne ""} {
            set inner ${gate}_gate
            lset nets 1 $inner
            if {$inner ni $joined} {
                lappend joined $inner
                lappend result [format "Rgate_%s %s %s %.6g" [string map {. _} $gate] $gate $inner $ohms]
            }
        }
        lappend result [format "Xm%d %s %s w=%.6g l=%.6g nf=1 m=%d mult=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $index [join $nets] $model $width $length $fingers $fingers {*}$junctions]
        incr index
    }
    return $result
}

# a pair half has one end on a stage's s1 or s2 and the other off vss (the
# tails sit between those nets and vss) and off its own net (the dummies). returns the end's place, its own
# node and the ohms to the tail net, or nothing.
proc source_node {nets} {
    lassign $nets drain - source
    foreach at {0 2} end [list $drain $source] other [list $source $drain] {
        if {[regexp {^[^.]+\.(s[12])$} $end -> local] && $other ni [list vss $end]} {
            set ohms [heads::source_ohms $local]
            if {$ohms ne ""} {
                return [list $at ${end}_$other $ohms]
            }
        }
    }
    return {}
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        puts stderr "merge_fingers: cannot read $path"
        exit 1
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[info script] eq $argv0} {
    set keep [expr {[lindex $argv 0] eq "--keep-fingers"}]
    if {$keep} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: merge_fingers.tcl ?--keep-fingers? EXTRACTED SCHEMATIC OUTPUT"
        exit 2
    }
    lassign $argv source schematic target
    set text [slurp $source]
    if {[regexp -line {^\+} $text]} {
        puts stderr "merge_fingers: $source has continuation lines, which this reader does not join"
        exit 1
    }
    if {![regexp -line {^\.subckt\s+(\S+)} $text -> cell]} {
        puts stderr "merge_fingers: $source holds no subcircuit"
        exit 1
    }
    if {[catch {instances [slurp $schematic] [string tolower $cell]} names]
            || [catch {merge [split $text \n] $names $keep} lines]} {
        puts stderr "merge_fingers: [expr {[info exists lines] ? $lines : $names}]"
        exit 1
    }
    set channel [open $target w]
    puts $channel "* generated by tools/merge_fingers.tcl from $source"
    puts -nonewline $channel [join $lines \n]
    close $channel
}

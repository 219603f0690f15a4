# Ohms of one end of a res_generic_po as drawn in la_core's resistor rows,
# poly head and contacts from the body to the metal that the wiring uses (the
# metal2 track that the end leaves on, or the joint of r1 and r2), from
# Magic's resistive extraction as signoff makes it. Each entry is the mean of
# the two ends of the one resistor drawn at that width, taken as the star of
# the body's terminal and two groups of device terminals on the same net
# (tools/wire_ohms.py prints them from a resistive netlist of la_core). The
# kit's model of res_generic_po is rsh l / w, the body alone, so the layout
# draws each body shorter by its heads and the merged netlist carries them back.
namespace eval heads {
    variable sheet 48.2
    variable table {4 40.94 8 24.96 16 15.49}

    # Ohms from the sources of one half of a stage's pair (s1 for the input
    # pair, s2 for the second) to the point where its wiring meets the other
    # half's, the mean of the two halves. The differential current runs
    # through it, so it degenerates each half, and the merged netlist puts it
    # back beside the pair's sources (tools/wire_ohms.py prints it).
    variable sources {s1 1.48 s2 1.86}

    # Ohms in front of the gates on a net, wiring and gate poly as extracted
    # on stage 1 and the first level shifter (tools/wire_ohms.py), which the
    # merged netlist puts back: from a pin to the input pair, from a level
    # shifter's output to the next input pair (37.9 ohm of it gate), from a
    # pair drain to the second pair, from a stage output to its level
    # shifter, and from a tap to its feedback followers (6.57 ohm of it gate).
    variable gates {
        inp 67.25 inn 67.25
        f1p 53.8 f1n 53.8 f2p 53.8 f2n 53.8
        xp 38.25 xn 38.25 x2p 38.25 x2n 38.25 x3p 38.25 x3n 38.25
        s1p 20.2 s1n 20.2 s2p 20.2 s2n 20.2 s3p 20.2 s3n 20.2
        xs1.tp 9.49 xs1.tn 9.49 xs2.tp 9.49 xs2.tn 9.49 xs3.tp 9.49 xs3.tn 9.49
    }
}

# per end, linear in 1/w between the measured widths
proc heads::ohms {width} {
    variable table
    set points [lsort -real -index 0 [lmap {w r} $table {list $w $r}]]
    lassign [lindex $points 0] first
    lassign [lindex $points end] last
    if {$width < $first || $width > $last} {
        error "no head resistance measured for a width of $width um"
    }
    foreach one [lrange $points 0 end-1] two [lrange $points 1 end] {
        lassign $one w1 r1
        lassign $two w2 r2
        if {$width >= $w1 && $width <= $w2} {
            set share [expr {(1.0 / $width - 1.0 / $w1) / (1.0 / $w2 - 1.0 / $w1)}]
            return [expr {$r1 + $share * ($r2 - $r1)}]
        }
    }
}

# length of poly that gives the ohms of both heads at this width
proc heads::length {width} {
    variable sheet
    return [expr {2.0 * [ohms $width] * $width / $sheet}]
}

# source wiring of one half of a pair, by the stage's local tail net
proc heads::source_ohms {local} {
    variable sources
    if {![dict exists $sources $local]} {
        return {}
    }
    return [dict get $sources $local]
}

# wiring in front of the gates on one net, or nothing
proc heads::gate_ohms {net} {
    variable gates
    if {![dict exists $gates $net]} {
        return {}
    }
    return [dict get $gates $net]
}

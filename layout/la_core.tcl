set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here rows.tcl]
source [file join $here heads.tcl]

set spice [file join $root spice]
set cells [dict create \
    ch_stage [lay::read_devices [file join $spice ch_stage.spice]] \
    ls_follower [lay::read_devices [file join $spice ls_follower.spice]]]
set ports [lay::read_ports [list [file join $spice ch_stage.spice] [file join $spice ls_follower.spice]]]
set chain [lay::read_instances [file join $spice la_core.spice] la_core]

# nets of the instance being drawn: its ports by the core's names, the rest by
# instance.net
proc net {local} {
    global wiring tag
    if {[dict exists $wiring $local]} {
        return [dict get $wiring $local]
    }
    return $tag.$local
}

proc terminals {name} {
    global devices
    return [lmap local [lay::size $devices $name nets] {net $local}]
}

# matched pair sizes; an odd nf is drawn as twice the fingers at half the
# width, so that every unit of two fingers shares its drain
proc unit_sizes {devices name} {
    set nf [lay::size $devices $name nf]
    set fingers [expr {$nf % 2 ? 2 * $nf : $nf}]
    set width [lay::snap [expr {double([lay::size $devices $name w]) / $fingers}]]
    if {$width < 0.42} {
        error "$name: fingers of $width um have no model"
    }
    return [list [lay::size $devices $name model] $width [lay::size $devices $name l] [expr {$fingers / 2}]]
}

proc pair_sizes {devices one two} {
    foreach key {model w l nf} {
        if {[lay::size $devices $one $key] != [lay::size $devices $two $key]} {
            error "$one and $two differ in $key"
        }
    }
    return [unit_sizes $devices $one]
}

# rows of at most span um; an even number of pair rows is cross-coupled
# (a then b, b then a), a common centroid with one meeting per row
proc row_count {units per_unit pitch span} {
    set most [expr {int($span / $pitch)}]
    set count 1
    while {$per_unit * (($units + $count - 1) / $count) + 2 > $most} {
        incr count
    }
    return $count
}

proc pair_rows {devices one two mirror strips nets {span 30.0}} {
    lassign [pair_sizes $devices $one $two] model width length units
    set count [row_count $units 4 [expr {max($length, 0.185) + 0.3}] $span]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {($units * ($index + 1)) / $count - ($units * $index) / $count}]
        if {$count % 2 == 0} {
            set order [concat [lrepeat $share a] [lrepeat $share b]]
            if {$index % 2} {
                set order [lreverse $order]
            }
        } else {
            set order [lay::pattern $share $mirror]
        }
        lappend rows [dict merge [dict create model $model width $width length $length \
            order $order strips $strips] $nets]
    }
    return $rows
}

# one device alone, its units side by side between dummies
proc single_rows {devices name strips nets span} {
    lassign [unit_sizes $devices $name] model width length units
    set count [row_count $units 2 [expr {max($length, 0.185) + 0.3}] $span]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {($units * ($index + 1)) / $count - ($units * $index) / $count}]
        lappend rows [dict merge [dict create model $model width $width length $length \
            order [lrepeat $share a] strips $strips] $nets]
    }
    return $rows
}

# resistor sizes. the kit models only the body of a res_generic_po, while the
# netlist gives the whole value, so the body is drawn short by its two heads.
proc resistor {devices name} {
    set width [lay::size $devices $name w]
    set body [lay::snap [expr {[lay::size $devices $name l] - [heads::length $width]}]]
    set least [dict get [sky130::sky130_fd_pr__res_generic_po_defaults] lmin]
    if {$body < $least} {
        error "$name: a body of $body um, after [lay::snap [heads::length $width]] um of heads, is under the kit's $least um"
    }
    return [list $width $body]
}

proc same_resistors {devices pairs} {
    foreach {one two} $pairs {
        foreach key {w l} {
            if {[lay::size $devices $one $key] != [lay::size $devices $two $key]} {
                error "$one and $two differ in $key"
            }
        }
    }
}

# stacking

set cursor 0.0
set widest 0.0

proc stack_row {kind row} {
    global cursor widest
    lassign [lay::${kind}_row_extent $row] half below above
    set y [expr {$cursor + $below}]
    lay::${kind}_row $row 0 $y
    set cursor [expr {$y + $above + 0.6}]
    set widest [expr {max($widest, $half)}]
}

proc stack_fet {row} {
    stack_row fet $row
}

proc stack_res {row} {
    stack_row res $row
}

# two rows side by side, centred at -x and x
proc stack_beside {left right x} {
    global cursor widest
    lassign [lay::fet_row_extent $left] half below above
    lassign [lay::fet_row_extent $right] other lower upper
    set below [expr {max($below, $lower)}]
    set y [expr {$cursor + $below}]
    lay::fet_row $left [expr {-$x}] $y
    lay::fet_row $right $x $y
    set cursor [expr {$y + max($above, $upper) + 0.6}]
    set widest [expr {max($widest, $x + max($half, $other))}]
}

# the rows that a follower output passes on its way to the next input pair run
# wider than the signal pairs, so that the tails' area goes into width and not
# into that output's length
set wide_span 40.0

# ch_stage from the bottom: tails, sinks, followers, resistors, input pair,
# second pair, cascodes. xp/xn, cp/cn and the output stay short; the nets
# that run far (tails, follower outputs, taps, inputs) are low impedance.
proc draw_stage {} {
    global devices spine_feedback spine_load wide_span
    set xl -$spine_feedback
    set ol -$spine_load
    lassign [terminals xm1] xp inp s1
    lassign [terminals xm2] xn inn
    lassign [terminals xm3] dp - s2
    lassign [terminals xm4] dn
    lassign [terminals xm3c] outp gate_p cp
    lassign [terminals xm4c] outn gate_n cn
    lassign [terminals xm5] supply tp fp
    lassign [terminals xm6] - tn fn
    foreach tail {xm1t xm3t} {
        lassign [terminals $tail] drain gate source
        foreach row [single_rows $devices $tail 2 [dict create common [list $source LR] a [list $drain LR] \
                gate_a [list $gate LR]] $wide_span] {
            stack_fet $row
        }
    }
    lassign [terminals xm5t] - gate_a source
    lassign [terminals xm6t] - gate_b
    foreach row [pair_rows $devices xm5t xm6t 1 1 [dict create common [list $source LR] a [list $fp $xl] \
            b [list $fn $spine_feedback] gate_a [list $gate_a LR] gate_b [list $gate_b LR]] $wide_span] {
        stack_fet $row
    }
    foreach row [pair_rows $devices xm5 xm6 1 2 [dict create common [list $supply LR] a [list $fp $xl] \
            b [list $fn $spine_feedback] gate_a [list $tp $ol] gate_b [list $tn $spine_load]] $wide_span] {
        stack_fet $row
    }
    same_resistors $devices {xrfp xrfn xr2p xr2n xr1p xr1n}
    stack_res [dict create feedback [resistor $devices xrfp] upper [resistor $devices xr2p] \
        lower [resistor $devices xr1p] \
        nets [dict create top [list $xp $outp $outn $xn] top_sides [list $xl $ol $spine_load $spine_feedback] \
            feedback [list $fp $fn] feedback_sides [list $xl $spine_feedback] \
            tap [list $tp $tn] tap_sides [list $ol $spine_load] supply [lindex [terminals xr1p] 0]]]
    foreach row [pair_rows $devices xm1 xm2 1 1 [dict create common [list $s1 LR] a [list $xp $xl] \
            b [list $xn $spine_feedback] gate_a [list $inp L] gate_b [list $inn R] light 1]] {
        stack_fet $row
    }

    # cascodes, a row each as their sources differ, side by side on the load
    # spines. cp and cn rise from the pair drains over the rows' outer halves.
    pair_sizes $devices xm3c xm4c
    set sized [single_rows $devices xm3c 1 [dict create common {- L} a {- L} gate_a {- L}] 30.0]
    set half [lindex [lay::fet_row_extent [lindex $sized 0]] 0]
    set centre [lay::snap [expr {max($spine_load, $half + 0.5)}]]
    set rise [lay::snap [expr {$centre + $half / 2.0}]]
    set left [single_rows $devices xm3c 1 [dict create common [list $cp -$rise] a [list $outp $ol] \
        gate_a [list $gate_p L]] 30.0]
    set right [single_rows $devices xm4c 1 [dict create common [list $cn $rise] a [list $outn $spine_load] \
        gate_a [list $gate_n R]] 30.0]

    foreach row [pair_rows $devices xm3 xm4 1 1 [dict create common [list $s2 LR] a [list $dp -$rise] \
            b [list $dn $rise] gate_a [list $xp $xl] gate_b [list $xn $spine_feedback]]] {
        stack_fet $row
    }
    foreach one $left two $right {
        stack_beside $one $two $centre
    }
}

# ls_follower, pair first to meet the stage output
proc draw_follower {} {
    global devices spine_load wide_span
    set il -$spine_load
    lassign [terminals xm1] supply inp outp
    lassign [terminals xm2] - inn outn
    foreach row [pair_rows $devices xm1 xm2 1 2 [dict create common [list $supply LR] a [list $outp L] \
            b [list $outn R] gate_a [list $inp $il] gate_b [list $inn $spine_load]]] {
        stack_fet $row
    }
    lassign [terminals xm1t] - gate_a source
    lassign [terminals xm2t] - gate_b
    foreach row [pair_rows $devices xm1t xm2t 1 1 [dict create common [list $source LR] a [list $outp L] \
            b [list $outn R] gate_a [list $gate_a LR] gate_b [list $gate_b LR]] $wide_span] {
        stack_fet $row
    }
}

# xp/xn and the stage outputs run up over the rows, from their resistors
set stage [dict get $cells ch_stage]
lassign [lay::res_columns [dict create feedback [resistor $stage xrfp] upper [resistor $stage xr2p] \
    lower [resistor $stage xr1p]]] columns
set spine_feedback [lay::snap [lindex $columns 4]]
set spine_load [lay::snap [lindex $columns 3]]

load la_core

# the chain in the netlist's order. the lines of the tails and of the feedback
# followers are wider: each carries a stage's current, which would otherwise
# take tail headroom or add to rf.
set order {}
set signals {}
set late {}
set widths {}
foreach {tag cell nets} $chain {
    set devices [dict get $cells $cell]
    set wiring [dict create {*}[concat {*}[lmap port [dict get $ports $cell] local $nets {list $port $local}]]]
    switch $cell {
        ch_stage {
            draw_stage
            lappend order {*}[lmap local {xp xn} {net $local}]
            lappend signals {*}[lmap local {outp outn} {net $local}]
            lappend late {*}[lmap local {tp tn fp fn s1 s2} {net $local}]
            foreach local {s1 s2 fp fn tp tn} {
                dict set widths [net $local] 1.2
            }
            foreach local {xp xn} {
                dict set widths [net $local] 0.5
            }
            foreach local {outp outn} {
                dict set widths [net $local] 0.6
            }
            foreach local {cp cn} {
                dict set widths [net $local] 0.8
            }
        }
        ls_follower {
            draw_follower
            lappend signals {*}[lmap local {outp outn} {net $local}]
            foreach local {outp outn} {
                dict set widths [net $local] 1.6
            }
        }
        default {
            error "no drawing for $cell"
        }
    }
}
set order [concat $order $signals $late inp inn vbn vbl vbs]

# inputs at the bottom edge, outputs at the top
set reach [dict create {inp L} -1.0 {inn R} -1.0 {outp L} [expr {$cursor + 1.0}] {outn R} [expr {$cursor + 1.0}]]
lassign [lay::route [expr {$widest + 1.0}] $order $reach $widths] lines bottom top half

# labels clear of vias
foreach {net side} [list inp L inn R outp L outn R xp -$spine_feedback xn $spine_feedback vbn L vbl L vbs L] {
    lassign [dict get $lines [list $net $side]] column low high
    lay::pin $net metal3 $column [expr {$net in {outp outn} ? $high - 0.08 : $low + 0.08}]
}

# supplies fed at half height, the one place that the resistive extraction
# keeps for a port
set stacks [lay::straps $lines [expr {-$widest}] $widest $bottom $top]
set middle [expr {($bottom + $top) / 2.0}]
lay::pin vss metal5 0 $middle
lay::pin vdd metal4 0 [lay::on_strap 0 $middle]

select top cell
puts "la_core: [lay::snap [expr {2 * $half}]] um by [lay::snap [expr {$top - $bottom}]] um, $stacks supply stacks"
file mkdir [file join $root build layout]
gds write [file join $root build layout la_core.gds]
quit -noprompt

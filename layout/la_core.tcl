set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here rows.tcl]

set stage [lay::read_devices [file join $root spice ch_stage.spice]]
set follower [lay::read_devices [file join $root spice ls_follower.spice]]

# matched pair sizes; an odd nf is drawn as twice the fingers at half the
# width, so that every unit of two fingers shares its drain
proc pair_sizes {devices one two} {
    foreach key {model w l nf} {
        if {[lay::size $devices $one $key] != [lay::size $devices $two $key]} {
            error "$one and $two differ in $key"
        }
    }
    set nf [lay::size $devices $one nf]
    set fingers [expr {$nf % 2 ? 2 * $nf : $nf}]
    set width [lay::snap [expr {double([lay::size $devices $one w]) / $fingers}]]
    set model [lay::size $devices $one model]
    if {$width < 0.42} {
        error "$one: fingers of $width um have no model"
    }
    return [list $model $width [lay::size $devices $one l] [expr {$fingers / 2}]]
}

# rows of at most about 30 um; an even number of rows is cross-coupled
# (a then b, b then a), a common centroid with one meeting per row
proc pair_rows {devices one two mirror strips nets} {
    lassign [pair_sizes $devices $one $two] model width length units
    set pitch [expr {max($length, 0.185) + 0.3}]
    set most [expr {int(30.0 / $pitch)}]
    set count 1
    while {4 * (($units + $count - 1) / $count) + 2 > $most} {
        incr count
    }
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

# stacking

set cursor 0.0
set widest 0.0
set straps {}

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

proc stack_strap {net} {
    global cursor straps
    lappend straps $net [expr {$cursor + 1.8}]
    set cursor [expr {$cursor + 3.6}]
}

# ch_stage from the bottom: tails, sinks, followers, resistors, input pair,
# second pair. xp/xn and the output stay short; the nets that run far
# (tails, follower outputs, taps, inputs) are low impedance.
proc draw_stage {devices in out x tag} {
    global spine_feedback spine_load
    set xl -$spine_feedback
    set ol -$spine_load
    lassign $in inp inn
    lassign $out outp outn
    lassign $x xp xn
    foreach name {s1 s2 fp fn tp tn} {
        set $name $tag.$name
    }
    stack_strap vss
    foreach row [pair_rows $devices xm1t xm3t 0 0 [dict create common {vss LR} a [list $s1 LR] \
            b [list $s2 LR] gate_a {vbn LR} gate_b {vbn LR}]] {
        stack_fet $row
    }
    foreach row [pair_rows $devices xm5t xm6t 1 0 [dict create common {vss LR} a [list $fp L] \
            b [list $fn R] gate_a {vbn LR} gate_b {vbn LR}]] {
        stack_fet $row
    }
    foreach row [pair_rows $devices xm5 xm6 1 0 [dict create common {vdd LR} a [list $fp L] \
            b [list $fn R] gate_a [list $tp L] gate_b [list $tn R]]] {
        stack_fet $row
    }
    stack_strap vdd
    foreach {one two} {xrfp xrfn xr2p xr2n xr1p xr1n} {
        foreach key {w l} {
            if {[lay::size $devices $one $key] != [lay::size $devices $two $key]} {
                error "$one and $two differ in $key"
            }
        }
    }
    if {[lay::size $devices xrfp w] != [lay::size $devices xr2p w] \
            || [lay::size $devices xrfp w] != [lay::size $devices xr1p w]} {
        error "the load and feedback resistors differ in width"
    }
    stack_res [dict create width [lay::size $devices xrfp w] feedback [lay::size $devices xrfp l] \
        upper [lay::size $devices xr2p l] lower [lay::size $devices xr1p l] \
        nets [dict create top [list $xp $outp $outn $xn] top_sides [list $xl $ol $spine_load $spine_feedback] \
            feedback [list $fp $fn] \
            tap [list $tp $tn] supply vdd]]
    foreach row [pair_rows $devices xm1 xm2 1 1 [dict create common [list $s1 LR] a [list $xp $xl] \
            b [list $xn $spine_feedback] gate_a [list $inp L] gate_b [list $inn R]]] {
        stack_fet $row
    }
    foreach row [pair_rows $devices xm3 xm4 1 1 [dict create common [list $s2 LR] a [list $outp $ol] \
            b [list $outn $spine_load] gate_a [list $xp $xl] gate_b [list $xn $spine_feedback]]] {
        stack_fet $row
    }
}

# ls_follower, pair first to meet the stage output
proc draw_follower {devices in out} {
    global spine_load
    set il -$spine_load
    lassign $in inp inn
    lassign $out outp outn
    stack_strap vdd
    foreach row [pair_rows $devices xm1 xm2 1 0 [dict create common {vdd LR} a [list $outp L] \
            b [list $outn R] gate_a [list $inp $il] gate_b [list $inn $spine_load]]] {
        stack_fet $row
    }
    foreach row [pair_rows $devices xm1t xm2t 1 0 [dict create common {vss LR} a [list $outp L] \
            b [list $outn R] gate_a {vbn LR} gate_b {vbn LR}]] {
        stack_fet $row
    }
}

# xp/xn and the stage outputs run up over the rows, from their resistors
set pitch [lay::res_pitch [lay::size $stage xrfp w]]
set spine_feedback [lay::snap [expr {1.5 * $pitch}]]
set spine_load [lay::snap [expr {0.5 * $pitch}]]

load la_core

set order {xp xn x2p x2n x3p x3n s1p s1n s2p s2n s3p s3n}
set in {inp inn}
foreach index {1 2 3} {
    set x [expr {$index == 1 ? {xp xn} : [list x${index}p x${index}n]}]
    set out [list s${index}p s${index}n]
    draw_stage $stage $in $out $x xs$index
    set in [expr {$index == 3 ? {outp outn} : [list f${index}p f${index}n]}]
    draw_follower $follower $out $in
    lappend order {*}$in xs$index.tp xs$index.tn xs$index.fp xs$index.fn xs$index.s1 xs$index.s2
}
stack_strap vss
lappend order inp inn vbn

# inputs at the bottom edge, outputs at the top
set reach [dict create {inp L} -1.0 {inn R} -1.0 {outp L} [expr {$cursor + 1.0}] {outn R} [expr {$cursor + 1.0}]]
lassign [lay::route [expr {$widest + 1.0}] $order $reach] lines bottom top half
foreach {net y} $straps {
    lay::strap $lines $net $y
}

# labels clear of vias
foreach {net side} [list inp L inn R outp L outn R xp -$spine_feedback xn $spine_feedback \
        vbn L vdd L vss L] {
    lassign [dict get $lines [list $net $side]] column low high
    lay::pin $net metal3 $column [expr {$net in {outp outn} ? $high - 0.08 : $low + 0.08}]
}

select top cell
puts "la_core: [lay::snap [expr {2 * $half}]] um by [lay::snap [expr {$top - $bottom}]] um"
file mkdir [file join $root build layout]
gds write [file join $root build layout la_core.gds]
quit -noprompt

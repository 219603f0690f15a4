namespace eval lay {
    variable tracks {}
    variable risers {}
    variable cells {}
    variable top la_core
}

# netlist sizes and nets

proc lay::read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [string tolower [lindex [split $line ";"] 0]]]
        if {$line ne "" && ![string match {[*]*} $line]} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    return $lines
}

# each device's model, w, l, nf and nets, in the order of its subcircuit's line
proc lay::read_devices {path} {
    set found [dict create]
    foreach words [read_lines $path] {
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set at [lsearch -glob $words sky130_fd_pr__*]
        if {$at < 0} {
            continue
        }
        set sizes [dict create model [string range [lindex $words $at] 14 end] nf 1 \
            nets [lrange $words 1 [expr {$at - 1}]]]
        foreach word [lrange $words [expr {$at + 1}] end] {
            if {[regexp {^(w|l|nf)=([0-9.e+-]+)$} $word -> key value]} {
                dict set sizes $key $value
            }
        }
        dict set found [lindex $words 0] $sizes
    }
    return $found
}

# ports of every subcircuit, and the instances of one: {name cell nets} in order
proc lay::read_ports {paths} {
    set ports [dict create]
    foreach path $paths {
        foreach words [read_lines $path] {
            if {[lindex $words 0] eq ".subckt"} {
                dict set ports [lindex $words 1] [lrange $words 2 end]
            }
        }
    }
    return $ports
}

proc lay::read_instances {path cell} {
    set inside 0
    set found {}
    foreach words [read_lines $path] {
        switch -glob -- [lindex $words 0] {
            .subckt {set inside [expr {[lindex $words 1] eq $cell}]}
            .ends {set inside 0}
            x* {
                if {$inside && [lsearch -glob $words sky130_fd_pr__*] < 0} {
                    lappend found [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]
                }
            }
        }
    }
    return $found
}

proc lay::size {devices name key} {
    if {![dict exists $devices $name $key]} {
        error "no $key for $name in the netlist"
    }
    return [dict get $devices $name $key]
}

# geometry, in um on the 5 nm grid

proc lay::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# magic's contact types hold the cut and its narrowest enclosure, so the
# metals are grown past them for the wider enclosure on one pair of sides
proc lay::via {type x1 y1 x2 y2} {
    set stack {
        mcon {locali 0.0 metal1 0.06}
        via1 {metal1 0.03 metal2 0.03}
        via2 {metal2 0.045 metal3 0.03}
        via3 {metal3 0.03 metal4 0.03}
        via4 {metal4 0.0 metal5 0.12}
    }
    foreach {layer grow} [dict get $stack $type] {
        rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# the centre goes on the grid first. centred half a step off it, the two
# edges of a least-size via can round towards each other, and magic writes
# no cut for a via 5 nm under its least size
proc lay::via_at {type x y {width 0} {height 0}} {
    set x [snap $x]
    set y [snap $y]
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set hw [expr {max($width, $least) / 2.0}]
    set hh [expr {max($height, $least) / 2.0}]
    via $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc lay::place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    return [getcell $cell child 0 0]
}

# a metal2 track, joined later to the lines of its net
proc lay::track {net sides y height x1 x2} {
    variable tracks
    lappend tracks [list $net $sides $y $height $x1 $x2]
}

# a supply track that the straps above reach through stacked vias
proc lay::riser {net y height x1 x2} {
    variable risers
    lappend risers [list $net $y $height $x1 $x2]
}

# unit order

# a pattern has one letter per unit of two fingers. mirrored rows put b where
# the mirror image of a is, common rows are symmetric. equal centroids come
# first, then the mirror, then the fewest places where a meets b, since magic
# puts about 0.45 ff between the two gates at each.
proc lay::pattern {units mirror} {
    variable patterns
    if {[info exists patterns($units,$mirror)]} {
        return $patterns($units,$mirror)
    }
    set best {}
    set cost inf
    for {set code 0} {$code < (1 << $units)} {incr code} {
        set half {}
        for {set bit 0} {$bit < $units} {incr bit} {
            lappend half [expr {($code >> $bit) & 1 ? "b" : "a"}]
        }
        set swapped [string map {a b b a} $half]
        foreach {order mirrored} [list \
                [concat $half [lreverse $swapped]] 1 [concat $half [lreverse $half]] 0] {
            set sum(a) 0.0
            set sum(b) 0.0
            set count(a) 0
            set count(b) 0
            set meets 0
            set last {}
            set index 0
            foreach unit $order {
                set sum($unit) [expr {$sum($unit) + $index}]
                incr count($unit)
                if {$last ne {} && $unit ne $last} {
                    incr meets
                }
                set last $unit
                incr index
            }
            if {$count(a) != $units} {
                continue
            }
            set offset [expr {abs($sum(a) - $sum(b)) / $units}]
            set score [expr {1000 * $offset + 100 * ($mirrored != $mirror) + $meets}]
            if {$score < $cost} {
                set cost $score
                set best $order
            }
        }
    }
    set patterns($units,$mirror) $best
    return $best
}

# transistor rows

proc lay::fet_cell {model width length fingers strips} {
    variable cells
    set key [list $model $width $length $fingers $strips]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf $fingers
    dict set params guard 1
    dict set params viagl 100
    dict set params viagr 100

    # full metal1 strips over the common regions (strips 1) or over every
    # region (strips 2). a pair drain gets metal1 only under its track, since
    # full strips put about 20 ff on it. sources need them, where resistance
    # would cost gm or a tail's current, and so do the tails' drains, whose
    # local interconnect took several mV of headroom.
    dict set params viadrn [expr {$strips > 1 ? 100 : 0}]
    dict set params viasrc [expr {$strips ? 100 : 0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
    load $lay::top
    set bbox [cellname list property $cell FIXED_BBOX]
    set ringx [magic::i2u [lindex $bbox 2]]
    set ringy [magic::i2u [lindex $bbox 3]]

    # pitch from the ring, which is nf pitches plus contact, surround and tap space
    set rules $sky130::ruleset
    set ends [expr {2 * [dict get $rules contact_size] + 4 * [dict get $rules diff_surround] \
        + 2 * [dict get $rules diff_spacing]}]
    set pitch [snap [expr {(2 * $ringx - $ends) / $fingers}]]
    set found [dict create cell $cell pitch $pitch ringx $ringx ringy $ringy]
    dict set cells $key $found
    return $found
}

# one diffusion holds units of one or two devices between two dummies. the
# regions between units carry the common net and each unit's middle region its
# own. the dummies are on the common net with all three terminals, so lvs drops
# them. a row is a dict of model width length order strips, and {net sides}
# for common a gate_a, and b gate_b where order holds b.
proc lay::fet_row_fingers {row} {
    return [expr {2 * [llength [dict get $row order]] + 2}]
}

proc lay::fet_row_extent {row} {
    set fingers [fet_row_fingers $row]
    set geometry [fet_cell [dict get $row model] [dict get $row width] [dict get $row length] $fingers \
        [dict get $row strips]]
    set ringy [dict get $geometry ringy]
    set split [expr {[dict get $row length] < 0.26}]
    set gates [row_gates $row]
    set above [expr {$ringy + 1.2 * [llength $gates]}]
    set below [expr {$split ? $above : $ringy + 0.4}]
    return [list [dict get $geometry ringx] $below $above]
}

proc lay::row_gates {row} {
    set gates {}
    foreach key {gate_a gate_b} {
        if {[dict exists $row $key]} {
            lappend gates [lindex [dict get $row $key] 0]
        }
    }
    return [lsort -unique $gates]
}

proc lay::fet_row {row x y} {
    set width [dict get $row width]
    set length [dict get $row length]
    set order [dict get $row order]
    set fingers [fet_row_fingers $row]
    set strips [dict get $row strips]
    set geometry [fet_cell [dict get $row model] $width $length $fingers $strips]
    set pitch [dict get $geometry pitch]
    set ringx [dict get $geometry ringx]
    set ringy [dict get $geometry ringy]
    place [dict get $geometry cell] $x $y

    # net of each region and each gate
    set common [lindex [dict get $row common] 0]
    set regions [list $common $common]
    set gates [list {}]
    foreach unit $order {
        lappend regions [lindex [dict get $row $unit] 0] $common
        set gate [lindex [dict get $row gate_$unit] 0]
        lappend gates $gate $gate
    }
    lappend regions $common
    lappend gates {}
    set sides [dict create]
    foreach key {common a b gate_a gate_b} {
        if {[dict exists $row $key]} {
            lassign [dict get $row $key] net side
            dict set sides $net $side
        }
    }

    # region tracks: a, common, b
    set common_height [snap [expr {min($width - 2.1, 2.0)}]]
    if {$common_height < 0.3} {
        error "fingers of $width um are too narrow for three tracks"
    }
    # 0.8 um where the fingers allow, for two vias a column and at the lines.
    # a row marked light keeps 0.4 um, as its drains load a high-impedance net
    set own [expr {$width / 2.0 - 1.15 - $common_height / 2.0 >= 0.3 && ![dict exists $row light] ? 0.8 : 0.4}]
    set levels [dict create \
        [lindex [dict get $row a] 0] [list [expr {$y + $width / 2.0 - 0.35 - $own / 2.0}] $own] \
        $common [list $y $common_height]]
    if {[dict exists $row b]} {
        dict set levels [lindex [dict get $row b] 0] [list [expr {$y - $width / 2.0 + 0.35 + $own / 2.0}] $own]
    }
    set first [expr {$x - $fingers / 2.0 * $pitch}]
    set last [expr {$first + $fingers * $pitch}]

    # outer regions, which the kit contacts itself where every region has strips
    foreach column [list $first $last] {
        rect metal1 [expr {$column - 0.115}] [expr {$y - $width / 2.0}] \
            [expr {$column + 0.115}] [expr {$y + $width / 2.0}]
        if {$strips < 2} {
            via mcon [expr {$column - 0.085}] [expr {$y - $width / 2.0 + 0.1}] \
                [expr {$column + 0.085}] [expr {$y + $width / 2.0 - 0.1}]
        }
    }
    dict for {net level} $levels {
        lassign $level level height
        set low [expr {$level - $height / 2.0 + 0.03}]
        set high [expr {$level + $height / 2.0 - 0.03}]
        set xs {}
        for {set index 0} {$index <= $fingers} {incr index} {
            if {[lindex $regions $index] ne $net} {
                continue
            }
            set column [expr {$first + $index * $pitch}]
            lappend xs $column
            if {($index % 2 == 0 ? $strips < 2 : !$strips) && $index > 0 && $index < $fingers} {
                via mcon [expr {$column - 0.085}] $low [expr {$column + 0.085}] $high
            }
            rect metal1 [expr {$column - 0.16}] $low [expr {$column + 0.16}] $high
            via via1 [expr {$column - 0.13}] $low [expr {$column + 0.13}] $high
        }
        track $net [dict get $sides $net] $level $height \
            [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
        if {$net in {vdd vss}} {
            riser $net $level $height [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
        }
    }

    # dummy gates to the outer regions
    set split [expr {$length < 0.26}]
    set pad [expr {$width / 2.0 + 0.275}]
    set reach [expr {$pitch - 0.255}]
    set left [expr {$split ? -1 : 1}]
    set right [expr {($fingers - 1) % 2 == 1 || !$split ? 1 : -1}]
    foreach column [list $first $last] side {1 -1} end [list $left $right] {
        rect metal1 [expr {$column - $side * 0.115}] [expr {$y + $end * ($width / 2.0 - 0.2)}] \
            [expr {$column + $side * $reach}] [expr {$y + $end * ($pad + 0.115)}]
    }

    # gates to tracks above, and below where the kit alternates the contacts;
    # the two nets are 0.9 um apart, as coupling between sides counts twice
    set nets(1) [row_gates $row]
    set nets(-1) [lreverse $nets(1)]
    foreach direction {1 -1} {
        if {$direction == -1 && !$split} {
            continue
        }
        set index 0
        foreach net $nets($direction) {
            set level [expr {$y + $direction * ($ringy + 0.75 + 1.2 * $index)}]
            set xs {}
            for {set finger 1} {$finger < $fingers - 1} {incr finger} {
                if {[lindex $gates $finger] ne $net} {
                    continue
                }
                if {$split && ($finger % 2 == 1) != ($direction == 1)} {
                    continue
                }
                set column [expr {$first + ($finger + 0.5) * $pitch}]
                lappend xs $column
                rect metal1 [expr {$column - 0.115}] [expr {$y + $direction * ($pad - 0.1)}] \
                    [expr {$column + 0.115}] [expr {$level + $direction * 0.16}]
                via_at via1 $column $level
            }
            track $net [dict get $sides $net] $level 0.4 \
                [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
            incr index
        }
    }

    # the kit contacts a short gate at one end only, top and bottom in turn.
    # a poly bar at each end joins the two fingers of a unit, so that every
    # finger is fed from both ends, which halves its gate resistance
    if {$split} {
        set inner [expr {$width / 2.0 + 0.13}]
        set outer [expr {$width / 2.0 + 0.44}]
        for {set finger 1} {$finger < $fingers - 2} {incr finger 2} {
            if {[lindex $gates $finger] ne [lindex $gates [expr {$finger + 1}]]} {
                error "fingers $finger and [expr {$finger + 1}] of a unit have different gates"
            }
            set one [expr {$first + ($finger + 0.5) * $pitch - $length / 2.0}]
            set two [expr {$first + ($finger + 1.5) * $pitch + $length / 2.0}]
            foreach direction {1 -1} {
                rect poly $one [expr {$y + $direction * $inner}] $two [expr {$y + $direction * $outer}]
            }
        }
    }

    # ring to vss
    foreach end {1 -1} {
        set tie [expr {$y + $end * ($width / 2.0 + 0.185)}]
        foreach side {-1 1} name {L R} {
            via_at via1 [expr {$x + $side * $ringx}] $tie
            track vss $name $tie 0.4 [expr {$x + $side * $ringx - 0.16}] [expr {$x + $side * $ringx + 0.16}]
        }
    }
}

# resistor row

proc lay::res_cell {width length} {
    variable cells
    set key [list res $width $length]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set params [sky130::sky130_fd_pr__res_generic_po_defaults]
    dict set params w $width
    dict set params l $length
    dict set params guard 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po {*}$params]
    load $cell
    select top cell
    set half [magic::i2u [lindex [box values] 3]]
    load $lay::top
    set found [dict create cell $cell half $half]
    dict set cells $key $found
    return $found
}

# substrate ring with metal1 on its sides only, so wires leave over top and bottom
proc lay::tap_ring {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sky130::subconn_guard_draw
    foreach column [list $x1 $x2] {
        via mcon [expr {$column - 0.085}] [expr {$y1 + 0.3}] [expr {$column + 0.085}] [expr {$y2 - 0.3}]
    }
}

# resistors: dummy, rf, r2 over r1, r2 over r1, rf, dummy. a row holds
# {width body} for feedback, upper and lower, with the body as drawn, and nets.
proc lay::res_row_extent {row} {
    lassign [res_row_geometry $row] columns widths bottom
    return [list [expr {[lindex $columns end] + [lindex $widths end] / 2.0 + 0.7}] [expr {-$bottom + 1.1}] 3.0]
}

# column centres, 0.8 um apart at the edges, and their widths
proc lay::res_columns {row} {
    set outer [lindex [dict get $row feedback] 0]
    set inner [expr {max([lindex [dict get $row upper] 0], [lindex [dict get $row lower] 0])}]
    set centres {}
    set edge 0.4
    foreach width [list $inner $outer $outer] {
        lappend centres [expr {$edge + $width / 2.0}]
        set edge [expr {$edge + $width + 0.8}]
    }
    set columns [concat [lmap centre [lreverse $centres] {expr {-$centre}}] $centres]
    return [list $columns [list $outer $outer $inner $inner $outer $outer]]
}

proc lay::res_row_geometry {row} {
    lassign [res_columns $row] columns widths
    foreach part {feedback upper lower} {
        set half($part) [dict get [res_cell {*}[dict get $row $part]] half]
    }
    set bottom [expr {-max(2 * $half(feedback), 2 * $half(upper) + 0.4 + 2 * $half(lower))}]
    return [list $columns $widths $bottom $half(feedback) $half(upper) $half(lower)]
}

proc lay::res_row {row x top} {
    lassign [res_row_geometry $row] columns widths bottom feedback upper lower
    set columns [lmap column $columns {expr {$x + $column}}]
    set nets [dict get $row nets]
    lassign [dict get $row feedback] widthf
    lassign [dict get $row upper] widthu bodyu
    lassign [dict get $row lower] widthl bodyl
    set headu [expr {$upper - $bodyu / 2.0}]
    set headl [expr {$lower - $bodyl / 2.0}]
    set cellf [dict get [res_cell {*}[dict get $row feedback]] cell]
    set cellu [dict get [res_cell {*}[dict get $row upper]] cell]
    set celll [dict get [res_cell {*}[dict get $row lower]] cell]

    # columns
    foreach index {0 1 4 5} {
        place $cellf [lindex $columns $index] [expr {$top - $feedback}]
    }
    set joint [expr {$top - 2 * $upper - 0.2}]
    set narrow [expr {min($widthu, $widthl)}]
    foreach index {2 3} {
        place $cellu [lindex $columns $index] [expr {$top - $upper}]
        place $celll [lindex $columns $index] [expr {$joint - 0.2 - $lower}]
        rect metal1 [expr {[lindex $columns $index] - $narrow / 2.0 + 0.05}] [expr {$joint - 0.5}] \
            [expr {[lindex $columns $index] + $narrow / 2.0 - 0.05}] [expr {$joint + 0.5}]
    }

    # ring and dummies
    set ringx [expr {[lindex $columns end] - $x + $widthf / 2.0 + 0.7}]
    set ringbottom [expr {$top + $bottom - 0.7}]
    tap_ring [expr {$x - $ringx}] $ringbottom [expr {$x + $ringx}] [expr {$top + 0.6}]
    foreach index {0 5} side {-1 1} {
        set column [lindex $columns $index]
        foreach level [list [expr {$top - 0.6}] [expr {$top - 2 * $feedback + 0.6}]] {
            rect metal1 [expr {$column - $side * ($widthf / 2.0 - 0.05)}] [expr {$level - 0.25}] \
                [expr {$x + $side * ($ringx + 0.145)}] [expr {$level + 0.25}]
        }
    }
    foreach side {-1 1} name {L R} {
        via_at via1 [expr {$x + $side * $ringx}] [expr {$top - 0.6}]
        track vss $name [expr {$top - 0.6}] 0.4 [expr {$x + $side * $ringx - 0.16}] [expr {$x + $side * $ringx + 0.16}]
    }

    # top heads; rf and r2 carry the stage's currents, so their heads leave
    # through vias across the contact onto tracks 0.8 um tall
    foreach index {1 2 3 4} net [dict get $nets top] level {1 0 0 1} side [dict get $nets top_sides] \
            width [list $widthf $widthu $widthu $widthf] {
        set column [lindex $columns $index]
        set y [expr {$top + 1.35 + 1.2 * $level}]
        set half [expr {$width / 2.0 - 0.2}]
        rect metal1 [expr {$column - $half}] [expr {$top - 0.6}] [expr {$column + $half}] [expr {$y + 0.36}]
        via_at via1 $column $y [expr {2 * $half}] 0.6
        track $net $side $y 0.8 [expr {$column - $half - 0.03}] [expr {$column + $half + 0.03}]
    }

    # feedback bottoms and load taps
    set feedbacky [expr {$top - 2 * $feedback + 0.8}]
    set low [expr {$joint - 0.2 - $headl + 0.35}]
    set high [expr {$joint + 0.2 + $headu - 0.35}]
    set tapy [expr {abs($high - $feedbacky) > abs($low - $feedbacky) ? $high : $low}]
    if {abs($tapy - $feedbacky) < 1.0} {
        error "feedback and load taps collide at [snap $tapy] um"
    }
    set half [expr {$widthf / 2.0 - 0.2}]
    foreach index {1 4} net [dict get $nets feedback] side [dict get $nets feedback_sides] {
        via_at via1 [lindex $columns $index] $feedbacky [expr {2 * $half}] 0.6
        track $net $side $feedbacky 0.8 [expr {[lindex $columns $index] - $half - 0.03}] \
            [expr {[lindex $columns $index] + $half + 0.03}]
    }
    # the taps feed the follower gates, so they leave as wide as the feedback
    set half [expr {$narrow / 2.0 - 0.2}]
    foreach index {2 3} net [dict get $nets tap] side [dict get $nets tap_sides] {
        via_at via1 [lindex $columns $index] $tapy [expr {2 * $half}] 0.6
        track $net $side $tapy 0.8 [expr {[lindex $columns $index] - $half - 0.03}] \
            [expr {[lindex $columns $index] + $half + 0.03}]
    }

    # loads to vdd, on a track as tall as the contact allows
    set supply [expr {$joint - 0.2 - 2 * $lower + 1.0}]
    if {abs($supply - $feedbacky) < 1.1} {
        error "feedback tap and supply collide at [snap $supply] um"
    }
    set half [expr {$widthl / 2.0 - 0.2}]
    foreach index {2 3} {
        via_at via1 [lindex $columns $index] $supply [expr {2 * $half}] 0.8
    }
    set left [expr {[lindex $columns 2] - $half - 0.03}]
    set right [expr {[lindex $columns 3] + $half + 0.03}]
    track [dict get $nets supply] LR $supply 1.0 $left $right
    riser [dict get $nets supply] $supply 1.0 $left $right
}

# channels

# each track runs on metal2 to a metal3 line of its net at the left (L),
# right (R) or both (LR) sides, or at a given x over the rows. lines share
# slots where their spans allow, nearest first in the order given. vdd and
# vss get the two outer lines.
proc lay::route {inner order reach {widths {}}} {
    variable tracks
    set spans [dict create]
    foreach entry $tracks {
        lassign $entry net sides y height
        foreach side [split [string map {LR "L R"} $sides]] {
            dict lappend spans [list $net $side] [expr {$y - $height / 2.0}] [expr {$y + $height / 2.0}]
        }
    }
    dict for {key ys} $reach {
        foreach y $ys {
            dict lappend spans $key $y $y
        }
    }
    set keys [lsort -command [list lay::by_order $order] [dict keys $spans]]

    # slots first, then their places, each slot as wide as its widest line on either side
    set slots [dict create L {} R {}]
    set lines [dict create]
    set placed {}
    set slot_widths {}
    foreach key $keys {
        lassign $key net side
        if {$net in {vdd vss}} {
            continue
        }
        set ys [dict get $spans $key]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.4}]
        if {[string is double -strict $side]} {
            dict set lines $key [list $side $low $high $width]
            rect metal3 [expr {$side - $width / 2.0}] $low [expr {$side + $width / 2.0}] $high
            continue
        }
        set taken [dict get $slots $side]
        set slot 0
        while 1 {
            set free 1
            foreach {used from to} $taken {
                if {$used == $slot && $low < $to + 0.6 && $high > $from - 0.6} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr slot
        }
        dict lappend slots $side $slot $low $high
        while {[llength $slot_widths] <= $slot} {
            lappend slot_widths 0.4
        }
        lset slot_widths $slot [expr {max([lindex $slot_widths $slot], $width)}]
        lappend placed $key $slot $low $high $width
    }
    set centres {}
    set edge [expr {$inner - 0.2}]
    foreach width $slot_widths {
        lappend centres [expr {$edge + $width / 2.0}]
        set edge [expr {$edge + $width + 0.8}]
    }
    foreach {key slot low high width} $placed {
        set sign [expr {[lindex $key 1] eq "L" ? -1 : 1}]
        set column [expr {$sign * [lindex $centres $slot]}]
        dict set lines $key [list $column $low $high $width]
        rect metal3 [expr {$column - $width / 2.0}] $low [expr {$column + $width / 2.0}] $high
    }

    # supply lines
    set levels [lmap entry $tracks {lindex $entry 2}]
    dict for {key ys} $reach {
        lappend levels {*}$ys
    }
    set bottom [expr {[tcl::mathfunc::min {*}$levels] - 3}]
    set top [expr {[tcl::mathfunc::max {*}$levels] + 3}]
    set outside [expr {$edge + 0.2}]
    foreach net {vdd vss} start [list $outside [expr {$outside + 3.4}]] {
        foreach side {L R} sign {-1 1} {
            set column [expr {$sign * ($start + 1.5)}]
            dict set lines [list $net $side] [list $column $bottom $top 3.0]
            rect metal3 [expr {$column - 1.5}] $bottom [expr {$column + 1.5}] $top
        }
    }

    # tracks to lines
    foreach entry $tracks {
        lassign $entry net sides y height x1 x2
        set ends {}
        foreach side [split [string map {LR "L R"} $sides]] {
            lassign [dict get $lines [list $net $side]] column - - width
            set wide [expr {$net in {vdd vss} ? 2.6 : max(0.28, $width - 0.12)}]
            lappend ends $column
            via_at via2 $column $y $wide [expr {max(0.28, $height - 0.1)}]
        }
        set left [expr {min($x1, [tcl::mathfunc::min {*}$ends] - $wide / 2.0 - 0.1)}]
        set right [expr {max($x2, [tcl::mathfunc::max {*}$ends] + $wide / 2.0 + 0.1)}]
        rect metal2 $left [expr {$y - $height / 2.0}] $right [expr {$y + $height / 2.0}]
    }
    return [list $lines $bottom $top [expr {$outside + 6.4}]]
}

proc lay::by_order {order one two} {
    set first [lsearch -exact $order [lindex $one 0]]
    set second [lsearch -exact $order [lindex $two 0]]
    if {$first < 0} {set first [llength $order]}
    if {$second < 0} {set second [llength $order]}
    if {$first != $second} {
        return [expr {$first - $second}]
    }
    return [string compare $one $two]
}

# supply straps over the rows, vdd on metal4 and vss on metal5, with stacked
# vias down to every supply track. metal4 clears the signal lines on metal3,
# where it would add about 0.08 ff/um2.
proc lay::straps {lines left right bottom top} {
    variable risers
    variable holes {}
    set signals {}
    dict for {key line} $lines {
        lassign $line column low high width
        if {[lindex $key 0] ni {vdd vss} && $column + $width / 2.0 > $left && $column - $width / 2.0 < $right} {
            lappend signals [list $column $low $high $width]
        }
    }
    rect metal4 $left $bottom $right $top
    rect metal5 $left $bottom $right $top
    foreach signal $signals {
        lassign $signal column low high width
        hole [expr {$column - $width / 2.0 - 0.6}] $low [expr {$column + $width / 2.0 + 0.6}] $high
    }

    # stacks 3 um wide, spread evenly over each track and clear of the signal lines
    set stacks {}
    foreach riser $risers {
        lassign $riser net y height x1 x2
        set x1 [expr {max($x1 + 1.5, $left + 2.6)}]
        set x2 [expr {min($x2 - 1.5, $right - 2.6)}]
        set tall [expr {max($height - 0.1, 1.18)}]
        set count [expr {max(1, int(($x2 - $x1) / 5.0) + 1)}]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$count == 1 ? ($x1 + $x2) / 2.0 : $x1 + $index * ($x2 - $x1) / ($count - 1)}]
            set clear 1
            foreach signal $signals {
                lassign $signal column low high width
                if {abs($x - $column) < 3.0 + $width / 2.0 && $y - $tall / 2.0 - 1.0 < $high && $y + $tall / 2.0 + 1.0 > $low} {
                    set clear 0
                }
            }
            if {$clear} {
                lappend stacks [list $net $x $y $height $tall]
                if {$net eq "vss"} {
                    hole [expr {$x - 2.0}] [expr {$y - $tall / 2.0 - 0.5}] [expr {$x + 2.0}] [expr {$y + $tall / 2.0 + 0.5}]
                }
            }
        }
    }
    foreach stack $stacks {
        lassign $stack net x y height tall
        set low [expr {$y - $height / 2.0 + 0.05}]
        set high [expr {$y + $height / 2.0 - 0.05}]
        via via2 [expr {$x - 1.5}] $low [expr {$x + 1.5}] $high
        via via3 [expr {$x - 1.5}] $low [expr {$x + 1.5}] $high
        if {$net eq "vss"} {
            via via4 [expr {$x - 1.5}] [expr {$y - $tall / 2.0}] [expr {$x + 1.5}] [expr {$y + $tall / 2.0}]
        }
    }
    return [llength $stacks]
}

proc lay::hole {x1 y1 x2 y2} {
    variable holes
    lappend holes [list $x1 $y1 $x2 $y2]
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    erase metal4
}

# the point nearest (x, y) on the metal4 strap, upwards or downwards
proc lay::on_strap {x y} {
    variable holes
    for {set step 0} {$step < 1000} {incr step} {
        set at [expr {$y + ($step % 2 ? 1 : -1) * 0.5 * (($step + 1) / 2)}]
        set free 1
        foreach hole $holes {
            lassign $hole x1 y1 x2 y2
            if {$x > $x1 - 0.3 && $x < $x2 + 0.3 && $at > $y1 - 0.3 && $at < $y2 + 0.3} {
                set free 0
            }
        }
        if {$free} {
            return $at
        }
    }
    error "no free metal4 near $x $y"
}

proc lay::pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

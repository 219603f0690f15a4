#!/usr/bin/env tclsh

namespace eval stage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sheet 48.2
    variable width_loss 0.056
    variable grid 0.005
    variable resistors {xr1p xr1n xr2p xr2n xrfp xrfn}
    variable defaults [dict create \
        i0 0.94m devices {} ratios {0.5 0.75 1 1.5 2 3 4 5 6 8} band 2g drop Inf \
        vdd 1.8 cm 1.1 load 20f ibias 100u corner tt \
        cell spice/ch_stage.spice bias spice/la_bias.spice work build/stage \
        simulate yes]
}

# Stage gain and its inverse for Rf, from the small-signal half circuit of
# ch_stage: the input pair (gm1, go1) drives xp, whose only load is Rf back to
# the follower, the second pair (gm2, go2) drives R1 + R2, and the follower
# takes the tap at R1/(R1 + R2) with gain af and output resistance rs. After
# 'Design of a 0.13 um SiGe Limiting Amplifier with 14.6 THz
# Gain-Bandwidth-Product', section 3, equations 4 and 7 to 9, with MOS
# figures in place of the bipolar ones, and with the follower's gain and
# output resistance and the pairs' output conductance kept:
#   Z  = (R1 + R2) || 1/go2,  k = R1 / (R1 + R2),  Rt = Rf + rs
#   G  = gm1 gm2 Z Rt / (1 + go1 Rt + af k gm2 Z)
#   Rf = G (1 + af k gm2 Z) / (gm1 gm2 Z - G go1) - rs
# with R1 and R2 set by the swing, Vsw = 2 (R1 + R2) I0. The paper's factor
# 1 + gm Rf comes out as gm1 Rt in this half circuit.
proc stage::output_load {ratio r1 devices} {
    expr {1.0 / (1.0 / ((1.0 + $ratio) * $r1) + [dict get $devices go2])}
}

proc stage::gain {ratio r1 rf devices} {
    dict with devices {}
    set z [output_load $ratio $r1 $devices]
    set total [expr {$rf + $rs}]
    expr {$gm1 * $gm2 * $z * $total / (1.0 + $go1 * $total + $af * $gm2 * $z / (1.0 + $ratio))}
}

proc stage::loads {swing i0 ratio} {
    set r1 [expr {$swing / (2.0 * $i0 * (1.0 + $ratio))}]
    list $r1 [expr {$ratio * $r1}]
}

# Rf is Inf where the pair's own output conductance caps the gain below G
proc stage::feedback {gain swing i0 ratio devices} {
    dict with devices {}
    lassign [loads $swing $i0 $ratio] r1
    set z [output_load $ratio $r1 $devices]
    set denominator [expr {$gm1 * $gm2 * $z - $gain * $go1}]
    if {$denominator <= 0} {
        return Inf
    }
    expr {$gain * (1.0 + $af * $gm2 * $z / (1.0 + $ratio)) / $denominator - $rs}
}

# One dict per ratio. A set whose Rf is not positive, or whose R1 and Rf drop
# more than the stack can spare, gets the reason in skip and is neither
# predicted nor simulated.
proc stage::solve {gain swing i0 devices ratios {drop Inf}} {
    set sets {}
    foreach ratio $ratios {
        lassign [loads $swing $i0 $ratio] r1 r2
        set rf [feedback $gain $swing $i0 $ratio $devices]
        set entry [dict create ratio $ratio r1 $r1 r2 $r2 rf $rf]
        if {!($rf > 0) || $rf == Inf} {
            dict set entry skip [format "Rf %.1f ohm is not physical" $rf]
        } elseif {($r1 + $rf) * $i0 / 2.0 > $drop} {
            dict set entry skip [format "R1 and Rf drop %.3f V, over the %.3f V the stack spares" \
                [expr {($r1 + $rf) * $i0 / 2.0}] $drop]
        } else {
            dict set entry predicted [gain $ratio $r1 $rf $devices]
        }
        lappend sets $entry
    }
    return $sets
}

# The flattest set has the smallest group delay variation. Sets without a
# simulated one are passed over, and an exact tie keeps the lowest ratio.
proc stage::flattest {sets} {
    set best {}
    foreach entry $sets {
        if {![dict exists $entry gdv]} continue
        if {$best eq ""
            || [dict get $entry gdv] < [dict get $best gdv]
            || ([dict get $entry gdv] == [dict get $best gdv]
                && [dict get $entry ratio] < [dict get $best ratio])} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "no set has a simulated group delay"
    }
    return $best
}

# kit poly resistor, 48.2 ohm per square less 0.056 um of width, snapped
# to the 5 nm grid so the set can be drawn as simulated
proc stage::length {resistance width} {
    variable sheet
    variable width_loss
    variable grid
    set exact [expr {$resistance * ($width - $width_loss) / $sheet}]
    expr {round($exact / $grid) * $grid}
}

# Low-frequency gain, -3 dB bandwidth and group delay variation of one
# response, from frequencies and complex values. The group delay is the
# phase slope between neighbouring points, taken from the first point up to
# the band edge. The bandwidth is "" when the gain never falls 3 dB.
proc stage::response {frequencies reals imaginaries band} {
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous 0.0
    foreach re $reals im $imaginaries {
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re)}]
        while {$phase - $previous > $pi} {
            set phase [expr {$phase - 2 * $pi}]
        }
        while {$phase - $previous < -$pi} {
            set phase [expr {$phase + 2 * $pi}]
        }
        lappend phases $phase
        set previous $phase
    }

    set low [lindex $magnitudes 0]
    set cut [expr {$low / sqrt(2.0)}]
    set bandwidth ""
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set m1 [lindex $magnitudes $i]
        if {$m1 < $cut} {
            set m0 [lindex $magnitudes $i-1]
            set f0 [lindex $frequencies $i-1]
            set f1 [lindex $frequencies $i]
            set share [expr {(20 * log10($m0 / $cut)) / (20 * log10($m0 / $m1))}]
            set bandwidth [expr {$f0 * pow($f1 / $f0, $share)}]
            break
        }
    }

    set delays {}
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies $i-1]
        set f1 [lindex $frequencies $i]
        if {$f1 > $band * (1 + 1e-9)} break
        lappend delays [expr {-([lindex $phases $i] - [lindex $phases $i-1]) / (2 * $pi * ($f1 - $f0))}]
    }
    if {[llength $delays] == 0} {
        error "no frequency points below the band edge"
    }
    set gdv [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    dict create gain $low bandwidth $bandwidth gdv $gdv
}

# options

# a plain number with an optional spice scale (2g, 7.5m, 20f)
proc stage::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> value scale]} {
        error "'$text' is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    expr {$value * [dict get $scales [string tolower $scale]]}
}

proc stage::positive {name text unit} {
    if {$text eq ""} {
        error "--$name is missing; give it in $unit"
    }
    if {[catch {number $text} value]} {
        error "--$name: $value; give it in $unit"
    }
    if {!($value > 0)} {
        error "--$name must be positive, got $text"
    }
    return $value
}

proc stage::options {arguments} {
    variable defaults
    set given [dict create gain "" swing ""]
    set names [concat gain swing [dict keys $defaults]]
    for {set i 0} {$i < [llength $arguments]} {incr i 2} {
        set option [lindex $arguments $i]
        set name [string range $option 2 end]
        if {![string match --* $option] || $name ni $names} {
            error "unknown option '$option'"
        }
        set value [lindex $arguments $i+1]
        if {$i + 1 >= [llength $arguments] || [string range $value 2 end] in $names} {
            error "--$name takes a value"
        }
        dict set given $name $value
    }
    set options [dict merge $defaults $given]
    set text $options

    foreach {name unit} {gain "linear V/V" swing "V peak to peak differential" \
            i0 A band Hz vdd V cm V ibias A} {
        dict set options $name [positive $name [dict get $options $name] $unit]
    }
    if {[dict exists $given drop]} {
        dict set options drop [positive drop [dict get $given drop] V]
    }
    if {[dict get $options devices] ne ""} {
        dict set options devices [devices_given [dict get $options devices]]
    }
    if {[catch {number [dict get $options load]} load] || $load < 0} {
        error "--load must be a capacitance of zero or more, got [dict get $options load]"
    }
    dict set options load $load
    set ratios {}
    foreach ratio [dict get $options ratios] {
        lappend ratios [positive ratios $ratio "a list of R2/R1 values"]
    }
    if {[llength $ratios] == 0} {
        error "--ratios is empty"
    }
    dict set options ratios $ratios
    if {![string is boolean -strict [dict get $options simulate]]} {
        error "--simulate takes yes or no, got [dict get $options simulate]"
    }
    dict set options text $text
    dict set options given $given
    return $options
}

# device figures, given as "gm1 S gm2 S go1 S go2 S af V/V rs ohm"
proc stage::devices_given {text} {
    if {[catch {dict size $text}] || [lsort [dict keys $text]] ne {af gm1 gm2 go1 go2 rs}} {
        error "--devices takes gm1, gm2, go1, go2, af and rs with a value each, got '$text'"
    }
    set devices [dict create]
    dict for {name value} $text {
        if {[catch {number $value} figure]} {
            error "--devices: $name: $figure"
        }
        if {$name in {gm1 gm2 af} ? !($figure > 0) : !($figure >= 0)} {
            error "--devices: $name must be [expr {$name in {gm1 gm2 af} ? "positive" : "zero or more"}], got $value"
        }
        dict set devices $name $figure
    }
    return $devices
}

# model name and sizes of one device line of the cell
proc stage::device_line {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {\s[;$].*$} $line ""]]
        if {[string tolower [lindex $words 0]] eq $name} {
            if {[llength $words] < 6} {
                error "$name in the cell has no model and sizes"
            }
            return [list [lindex $words 5] [lrange $words 6 end]]
        }
    }
    error "the cell has no device $name"
}

# The input pair device (xm1), the second pair device (xm3) and the feedback
# follower (xm5), each at I0/2 with its body at ground and its nodes near
# the levels that the swing gives, in one operating point.
proc stage::op_deck {options cell_text library} {
    set vdd [dict get $options vdd]
    set cm [dict get $options cm]
    set swing [dict get $options swing]
    set half [expr {[dict get $options i0] / 2.0}]
    set lines [list "* ch_stage devices at I0/2" ".lib $library [dict get $options corner]" \
        "vsupply supply 0 $vdd"]
    set probes {}
    foreach {label name drain gate} [list 1 xm1 $cm $cm 2 xm3 [expr {$vdd - $swing / 4.0}] $cm \
            5 xm5 supply [expr {$vdd - $swing / 8.0}]] {
        lassign [device_line $cell_text $name] model sizes
        if {$drain ne "supply"} {
            lappend lines "vd$label d$label 0 $drain"
            set drain d$label
        }
        lappend lines "vg$label g$label 0 $gate" "i$label s$label 0 $half" \
            "xq$label $drain g$label s$label 0 $model [join $sizes]"
        foreach figure {gm gds gmbs} {
            lappend probes "let ${figure}$label = @m.xq$label.m$model\[$figure\]" "print ${figure}$label"
        }
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$probes ".endc" ".end"
    join $lines \n
}

# lines "name = number" of the operating point
proc stage::op_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(gm|gds|gmbs)([125])\s*=\s*(\S+)\s*$} $line -> figure label value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "the operating point gives $figure$label as '$value'"
            }
            dict set figures $figure$label $value
        }
    }
    foreach label {1 2 5} {
        foreach figure {gm gds gmbs} {
            if {![dict exists $figures $figure$label]} {
                error "the operating point gives no $figure$label"
            }
        }
    }
    dict with figures {}
    set follower [expr {$gm5 + $gmbs5 + $gds5}]
    if {!($gm1 > 0) || !($gm2 > 0) || !($gm5 > 0)} {
        error "the operating point gives a device with no gm"
    }
    dict create gm1 $gm1 gm2 $gm2 go1 $gds1 go2 $gds2 af [expr {$gm5 / $follower}] rs [expr {1.0 / $follower}]
}

proc stage::operating_point {options} {
    variable root
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set work [file normalize [file join $root [dict get $options work]]]
    file mkdir $work
    set deck_path [file join $work op.sp]
    set log_path [file join $work op.log]
    set handle [open $deck_path w]
    puts $handle [op_deck $options [read_file [file join $root [dict get $options cell]]] $library]
    close $handle
    if {[catch {exec ngspice -D ngbehavior=hsa -b $deck_path >& $log_path}]} {
        error "ngspice failed on the operating point, see $log_path"
    }
    op_figures [read_file $log_path]
}

# deck

proc stage::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of the cell named ch_stage_K, with the six resistor lengths set.
# Continuation lines are joined first, and the old comments on the
# resistor lines are dropped because they give the old values.
proc stage::cell_copy {text index lengths} {
    variable resistors
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found {}
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub {\s[;$].*$} $line ""]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "ch_stage"} {
            lset words 1 ch_stage_$index
            set line [join $words]
        } elseif {$first eq ".ends"} {
            set line ".ends ch_stage_$index"
        } elseif {$first in $resistors} {
            set length [dict get $lengths $first]
            set count 0
            set words [lmap word $words {
                if {[regexp -nocase {^l=} $word]} {
                    incr count
                    format "l=%.3f" $length
                } else {
                    set word
                }
            }]
            if {$count != 1} {
                error "$first in the cell has no single l="
            }
            lappend found $first
            set line [join $words]
        }
        lappend result $line
    }
    foreach name $resistors {
        if {$name ni $found} {
            error "the cell has no resistor $name"
        }
    }
    join $result \n
}

# w of each named resistor in the cell
proc stage::widths {text} {
    variable resistors
    variable width_loss
    set widths {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {\s[;$].*$} $line ""]]
        set name [string tolower [lindex $words 0]]
        if {$name ni $resistors} continue
        foreach word $words {
            if {[regexp -nocase {^w=(.*)$} $word -> value]} {
                if {[catch {number $value} width] || $width <= $width_loss} {
                    error "$name in the cell has w=$value, not a width in um"
                }
                dict set widths $name $width
            }
        }
    }
    foreach name $resistors {
        if {![dict exists $widths $name]} {
            error "the cell has no w= on $name"
        }
    }
    return $widths
}

proc stage::lengths {entry widths} {
    set lengths {}
    foreach {name key} {xr1p r1 xr1n r1 xr2p r2 xr2n r2 xrfp rf xrfn rf} {
        dict set lengths $name [length [dict get $entry $key] [dict get $widths $name]]
    }
    return $lengths
}

proc stage::deck {options sets cell_text bias_path library data_path} {
    set widths [widths $cell_text]
    set lines [list "* ch_stage candidates, gain [dict get $options gain], swing [dict get $options swing] V" \
        ".lib $library [dict get $options corner]" \
        ".include [file normalize $bias_path]" ""]
    set vectors {}
    set index 0
    foreach entry $sets {
        incr index
        if {[dict exists $entry skip]} continue
        lappend lines "* R2/R1 [dict get $entry ratio]" \
            [cell_copy $cell_text $index [lengths $entry $widths]] \
            "vdd$index vdd$index 0 [dict get $options vdd]" \
            "ibias$index vdd$index ibias$index [dict get $options ibias]" \
            "itrim$index itrim$index 0 35u" \
            "xbias$index vdd$index 0 ibias$index itrim$index vbn$index vbl$index vbd$index vbp$index vbs$index la_bias" \
            "vcm$index cm$index 0 [dict get $options cm]" \
            "vinp$index inp$index cm$index dc 0 ac 0.5" \
            "vinn$index inn$index cm$index dc 0 ac 0.5 180" \
            "xstage$index vdd$index 0 inp$index inn$index outp$index outn$index xp$index xn$index vbn$index vbl$index vbn$index ch_stage_$index" \
            "cloadp$index outp$index 0 [dict get $options load]" \
            "cloadn$index outn$index 0 [dict get $options load]" ""
        lappend vectors "let out$index = v(outp$index) - v(outn$index)"
    }
    set names [lmap line $vectors {lindex $line 1}]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" \
        "ac dec 100 1meg 100g" {*}$vectors "wrdata $data_path [join $names]" ".endc" ".end"
    join $lines \n
}

# wr_singlescale output: frequency, then re and im of each vector
proc stage::read_response {path count band} {
    set text [read_file $path]
    set frequencies {}
    for {set k 0} {$k < $count} {incr k} {
        set reals($k) {}
        set imaginaries($k) {}
    }
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 1 + 2 * $count} {
            error "$path: expected [expr {1 + 2 * $count}] columns, got [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: '$field' is not a number"
            }
        }
        lappend frequencies [lindex $fields 0]
        for {set k 0} {$k < $count} {incr k} {
            lappend reals($k) [lindex $fields [expr {1 + 2 * $k}]]
            lappend imaginaries($k) [lindex $fields [expr {2 + 2 * $k}]]
        }
    }
    if {[llength $frequencies] < 2} {
        error "$path holds no ac sweep"
    }
    set responses {}
    for {set k 0} {$k < $count} {incr k} {
        lappend responses [response $frequencies $reals($k) $imaginaries($k) $band]
    }
    return $responses
}

proc stage::simulate {options sets} {
    variable root
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set cell_path [file join $root [dict get $options cell]]
    set bias_path [file join $root [dict get $options bias]]
    set work [file normalize [file join $root [dict get $options work]]]
    file mkdir $work
    set deck_path [file join $work stage.sp]
    set data_path [file join $work stage_ac.txt]
    set log_path [file join $work stage.log]
    file delete -force $data_path

    read_file $bias_path
    set handle [open $deck_path w]
    puts $handle [deck $options $sets [read_file $cell_path] $bias_path $library $data_path]
    close $handle

    # Devices over 1 mm wide, such as the tails, find a model bin only in the hsa compatibility
    # mode, which signoff sets for its own runs too.
    if {[catch {exec ngspice -D ngbehavior=hsa -b $deck_path >& $log_path}]} {
        error "ngspice failed, see $log_path"
    }
    if {![file exists $data_path]} {
        error "ngspice wrote no data, see $log_path"
    }
    set simulated [lmap entry $sets {
        if {[dict exists $entry skip]} continue
        set entry
    }]
    set responses [read_response $data_path [llength $simulated] [dict get $options band]]

    set result {}
    foreach entry $sets {
        if {![dict exists $entry skip]} {
            set entry [dict merge $entry [lindex $responses 0]]
            set responses [lrange $responses 1 end]
        }
        lappend result $entry
    }
    return $result
}

# report

proc stage::table {options sets} {
    set devices [dict get $options devices]
    puts [format "ch_stage sets for gain %g and swing %g Vppd, I0 %g mA" \
        [dict get $options gain] [dict get $options swing] [expr {[dict get $options i0] * 1e3}]]
    puts [format "devices at I0/2: gm1 %.3f mS, go1 %.4f mS, gm2 %.3f mS, go2 %.4f mS, follower gain %.3f, rs %.1f ohm" \
        [expr {[dict get $devices gm1] * 1e3}] [expr {[dict get $devices go1] * 1e3}] \
        [expr {[dict get $devices gm2] * 1e3}] [expr {[dict get $devices go2] * 1e3}] \
        [dict get $devices af] [dict get $devices rs]]
    puts [format "%7s %8s %8s %8s %7s %7s %7s %7s %7s" \
        R2/R1 R1/ohm R2/ohm Rf/ohm G_pred G_sim error% BW/GHz GDV/ps]
    set flattest {}
    set errors {}
    catch {set flattest [flattest $sets]}
    foreach entry $sets {
        if {[dict exists $entry skip]} continue
        set simulated {- - - -}
        if {[dict exists $entry gdv]} {
            set bandwidth >100
            if {[dict get $entry bandwidth] ne ""} {
                set bandwidth [format %.2f [expr {[dict get $entry bandwidth] / 1e9}]]
            }
            set error [prediction_error $entry]
            lappend errors $error
            set simulated [list [format %.3f [dict get $entry gain]] [format %+.1f $error] $bandwidth \
                [format %.2f [expr {[dict get $entry gdv] * 1e12}]]]
        }
        puts [format "%7.2f %8.1f %8.1f %8.1f %7.3f %7s %7s %7s %7s%s" \
            [dict get $entry ratio] [dict get $entry r1] [dict get $entry r2] \
            [dict get $entry rf] [dict get $entry predicted] {*}$simulated \
            [expr {$entry eq $flattest ? "  flattest" : ""}]]
    }
    if {[llength $errors] > 0} {
        set worst [lindex [lsort -real -decreasing [lmap error $errors {expr {abs($error)}}]] 0]
        puts [format "prediction against simulation: worst %.1f%% over %d sets" $worst [llength $errors]]
    }
    foreach entry $sets {
        if {[dict exists $entry skip]} {
            puts [format "skipped R2/R1 %.2f: %s" [dict get $entry ratio] [dict get $entry skip]]
        }
    }
    return $flattest
}

# signed, in percent of the simulated gain
proc stage::prediction_error {entry} {
    expr {100.0 * ([dict get $entry predicted] - [dict get $entry gain]) / [dict get $entry gain]}
}

proc stage::reproduce {options entry} {
    set text [dict get $options text]
    set given [dict get $options given]
    set words [list tclsh tools/stage.tcl]
    foreach name {gain swing i0 band} {
        lappend words --$name [dict get $text $name]
    }
    if {[dict exists $given drop]} {
        lappend words --drop [dict get $given drop]
    }
    lappend words --ratios [dict get $entry ratio]
    foreach name {devices vdd cm load ibias corner cell bias work} {
        if {[dict exists $given $name]} {
            lappend words --$name [dict get $given $name]
        }
    }
    join $words
}

proc stage::main {arguments} {
    variable root
    if {[catch {options $arguments} options]} {
        puts stderr "stage: $options"
        puts stderr "usage: tclsh tools/stage.tcl --gain G --swing V ?--i0 A? ?--devices \"gm1 S gm2 S go1 S go2 S af V/V rs ohm\"? ?--ratios \"R2/R1 ...\"? ?--band Hz? ?--drop V? ?--simulate no?"
        return 1
    }
    if {[dict get $options devices] eq ""} {
        if {[catch {operating_point $options} devices]} {
            puts stderr "stage: $devices"
            return 1
        }
        dict set options devices $devices
    }
    set sets [solve [dict get $options gain] [dict get $options swing] \
        [dict get $options i0] [dict get $options devices] [dict get $options ratios] \
        [dict get $options drop]]
    set physical [lmap entry $sets {
        if {[dict exists $entry skip]} continue
        set entry
    }]
    if {[llength $physical] == 0} {
        puts stderr "stage: no R2/R1 in the grid gives a positive Rf"
        return 1
    }

    if {[dict get $options simulate]} {
        if {[catch {simulate $options $sets} result]} {
            puts stderr "stage: $result"
            return 1
        }
        set sets $result
    }
    set flattest [table $options $sets]
    if {$flattest ne ""} {
        set cell [read_file [file join $root [dict get $options cell]]]
        set lengths [lengths $flattest [widths $cell]]
        puts [format "flattest set R2/R1 %.2f: l %.3f, %.3f and %.3f um for r1, r2 and rf" \
            [dict get $flattest ratio] [dict get $lengths xr1p] [dict get $lengths xr2p] [dict get $lengths xrfp]]
        puts "reproduce with: [reproduce $options $flattest]"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [stage::main $argv]
}

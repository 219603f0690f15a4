#!/usr/bin/env tclsh

namespace eval eye {
    variable phases 64
    variable period 127
    variable transitions 64
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc eye::fail {message} {
    return -code error -errorcode {EYE INPUT} $message
}

proc eye::is_number {text} {
    variable number
    return [regexp $number $text]
}

# prbs7, x^7 + x^6 + 1, starting from seven ones
proc eye::prbs7 {} {
    variable period
    set bits {1 1 1 1 1 1 1}
    for {set n 7} {$n < $period} {incr n} {
        lappend bits [expr {[lindex $bits $n-6] ^ [lindex $bits $n-7]}]
    }
    return $bits
}

# lines "name value": bit_ps, start_ns and optionally bits (one period)
proc eye::read_params {path} {
    variable period
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set params [dict create bits $period]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            fail "$path line $lineno: expected 'name value', got '$line'"
        }
        lassign $line key value
        if {$key ni {bit_ps start_ns bits}} {
            fail "$path line $lineno: unknown parameter '$key'"
        }
        if {![is_number $value]} {
            fail "$path line $lineno: $key '$value' is not a number"
        }
        dict set params $key $value
    }

    foreach key {bit_ps start_ns} {
        if {![dict exists $params $key]} {
            fail "$path: $key is missing"
        }
    }
    if {[dict get $params bit_ps] <= 0} {
        fail "$path: bit_ps must be positive"
    }
    if {[dict get $params start_ns] < 0} {
        fail "$path: start_ns must not be negative"
    }
    set bits [dict get $params bits]
    if {![string is entier -strict $bits] || $bits <= 0 || $bits % $period != 0} {
        fail "$path: bits must be a whole number of $period-bit periods, got $bits"
    }
    return $params
}

# wrdata output: time in s, then v(outp)-v(outn) in V
proc eye::read_wave {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the waveform $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set times {}
    set values {}
    set last -Inf
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2} {
            fail "$path line $lineno: expected 2 columns (time, differential output), got [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $lineno: '$field' is not a number"
            }
        }
        lassign $fields time value
        if {$time < $last} {
            fail "$path line $lineno: time $time goes back from $last"
        }
        set last $time
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] == 0} {
        fail "$path holds no samples"
    }
    return [list $times $values]
}

# Samples every bit at every phase in one pass. Element p of the result is
# the list of the bits' values at phase p / phases of the bit.
proc eye::sample {times values start bit bits} {
    variable phases
    set count [llength $times]
    set first $start
    set final [expr {$start + ($bits - 1 + ($phases - 1.0) / $phases) * $bit}]
    if {$count < $bits} {
        fail "the waveform has $count samples, fewer than the $bits bits judged"
    }
    if {[lindex $times 0] > $first} {
        fail [format "the waveform starts at %.4g ns, after the judged bits start at %.4g ns" \
            [expr {[lindex $times 0] * 1e9}] [expr {$first * 1e9}]]
    }
    if {[lindex $times end] < $final} {
        fail [format "the waveform ends at %.4g ns, before the last sample at %.4g ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$final * 1e9}]]
    }

    for {set p 0} {$p < $phases} {incr p} {
        set column($p) {}
    }
    set i 0
    for {set n 0} {$n < $bits} {incr n} {
        for {set p 0} {$p < $phases} {incr p} {
            set t [expr {$start + ($n + double($p) / $phases) * $bit}]
            while {$i + 2 < $count && [lindex $times $i+1] <= $t} {
                incr i
            }
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            set v0 [lindex $values $i]
            set v1 [lindex $values $i+1]
            if {$t1 > $t0} {
                set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            } else {
                set v $v1
            }
            lappend column($p) $v
        }
    }
    set grid {}
    for {set p 0} {$p < $phases} {incr p} {
        lappend grid $column($p)
    }
    return $grid
}

proc eye::popcount {word} {
    return [string length [string map {0 {}} [format %llb $word]]]
}

# Judges the sampled grid against every rotation of the sequence. The best
# alignment is the (phase, rotation) pair with the fewest bit errors, and
# among those the widest vertical eye; an exact tie keeps the lowest phase,
# then the lowest rotation. Rotation r compares judged bit n with a[n + r].
proc eye::judge {grid bits} {
    variable phases
    variable period
    set sequence [prbs7]

    # expected and sampled words, bit n at position n
    set expected {}
    for {set r 0} {$r < $period} {incr r} {
        set word 0
        for {set n 0} {$n < $bits} {incr n} {
            if {[lindex $sequence [expr {($n + $r) % $period}]]} {
                set word [expr {$word | (1 << $n)}]
            }
        }
        lappend expected $word
    }
    set sampled {}
    foreach column $grid {
        set word 0
        set n 0
        foreach v $column {
            if {$v > 0} {
                set word [expr {$word | (1 << $n)}]
            }
            incr n
        }
        lappend sampled $word
    }

    # fewest errors first
    set fewest Inf
    set tied {}
    for {set p 0} {$p < $phases} {incr p} {
        for {set r 0} {$r < $period} {incr r} {
            set errors [popcount [expr {[lindex $sampled $p] ^ [lindex $expected $r]}]]
            if {$errors < $fewest} {
                set fewest $errors
                set tied [list [list $p $r]]
            } elseif {$errors == $fewest} {
                lappend tied [list $p $r]
            }
        }
    }

    # then the widest eye
    set best {}
    foreach pair $tied {
        lassign $pair p r
        set figures [levels [lindex $grid $p] $sequence $r]
        if {$best eq "" || [dict get $figures eye] > [dict get $best eye]} {
            set best [dict merge $figures [dict create phase $p rotation $r errors $fewest]]
        }
    }
    return $best
}

# Ones and zeros are taken from the sent sequence, not from the signs.
proc eye::levels {column sequence rotation} {
    variable period
    set lowest_one Inf
    set highest_zero -Inf
    set sum_one 0.0
    set sum_zero 0.0
    set ones 0
    set zeros 0
    set n 0
    foreach v $column {
        if {[lindex $sequence [expr {($n + $rotation) % $period}]]} {
            set sum_one [expr {$sum_one + $v}]
            incr ones
            if {$v < $lowest_one} {set lowest_one $v}
        } else {
            set sum_zero [expr {$sum_zero + $v}]
            incr zeros
            if {$v > $highest_zero} {set highest_zero $v}
        }
        incr n
    }
    return [dict create \
        swing [expr {$sum_one / $ones - $sum_zero / $zeros}] \
        eye [expr {$lowest_one - $highest_zero}]]
}

proc eye::measure {wave_path params_path} {
    set params [read_params $params_path]
    lassign [read_wave $wave_path] times values
    set bit [expr {[dict get $params bit_ps] * 1e-12}]
    set start [expr {[dict get $params start_ns] * 1e-9}]
    set bits [dict get $params bits]
    set grid [sample $times $values $start $bit $bits]
    return [dict merge [judge $grid $bits] \
        [dict create times $times values $values start $start bit $bit bits $bits]]
}

# zero crossings in [from, to), interpolated linearly between samples
proc eye::crossings {times values from to} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $from && $t0 < $to && ($v0 > 0) != ($v1 > 0)} {
            if {$t1 > $t0} {
                set t [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
            } else {
                set t $t0
            }
            if {$t >= $from && $t < $to} {
                lappend found $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Peak-to-peak spread of the crossings' phases on the bit grid, taken as the
# shortest arc of the bit period that holds them all, so that crossings on
# both sides of a grid line read as close together.
#
# The window starts at the sampling instant of the first judged bit and spans
# the judged bits, so its ends lie in the eye opening and no edge is split or
# counted twice at either end.
proc eye::spread {result} {
    variable period
    variable transitions
    variable phases
    foreach key {times values start bit bits phase} {
        set $key [dict get $result $key]
    }

    set from [expr {$start + double($phase) / $phases * $bit}]
    set to [expr {$from + $bits * $bit}]
    if {[lindex $times end] < $to} {
        fail [format "the waveform ends at %.4g ns, before the crossings' window ends at %.4g ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$to * 1e9}]]
    }

    set found [crossings $times $values $from $to]
    set expected [expr {$transitions * $bits / $period}]
    if {[llength $found] < $expected} {
        fail [format "%d zero crossings from %.4g to %.4g ns, fewer than the %d edges of the judged bits" \
            [llength $found] [expr {$from * 1e9}] [expr {$to * 1e9}] $expected]
    }

    set grid_phases [lsort -real [lmap t $found {expr {fmod($t - $start, $bit)}}]]
    set widest [expr {[lindex $grid_phases 0] + $bit - [lindex $grid_phases end]}]
    foreach earlier [lrange $grid_phases 0 end-1] later [lrange $grid_phases 1 end] {
        if {$later - $earlier > $widest} {
            set widest [expr {$later - $earlier}]
        }
    }
    return [dict create spread [expr {$bit - $widest}] \
        crossings [llength $found] expected $expected]
}

proc eye::report {result options} {
    if {[dict get $options -errorcode] eq {EYE INPUT}} {
        puts stderr "eye_measure: $result"
    } else {
        puts stderr "eye_measure: [dict get $options -errorinfo]"
    }
}

proc eye::main {arguments} {
    variable phases

    # the whole-circuit bench judges bits alone, so it asks for no spread
    set with_spread 1
    if {[lindex $arguments 0] eq "--no-spread"} {
        set with_spread 0
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh tools/eye_measure.tcl ?--no-spread? WAVE ?PARAMS?"
        return 2
    }
    set wave_path [lindex $arguments 0]
    if {[llength $arguments] == 2} {
        set params_path [lindex $arguments 1]
    } else {
        set params_path [file rootname $wave_path].par
    }

    if {[catch {measure $wave_path $params_path} result options]} {
        report $result $options
        return 1
    }

    set swing [dict get $result swing]
    puts [format "best phase %d of %d, rotation %d" \
        [dict get $result phase] $phases [dict get $result rotation]]
    puts [format "swing_mvppd = %.3f" [expr {$swing * 1e3}]]
    puts [format "bit_errors = %d" [dict get $result errors]]

    # the eye share needs a positive swing, so a dead output prints no share
    if {$swing <= 0} {
        puts stderr [format "eye_measure: the swing is %.3f mV, so the eye share is undefined" \
            [expr {$swing * 1e3}]]
        return 1
    }
    puts [format "eye_pct = %.3f" [expr {100.0 * [dict get $result eye] / $swing}]]
    if {!$with_spread} {
        return 0
    }

    if {[catch {spread $result} crossed options]} {
        report $crossed $options
        return 1
    }
    puts [format "%d crossings for %d edges" [dict get $crossed crossings] [dict get $crossed expected]]
    puts [format "spread_ps = %.3f" [expr {[dict get $crossed spread] * 1e12}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [eye::main $argv]
}

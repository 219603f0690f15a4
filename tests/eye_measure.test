package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools eye_measure.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] eye_measure_test_[pid]]
file mkdir $scratch

# own prbs7 generator, a[n] = a[n-6] xor a[n-7]
proc prbs7 {} {
    set a {1 1 1 1 1 1 1}
    for {set n 7} {$n < 127} {incr n} {
        lappend a [expr {[lindex $a $n-6] ^ [lindex $a $n-7]}]
    }
    return $a
}
set sequence [prbs7]

set bit 500e-12
set delay_bits 3.25
set start_ns 63.5
set sent 260

# levels of sent bit i: +-0.2 V, with overrides {index level ...}
proc levels {{overrides {}}} {
    global sequence sent
    set result {}
    for {set i 0} {$i < $sent} {incr i} {
        lappend result [expr {[lindex $sequence [expr {$i % 127}]] ? 0.2 : -0.2}]
    }
    foreach {index level} $overrides {
        lset result $index $level
    }
    return $result
}

# NRZ with linear edges starting at each bit boundary, rising edges moved
# by rise and falling ones by fall, and a few extra points on the flats so
# the timepoints are not uniform
proc nrz {levels {ramp 30e-12} {rise 0.0} {fall 0.0}} {
    global bit delay_bits
    set delay [expr {$delay_bits * $bit}]
    set points [list 0.0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    set i 0
    foreach level $levels {
        set edge [expr {$delay + $i * $bit}]
        if {$level > $previous} {
            set edge [expr {$edge + $rise}]
        } elseif {$level < $previous} {
            set edge [expr {$edge + $fall}]
        }
        lappend points $edge $previous [expr {$edge + $ramp}] $level
        set share [expr {0.2 + 0.6 * (($i * 37) % 11) / 10.0}]
        lappend points [expr {$edge + $ramp + $share * ($bit - $ramp)}] $level
        set previous $level
        incr i
    }
    lappend points [expr {$delay + $i * $bit + 1e-9}] $previous
    return $points
}

# return to zero, a triangle peaking mid-bit
proc triangle {levels offset_bits} {
    global bit delay_bits
    set delay [expr {($delay_bits + $offset_bits) * $bit}]
    set points [list 0.0 0.0]
    set i 0
    foreach level $levels {
        set edge [expr {$delay + $i * $bit}]
        set share [expr {0.1 + 0.8 * (($i * 7) % 9) / 8.0}]
        lappend points $edge 0.0 \
            [expr {$edge + $share * $bit / 2}] [expr {$share * $level}] \
            [expr {$edge + $bit / 2}] $level
        incr i
    }
    lappend points [expr {$delay + $i * $bit}] 0.0
    return $points
}

proc write_case {name points {params default}} {
    global scratch bit start_ns
    if {$params eq "default"} {
        set params "bit_ps [expr {$bit * 1e12}]\nstart_ns $start_ns\nbits 127\n"
    }
    set wave [file join $scratch $name.txt]
    set handle [open $wave w]
    foreach {t v} $points {
        puts $handle [format " %.12e %.12e " $t $v]
    }
    close $handle
    set handle [open [file join $scratch $name.par] w]
    puts -nonewline $handle $params
    close $handle
    return $wave
}

proc run {args} {
    global tool scratch
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    set handle [open $errors r]
    set stderr [read $handle]
    close $handle
    return [dict create status $status stdout $output stderr $stderr]
}

proc figures {result} {
    set found {}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc measure {name points} {
    set result [run [write_case $name $points]]
    if {[dict get $result status] != 0} {
        error "eye_measure failed: [dict get $result stderr]"
    }
    return [figures $result]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# first one and zero at or after index, and last at or before
proc find_bit {value from to} {
    global sequence
    set step [expr {$from < $to ? 1 : -1}]
    for {set i $from} {$i != $to} {incr i $step} {
        if {[lindex $sequence [expr {$i % 127}]] == $value} {
            return $i
        }
    }
    error "no $value between $from and $to"
}

# clean and scaled

test clean-1 {clean prbs7 at +-0.2 V gives 400 mVppd and a full eye} -body {
    set f [measure clean [nrz [levels]]]
    list [near [dict get $f swing_mvppd] 400.0 0.001] \
        [near [dict get $f eye_pct] 100.0 0.001] [dict get $f bit_errors]
} -result {1 1 0}

test clean-2 {the alignment follows the delay, one bit later shifts the rotation} -body {
    set result [run [write_case clean [nrz [levels]]]]
    set first [lindex [split [dict get $result stdout] \n] 0]
    set ::delay_bits 4.25
    set result [run [write_case later [nrz [levels]]]]
    set ::delay_bits 3.25
    list $first [lindex [split [dict get $result stdout] \n] 0]
} -result {{best phase 0 of 64, rotation 123} {best phase 0 of 64, rotation 122}}

test clean-3 {half the levels give half the swing and the same share} -body {
    set half {}
    foreach level [levels] {lappend half [expr {$level / 2}]}
    set f [measure half [nrz $half]]
    list [near [dict get $f swing_mvppd] 200.0 0.001] \
        [near [dict get $f eye_pct] 100.0 0.001] [dict get $f bit_errors]
} -result {1 1 0}

test clean-4 {an inverted output is never judged as correct} -body {
    set inverted {}
    foreach level [levels] {lappend inverted [expr {-$level}]}
    dict get [measure inverted [nrz $inverted]] bit_errors
} -result 63

# interpolation between uneven timepoints

test interpolate-1 {a triangle sampled 1/192 bit before its peak} -body {
    set result [run [write_case triangle [triangle [levels] [expr {1.0 / 192}]]]]
    set f [figures $result]
    set peak [expr {2 * (0.2 - 0.4 / 192) * 1e3}]
    list [lindex [split [dict get $result stdout] \n] 0] \
        [near [dict get $f swing_mvppd] $peak 0.001] \
        [near [dict get $f eye_pct] 100.0 0.001] [dict get $f bit_errors]
} -result {{best phase 48 of 64, rotation 124} 1 1 0}

# worst one and worst zero

proc disturbed {one_levels zero_levels} {
    set early_one [find_bit 1 132 200]
    set late_one [find_bit 1 244 200]
    set early_zero [find_bit 0 132 200]
    set late_zero [find_bit 0 244 200]
    levels [list $early_one [lindex $one_levels 0] $late_one [lindex $one_levels 1] \
        $early_zero [lindex $zero_levels 0] $late_zero [lindex $zero_levels 1]]
}

proc expected {one_levels zero_levels} {
    set ones [expr {(62 * 0.2 + [lindex $one_levels 0] + [lindex $one_levels 1]) / 64}]
    set zeros [expr {(-61 * 0.2 + [lindex $zero_levels 0] + [lindex $zero_levels 1]) / 63}]
    set swing [expr {$ones - $zeros}]
    set eye [expr {[tcl::mathfunc::min 0.2 {*}$one_levels] - [tcl::mathfunc::max -0.2 {*}$zero_levels]}]
    list [expr {$swing * 1e3}] [expr {100 * $eye / $swing}]
}

# The disturbances last exactly one bit, so they are kept small enough that
# no phase on a 30 ps edge opens the eye wider than the flat part does.
foreach {name ones zeros} {
    worst-1 {0.14 0.2} {-0.2 -0.12}
    worst-2 {0.2 0.14} {-0.12 -0.2}
    worst-3 {0.14 0.17} {-0.16 -0.12}
    worst-4 {0.17 0.14} {-0.12 -0.16}
} {
    test $name "disturbed ones $ones and zeros $zeros" -body {
        set f [measure $name [nrz [disturbed $ones $zeros]]]
        lassign [expected $ones $zeros] swing share
        list [near [dict get $f swing_mvppd] $swing 0.001] \
            [near [dict get $f eye_pct] $share 0.001] [dict get $f bit_errors]
    } -result {1 1 0}
}

test worst-5 {the known case by hand, 397.793 mVppd and 65.36%} -body {
    set f [measure hand [nrz [disturbed {0.14 0.2} {-0.2 -0.12}]]]
    list [dict get $f swing_mvppd] [format %.2f [dict get $f eye_pct]]
} -result {397.793 65.36}

# flipped bits

foreach k {1 2 5} {
    test flipped-$k "$k flipped bits give $k errors" -body {
        set overrides {}
        for {set j 0} {$j < $k} {incr j} {
            set index [expr {135 + 21 * $j}]
            lappend overrides $index [expr {[lindex $sequence [expr {$index % 127}]] ? -0.2 : 0.2}]
        }
        set f [measure flipped$k [nrz [levels $overrides]]]
        list [dict get $f bit_errors] [expr {[dict get $f eye_pct] <= 0}]
    } -result [list $k 1]
}

# dead output

test dead-1 {a flat output prints its swing and errors, then fails on the share} -body {
    set points {}
    for {set i 0} {$i < 300} {incr i} {
        lappend points [expr {$i * 0.5e-9}] 0.0
    }
    set result [run [write_case dead $points]]
    list [dict get $result status] [figures $result]
} -result {1 {swing_mvppd 0.000 bit_errors 64}}

# zero-crossing spread

proc spread {name points} {
    dict get [measure $name $points] spread_ps
}

foreach {name rise fall expected} {
    spread-1 6 -4 10.0
    spread-2 6 4 2.0
    spread-3 -4 6 10.0
    spread-4 0 -4 4.0
} {
    test $name "rising edges $rise ps and falling edges $fall ps late read $expected ps" -body {
        set f [measure $name [nrz [levels] 30e-12 [expr {$rise * 1e-12}] [expr {$fall * 1e-12}]]]
        list [near [dict get $f spread_ps] $expected 0.5] [dict get $f bit_errors]
    } -result {1 0}
}

test spread-5 {the ideal waveform, 30 ps edges on time, reads under 1 ps} -body {
    expr {[spread ideal [nrz [levels]]] < 1.0}
} -result 1

test spread-6 {an output 0.1 V high crosses 7.5 ps early on rising edges and late on falling ones} -body {
    set raised [lmap level [levels] {expr {$level + 0.1}}]
    near [spread raised [nrz $raised]] 15.0 0.5
} -result 1

# the crossings sit on a grid line when the edges start 15 ps before it
test wrap-1 {crossings on both sides of a grid line read as one arc} -body {
    set ::delay_bits [expr {3.0 - 15e-12 / $bit}]
    set f [measure wrap [nrz [levels] 30e-12 3e-12 -3e-12]]
    set ::delay_bits 3.25
    list [near [dict get $f spread_ps] 6.0 0.5] [dict get $f bit_errors]
} -result {1 0}

test wrap-2 {crossings exactly on a grid line read under 1 ps} -body {
    set ::delay_bits [expr {3.0 - 15e-12 / $bit}]
    set result [spread online [nrz [levels]]]
    set ::delay_bits 3.25
    expr {$result < 1.0}
} -result 1

test wrap-3 {a grid moved by start_ns to lie between the edges} -body {
    set params "bit_ps 500\nstart_ns 63.64\nbits 127\n"
    set result [run [write_case moved [nrz [levels] 30e-12 3e-12 -3e-12] $params]]
    set f [figures $result]
    list [dict get $result status] [near [dict get $f spread_ps] 6.0 0.5]
} -result {0 1}

# the bench's own source through ngspice, with its edge timing and wrdata's format
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

test spread-7 {the eye testbench's source alone reads under 1 ps} -constraints ngspice -body {
    set folder [file join $scratch source]
    file mkdir $folder
    set deck [file join $root tests cases eye_source.sp]
    exec sh -c "cd '$folder' && ngspice -b '$deck'" > [file join $folder ngspice.log] 2>@1
    set result [run [file join $folder eye.txt]]
    set f [figures $result]
    list [dict get $result status] [dict get $f bit_errors] [expr {[dict get $f spread_ps] < 1.0}]
} -result {0 0 1}

test spread-8 {--no-spread prints the eye figures and no spread} -body {
    set result [run --no-spread [write_case quiet [nrz [levels]]]]
    set f [figures $result]
    list [dict get $result status] [dict get $f bit_errors] [dict exists $f eye_pct] [dict exists $f spread_ps]
} -result {0 0 1 0}

proc spread_refused {result} {
    list [expr {[dict get $result status] != 0}] \
        [expr {[string length [string trim [dict get $result stderr]]] > 0}] \
        [dict exists [figures $result] spread_ps]
}

test spread-bad-1 {a missing waveform gives no spread} -body {
    spread_refused [run [file join $scratch absent.txt] [file join $scratch absent.par]]
} -result {1 1 0}

test spread-bad-2 {a garbled line after the judged bits gives no spread} -body {
    set lines [lmap {t v} [nrz [levels]] {format "%.12e %.12e" $t $v}]
    lset lines end-2 "[lindex [lindex $lines end-2] 0] --"
    set wave [write_case garbled_tail {}]
    set handle [open $wave w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    spread_refused [run $wave]
} -result {1 1 0}

test spread-bad-3 {a missing bit removes two edges, and the spread is refused} -body {
    set lone [find_bit 1 140 200]
    while {[lindex $sequence [expr {($lone - 1) % 127}]] != 0 ||
           [lindex $sequence [expr {($lone + 1) % 127}]] != 0} {
        set lone [find_bit 1 [expr {$lone + 1}] 200]
    }
    set result [run [write_case missing_bit [nrz [levels [list $lone -0.2]]]]]
    set f [figures $result]
    list [spread_refused $result] [dict get $f bit_errors] \
        [regexp {62 zero crossings} [dict get $result stderr]]
} -result {{1 1 0} 1 1}

test spread-bad-4 {a waveform that stops inside the crossings' window} -body {
    set points {}
    foreach {t v} [nrz [levels]] {
        if {$t > 126.996e-9} break
        lappend points $t $v
    }
    lappend points 126.996e-9 [lindex $points end]
    set result [run [write_case stops $points]]
    list [spread_refused $result] [regexp {crossings' window} [dict get $result stderr]]
} -result {{1 1 0} 1}

# bad input

proc refused {result} {
    list [expr {[dict get $result status] != 0}] \
        [expr {[string length [string trim [dict get $result stderr]]] > 0}] \
        [dict size [figures $result]]
}

proc garbled {name text {params default}} {
    global scratch
    set wave [write_case $name {} $params]
    set handle [open $wave w]
    puts -nonewline $handle $text
    close $handle
    refused [run $wave]
}

set good [join [lmap {t v} [nrz [levels]] {format "%.12e %.12e" $t $v}] \n]

test bad-1 {missing waveform} -body {
    refused [run [file join $scratch absent.txt] [file join $scratch absent.par]]
} -result {1 1 0}

test bad-2 {missing parameter file} -body {
    set wave [write_case noparams [nrz [levels]]]
    file delete [file rootname $wave].par
    refused [run $wave]
} -result {1 1 0}

test bad-3 {empty waveform} -body {
    garbled empty ""
} -result {1 1 0}

test bad-4 {one column} -body {
    garbled onecolumn [join [lmap {t v} [nrz [levels]] {set t}] \n]
} -result {1 1 0}

test bad-5 {a non-numeric field} -body {
    set lines [split $good \n]
    lset lines 300 "[lindex [lindex $lines 300] 0] 0.2x"
    garbled text [join $lines \n]
} -result {1 1 0}

test bad-6 {a header line} -body {
    garbled header "time v(outp)-v(outn)\n$good"
} -result {1 1 0}

test bad-7 {times that go backwards} -body {
    set lines [split $good \n]
    set swapped [lreplace $lines 500 501 [lindex $lines 501] [lindex $lines 500]]
    garbled backwards [join $swapped \n]
} -result {1 1 0}

test bad-8 {fewer samples than the bits judged} -body {
    garbled short [join [lrange [split $good \n] 0 99] \n]
} -result {1 1 0}

test bad-9 {a waveform that stops inside the judged bits} -body {
    garbled early [join [lrange [split $good \n] 0 599] \n]
} -result {1 1 0}

test bad-10 {three columns} -body {
    garbled three [join [lmap line [split $good \n] {set line "$line 0.0"}] \n]
} -result {1 1 0}

foreach {name params} {
    params-1 "bit_ps fast\nstart_ns 63.5\n"
    params-2 "bit_ps 0\nstart_ns 63.5\n"
    params-3 "bit_ps -500\nstart_ns 63.5\n"
    params-4 "bit_ps 500\n"
    params-5 "bit_ps 500\nstart_ns 63.5\nbits 100\n"
    params-6 "bit_ps 500\nstart_ns 63.5\nbit_rate 2\n"
    params-7 ""
} {
    test $name "garbled parameters: [string map {\n { }} $params]" -body {
        garbled $name $good $params
    } -result {1 1 0}
}

test usage-1 {no arguments} -body {
    refused [run]
} -result {1 1 0}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {!$failed} {file delete -force $scratch}
exit $failed

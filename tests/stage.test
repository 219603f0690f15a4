package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools stage.tcl]
source $tool

proc close_to {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc run {args} {
    global tool
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    list $status $output
}

# gain and its inverse

test inverse-1 {Rf solved for a gain gives that gain back} -body {
    set misses {}
    foreach gain {1.5 3.2 4.47 8} {
        foreach ratio {0.25 0.5 1 2 4.9 8} {
            foreach gm {5e-3 7.5e-3 12e-3} {
                lassign [stage::loads 0.4 1e-3 $ratio] r1 r2
                set rf [stage::feedback $gain 0.4 1e-3 $gm $ratio]
                if {$rf > 0 && ![close_to [stage::gain $ratio $r1 $rf $gm] $gain 1e-12]} {
                    lappend misses [list $gain $ratio $gm]
                }
            }
        }
    }
    set misses
} -result {}

test inverse-2 {the loads keep the swing, Vsw = 2 (R1 + R2) I0} -body {
    lassign [stage::loads 0.4 1e-3 4] r1 r2
    list [format %.6f $r1] [format %.6f $r2] [format %.6f [expr {2 * ($r1 + $r2) * 1e-3}]]
} -result {40.000000 160.000000 0.400000}

test inverse-3 {a known set by hand, gain 3.2 at R2/R1 4 and gm 7.5 mS} -body {
    # R1 = 40 ohm, 1 + 1/(gm R1) = 13/3, 1 + gm Rf = 3.2 (13/3) / 5
    format %.4f [stage::feedback 3.2 0.4 1e-3 7.5e-3 4]
} -result [format %.4f [expr {(3.2 * 13.0 / 15.0 - 1) / 7.5e-3}]]

test inverse-4 {a gain below what the loads give leaves Rf negative and skipped} -body {
    set entry [lindex [stage::solve 1.2 0.4 1e-3 7.5e-3 {8}] 0]
    list [expr {[dict get $entry rf] < 0}] [dict exists $entry skip] [dict exists $entry predicted]
} -result {1 1 0}

# plain pair limit, equation 6

test pair-1 {with R2 = 0 and a large gm R1 the gain tends to 1 + gm Rf} -body {
    set gm 7.5e-3
    set rf 400.0
    list [close_to [stage::gain 0 1e9 $rf $gm] [expr {1 + $gm * $rf}] 1e-6] \
        [close_to [stage::gain 0 1e9 $rf $gm] [expr {$gm * $rf}] [expr {1.0 / ($gm * $rf)}]]
} -result {1 1}

test pair-2 {with R2 = 0 the gain is the pair's, lowered by 1 + 1/(gm R1)} -body {
    format %.6f [stage::gain 0 200.0 400.0 7.5e-3]
} -result [format %.6f [expr {4.0 / (1 + 1 / 1.5)}]]

test pair-3 {R2/R1 multiplies the gain by 1 + R2/R1 at a fixed R1 and Rf} -body {
    format %.6f [expr {[stage::gain 4 100.0 300.0 7.5e-3] / [stage::gain 0 100.0 300.0 7.5e-3]}]
} -result 5.000000

# choice of the flattest set

proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

set candidates [list \
    [dict create ratio 0.5 gdv 3.1e-12] \
    [dict create ratio 1 gdv 1.2e-12] \
    [dict create ratio 2 gdv 0.8e-12] \
    [dict create ratio 4 gdv 2.5e-12] \
    [dict create ratio 8 skip "Rf -3.0 ohm is not physical"]]

test flattest-1 {the smallest gdv wins in every order of the candidates} -body {
    set chosen {}
    foreach order [permutations $candidates] {
        lappend chosen [dict get [stage::flattest $order] ratio]
    }
    lsort -unique $chosen
} -result 2

test flattest-2 {a tie keeps the lowest ratio in either order} -body {
    set tied [list [dict create ratio 3 gdv 1e-12] [dict create ratio 1.5 gdv 1e-12]]
    list [dict get [stage::flattest $tied] ratio] [dict get [stage::flattest [lreverse $tied]] ratio]
} -result {1.5 1.5}

test flattest-3 {no simulated set is an error} -body {
    stage::flattest [list [dict create ratio 8 skip "not physical"]]
} -returnCodes error -result {no set has a simulated group delay}

# response figures

test response-1 {one pole at 5 GHz: gain, bandwidth and group delay variation} -body {
    set pole 5e9
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set i 0} {$i <= 500} {incr i} {
        set f [expr {1e6 * pow(10, $i / 100.0)}]
        set x [expr {$f / $pole}]
        lappend frequencies $f
        lappend reals [expr {-3.0 / (1 + $x * $x)}]
        lappend imaginaries [expr {3.0 * $x / (1 + $x * $x)}]
    }
    set figures [stage::response $frequencies $reals $imaginaries 2e9]
    # the delays sit between points, the last pair ending at 1.995 GHz
    set tau [expr {1 / (2 * acos(-1) * $pole)}]
    set first [expr {1e6 * pow(10, 0.005) / $pole}]
    set last [expr {1e6 * pow(10, 3.295) / $pole}]
    set gdv [expr {$tau / (1 + $first * $first) - $tau / (1 + $last * $last)}]
    list [close_to [dict get $figures gain] 3.0 1e-6] \
        [close_to [dict get $figures bandwidth] $pole 2e-3] \
        [close_to [dict get $figures gdv] $gdv 2e-3]
} -result {1 1 1}

test response-2 {a pure delay of 1 ns wraps the phase and has a flat group delay} -body {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e6 * pow(10, $i / 100.0)}]
        set angle [expr {-2 * acos(-1) * $f * 1e-9}]
        lappend frequencies $f
        lappend reals [expr {2.0 * cos($angle)}]
        lappend imaginaries [expr {2.0 * sin($angle)}]
    }
    expr {[dict get [stage::response $frequencies $reals $imaginaries 2e9] gdv] < 1e-15}
} -result 1

test response-3 {a response that never falls 3 dB has no bandwidth} -body {
    dict get [stage::response {1e6 1e9 1e10} {1 1 1} {0 0 0} 2e9] bandwidth
} -result {}

# the deck

set cell_text {* stand-in
.subckt ch_stage vdd vss inp inn outp outn xp xn vbn
xrfp fp xp sky130_fd_pr__res_generic_po w=2 l=12.1   ; rf 300 ohm
xrfn fn xn sky130_fd_pr__res_generic_po w=2
+ l=12.1
xr1p vdd tp sky130_fd_pr__res_generic_po w=1 l=1.21
xr2p tp outp sky130_fd_pr__res_generic_po w=2 l=10.9
xr1n vdd tn sky130_fd_pr__res_generic_po w=1 l=1.21
xr2n tn outn sky130_fd_pr__res_generic_po w=2 l=10.9
.ends
}

test deck-1 {each copy is renamed and gets l = R (w - 0.056) / 48.2} -body {
    set entry [dict create r1 40.0 r2 160.0 rf 236.4]
    set copy [stage::cell_copy $cell_text 3 [stage::lengths $entry [stage::widths $cell_text]]]
    list [regexp -all -line {^\.subckt ch_stage_3 } $copy] [regexp -all -line {^\.ends ch_stage_3$} $copy] \
        [regexp -all -inline -line {^xr1p .*$} $copy] [regexp -all -inline -line {^xrfn .*$} $copy] \
        [regexp -all {rf 300} $copy]
} -result [list 1 1 \
    [list "xr1p vdd tp sky130_fd_pr__res_generic_po w=1 l=[format %.3f [expr {round(40.0 * 0.944 / 48.2 / 0.005) * 0.005}]]"] \
    [list "xrfn fn xn sky130_fd_pr__res_generic_po w=2 l=[format %.3f [expr {round(236.4 * 1.944 / 48.2 / 0.005) * 0.005}]]"] \
    0]

test deck-2 {a cell without one of the six resistors is refused} -body {
    stage::cell_copy [string map {xr2n xr9n} $cell_text] 1 \
        [dict create xr1p 1 xr1n 1 xr2p 1 xr2n 1 xrfp 1 xrfn 1]
} -returnCodes error -result {the cell has no resistor xr2n}

# headroom

test drop-1 {a set whose R1 and Rf drop more than the stack spares is skipped} -body {
    set sets [stage::solve 5.97 0.6 1e-3 7.5e-3 {0.5 9} 0.17]
    list [dict exists [lindex $sets 0] skip] [dict exists [lindex $sets 1] skip] \
        [close_to [dict get [lindex $sets 1] rf] 300.0 1e-3]
} -result {1 0 1}

test drop-2 {without a drop limit no set is skipped for headroom} -body {
    llength [lmap entry [stage::solve 5.97 0.6 1e-3 7.5e-3 {0.5 9}] {
        if {[dict exists $entry skip]} {set entry} else continue
    }]
} -result 0

# command line, as a child process

test line-1 {the equations alone, without ngspice} -body {
    lassign [run --gain 3.2 --swing 0.4 --ratios "1 4" --simulate no] status output
    list $status [regexp -all -line {^\s+4\.00\s+40\.0\s+160\.0\s+236\.4\s+3\.200\s} $output]
} -result {0 1}

foreach {name arguments} {
    swing-1 {--gain 3.2 --swing abc}
    swing-2 {--gain 3.2 --swing 0}
    swing-3 {--gain 3.2 --swing -0.4}
    swing-4 {--gain 3.2}
    swing-5 {--gain 3.2 --swing}
    swing-6 {--gain 3.2 --swing 0.4V}
    gain-1 {--gain three --swing 0.4}
    gain-2 {--gain 0 --swing 0.4}
    gain-3 {--gain -3.2 --swing 0.4}
    gain-4 {--swing 0.4}
    gain-5 {--swing 0.4 --gain}
    option-1 {--gain 3.2 --swing 0.4 --ratio 4}
    option-2 {--gain 3.2 --swing 0.4 --ratios "4 x"}
} {
    test $name "refused: $arguments" -body {
        lassign [run {*}$arguments --simulate no] status output
        set option [expr {[string match swing* $name] ? "swing" : [string match gain* $name] ? "gain" : "ratio"}]
        list [expr {$status != 0}] [regexp -- "^stage: .*$option" $output] \
            [regexp -all -line {^\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+} $output]
    } -result {1 1 0}
}

test swing-7 {a garbled swing is refused before ngspice is run} -body {
    lassign [run --gain 3.2 --swing abc --work /nonexistent/stage] status output
    list $status [string match "*'abc' is not a number*" $output]
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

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

set ideal [dict create gm1 7.5e-3 gm2 7.5e-3 go1 0.0 go2 0.0 af 1.0 rs 0.0]
set real_devices [dict create gm1 9.0e-3 gm2 8.15e-3 go1 0.63e-3 go2 0.55e-3 af 0.89 rs 84.2]

test inverse-1 {Rf solved for a gain gives that gain back} -body {
    set misses {}
    foreach gain {1.5 3.2 4.47 8} {
        foreach ratio {0 0.25 0.5 1 2 4.9 8} {
            foreach devices [list $ideal $real_devices [dict replace $real_devices gm1 5e-3 af 0.7]] {
                lassign [stage::loads 0.4 1e-3 $ratio] r1 r2
                set rf [stage::feedback $gain 0.4 1e-3 $ratio $devices]
                if {$rf > 0 && $rf < Inf && ![close_to [stage::gain $ratio $r1 $rf $devices] $gain 1e-12]} {
                    lappend misses [list $gain $ratio $devices]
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

test inverse-3 {a known set by hand, gain 3.2 at R2/R1 4 with ideal devices of 7.5 mS} -body {
    # R1 = 40, Z = 200 ohm, k = 0.2: Rf = 3.2 (1 + 0.2 * 1.5) / (7.5m * 7.5m * 200)
    format %.4f [stage::feedback 3.2 0.4 1e-3 4 $ideal]
} -result [format %.4f [expr {3.2 * 1.3 / (7.5e-3 * 7.5e-3 * 200.0)}]]

test inverse-4 {the follower's gain and resistance and the output conductances all move Rf} -body {
    set base [stage::feedback 3.2 0.4 1e-3 4 $real_devices]
    lmap {name value} {af 0.7 rs 150 go1 1e-3 go2 1e-3} {
        expr {[stage::feedback 3.2 0.4 1e-3 4 [dict replace $real_devices $name $value]] != $base}
    }
} -result {1 1 1 1}

test inverse-5 {a gain that the output conductance caps gives no finite Rf and is skipped} -body {
    set entry [lindex [stage::solve 40 0.4 1e-3 $real_devices {1}] 0]
    list [dict get $entry rf] [dict exists $entry skip] [dict exists $entry predicted]
} -result {Inf 1 0}

# plain pair limit

test pair-1 {with R2 = 0 and no feedback the stage is two plain pairs, each loaded by its output conductance} -body {
    set devices [dict replace $real_devices af 0.0]
    set rt [expr {300.0 + 84.2}]
    set expected [expr {9.0e-3 / (1.0 / $rt + 0.63e-3) * 8.15e-3 / (1.0 / 100.0 + 0.55e-3)}]
    close_to [stage::gain 0 100.0 300.0 $devices] $expected 1e-12
} -result 1

test pair-2 {with R2 = 0 and a large loop gain the stage is the input pair loaded by Rf and rs} -body {
    set devices [dict create gm1 7.5e-3 gm2 1e3 go1 0.0 go2 0.0 af 1.0 rs 50.0]
    close_to [stage::gain 0 200.0 400.0 $devices] [expr {7.5e-3 * 450.0}] 1e-4
} -result 1

test pair-3 {R2/R1 multiplies the gain by 1 + R2/R1 when the loop gain is large} -body {
    set devices [dict create gm1 7.5e-3 gm2 1e3 go1 0.0 go2 0.0 af 1.0 rs 0.0]
    close_to [expr {[stage::gain 4 100.0 300.0 $devices] / [stage::gain 0 100.0 300.0 $devices]}] 5.0 1e-4
} -result 1

# device figures

test devices-1 {given figures are read with their scales} -body {
    stage::devices_given {gm1 9m gm2 8.15m go1 0.63m go2 0 af 0.89 rs 84.2}
} -result {gm1 0.009000000000000001 gm2 0.008150000000000001 go1 0.00063 go2 0.0 af 0.89 rs 84.2}

foreach {name text} {
    devices-2 {gm1 9m gm2 8m go1 0 go2 0 af 0.9}
    devices-3 {gm1 9m gm2 8m go1 0 go2 0 af 0.9 rs 80 gm5 1m}
    devices-4 {gm1 nine gm2 8m go1 0 go2 0 af 0.9 rs 80}
    devices-5 {gm1 9m gm2 8m go1 -1m go2 0 af 0.9 rs 80}
    devices-6 {gm1 9m gm2 8m go1 0 go2 0 af 0 rs 80}
    devices-7 {gm1 9m gm2}
} {
    test $name "refused devices: $text" -body {
        stage::devices_given $text
    } -returnCodes error -match glob -result "--devices*"
}

set op_text {Circuit: * ch_stage devices at I0/2
gm1 = 9.000000e-03
gds1 = 6.330000e-04
gmbs1 = 1.900000e-03
gm2 = 8.154000e-03
gds2 = 5.532000e-04
gmbs2 = 1.700000e-03
gm5 = 1.000000e-02
gds5 = 5.000000e-04
gmbs5 = 1.500000e-03
}

test op-1 {follower gain and resistance from gm, gmbs and gds} -body {
    set devices [stage::op_figures $op_text]
    list [dict get $devices gm1] [dict get $devices go2] \
        [close_to [dict get $devices af] [expr {10.0 / 12.0}] 1e-12] \
        [close_to [dict get $devices rs] [expr {1.0 / 12e-3}] 1e-12]
} -result {9.000000e-03 5.532000e-04 1 1}

test op-2 {a missing figure fails} -body {
    stage::op_figures [string map {"gmbs5 = 1.500000e-03" ""} $op_text]
} -returnCodes error -result {the operating point gives no gmbs5}

test op-3 {a garbled figure fails} -body {
    stage::op_figures [string map {"gm2 = 8.154000e-03" "gm2 = nan"} $op_text]
} -returnCodes error -result {the operating point gives gm2 as 'nan'}

test op-4 {the deck biases the cell's own devices at I0/2} -body {
    set cell {.subckt ch_stage vdd vss inp inn outp outn xp xn vbn
xm1 xp inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16   ; pair
xm3 outp xp s2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10
xm5 vdd tp fp vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32
.ends}
    set options [dict create vdd 1.8 cm 1.1 swing 0.4 i0 1e-3 corner tt]
    set deck [stage::op_deck $options $cell /kit/sky130.lib.spice]
    list [regexp -all -line {^i[125] s[125] 0 0.0005$} $deck] \
        [regexp -all -line {^xq1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16$} $deck] \
        [regexp -all -line {^xq5 supply g5 s5 0 sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32$} $deck] \
        [regexp -all -line {^vd2 d2 0 1.7$} $deck] [regexp -all -line {^\.lib /kit/sky130.lib.spice tt$} $deck]
} -result {3 1 1 1 1}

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
    set sets [stage::solve 5.97 0.6 1e-3 $ideal {0.5 9} 0.25]
    list [dict exists [lindex $sets 0] skip] [dict exists [lindex $sets 1] skip] \
        [close_to [dict get [lindex $sets 1] rf] [expr {5.97 * 1.225 / (7.5e-3 * 7.5e-3 * 300.0)}] 1e-9]
} -result {1 0 1}

test drop-2 {without a drop limit no set is skipped for headroom} -body {
    llength [lmap entry [stage::solve 5.97 0.6 1e-3 $ideal {0.5 9}] {
        if {[dict exists $entry skip]} {set entry} else continue
    }]
} -result 0

# command line, as a child process

test line-1 {the equations alone, without ngspice} -body {
    lassign [run --gain 3.2 --swing 0.4 --i0 1m --ratios "1 4" --simulate no \
        --devices "gm1 7.5m gm2 7.5m go1 0 go2 0 af 1 rs 0"] status output
    list $status [regexp -all -line {^\s+4\.00\s+40\.0\s+160\.0\s+369\.8\s+3\.200\s} $output]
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

#!/usr/bin/env tclsh

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pi 3.14159265358979
    variable blocks {stage1 stage2 stage3 driver}
}

proc model::fail {message} {
    return -code error -errorcode {MODEL INPUT} $message
}

proc model::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc model::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# wrdata of complex vectors: per vector the frequency, the real part and the
# imaginary part; the result is a dict of block name to {freqs reals imags}
proc model::read_blocks {path names} {
    set columns [expr {3 * [llength $names]}]
    set result [dict create]
    foreach name $names {
        dict set result $name [list {} {} {}]
    }
    set lineno 0
    foreach line [split [read_text $path] \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            fail "$path line $lineno: expected $columns columns, got [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $lineno: '$field' is not a number"
            }
        }
        set index 0
        foreach name $names {
            lassign [lrange $fields $index [expr {$index + 2}]] freq real imag
            lassign [dict get $result $name] freqs reals imags
            dict set result $name [list [lappend freqs $freq] [lappend reals $real] [lappend imags $imag]]
            incr index 3
        }
    }
    foreach name $names {
        if {[llength [lindex [dict get $result $name] 0]] < 3} {
            fail "$path holds fewer than 3 points of $name"
        }
    }
    return $result
}

# Second-order fit of the magnitude, |H|^2 = G^2 / ((1 - (w/w0)^2)^2 + (w/(w0 q))^2).
# G is the response at the first point. G^2/|H|^2 - 1 = c1 w^2 + c2 w^4, with
# c2 = 1/w0^4 and c1 = 1/(w0 q)^2 - 2/w0^2, is fitted by least squares up to
# fmax; the phase is left out, as each block has more delay than two poles give.
proc model::fit_section {freqs reals imags fmax} {
    variable pi
    set gain [expr {hypot([lindex $reals 0], [lindex $imags 0])}]
    if {[lindex $reals 0] < 0} {
        set gain [expr {-$gain}]
    }
    if {$gain == 0} {
        fail "the block has no gain at [lindex $freqs 0] Hz"
    }

    # w in units of 1e9 rad/s keeps the sums well scaled
    set s4 0.0
    set s6 0.0
    set s8 0.0
    set y2 0.0
    set y4 0.0
    set points 0
    foreach freq $freqs real $reals imag $imags {
        if {$freq > $fmax} break
        set magnitude2 [expr {$real * $real + $imag * $imag}]
        if {$magnitude2 == 0} {
            fail "the block has no response at $freq Hz"
        }
        set y [expr {$gain * $gain / $magnitude2 - 1.0}]
        set w2 [expr {(2.0 * $pi * $freq / 1e9) ** 2}]
        set s4 [expr {$s4 + $w2 * $w2}]
        set s6 [expr {$s6 + $w2 * $w2 * $w2}]
        set s8 [expr {$s8 + $w2 * $w2 * $w2 * $w2}]
        set y2 [expr {$y2 + $y * $w2}]
        set y4 [expr {$y4 + $y * $w2 * $w2}]
        incr points
    }
    if {$points < 3} {
        fail "fewer than 3 points below [format %g $fmax] Hz to fit"
    }
    set determinant [expr {$s4 * $s8 - $s6 * $s6}]
    if {$determinant <= 0} {
        fail "the points below [format %g $fmax] Hz do not fix a second-order section"
    }
    set c1 [expr {($y2 * $s8 - $y4 * $s6) / $determinant}]
    set c2 [expr {($s4 * $y4 - $s6 * $y2) / $determinant}]
    if {$c2 <= 0} {
        fail "the response does not fall like a second-order section (c2 = $c2)"
    }
    set a [expr {sqrt($c2)}]
    set b2 [expr {$c1 + 2.0 * $a}]
    if {$b2 <= 0} {
        fail "the response peaks more than a second-order section can (c1 = $c1, c2 = $c2)"
    }
    set w0 [expr {1e9 / sqrt($a)}]
    set q [expr {sqrt($a) / sqrt($b2)}]

    # the section must follow the block's magnitude across the band
    set worst 0.0
    foreach freq $freqs real $reals imag $imags {
        if {$freq > $fmax} break
        set x [expr {2.0 * $pi * $freq / $w0}]
        set model [expr {abs($gain) / sqrt((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}]
        set worst [expr {max($worst, abs($model / hypot($real, $imag) - 1.0))}]
    }
    if {$worst > 0.02} {
        fail "a second-order section misses the block's magnitude by [format %.1f [expr {100.0 * $worst}]]% below [format %g $fmax] Hz"
    }
    return [dict create gain $gain f0 [expr {$w0 / (2.0 * $pi)}] q $q misfit $worst]
}

# lines "name = number" from a log; every name asked for must be there
proc model::read_figures {path names} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s|$)} $line -> name value]
                && [is_number $value]} {
            dict set figures $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path has no figure $name"
        }
    }
    return $figures
}

proc model::error_pct {model chain} {
    if {$chain <= 0} {
        fail "the transistor bandwidth $chain is not positive"
    }
    expr {100.0 * abs($model - $chain) / $chain}
}

proc model::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc model::deck_head {title} {
    variable root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            fail "$name does not name a file; run this through signoff"
        }
    }
    return [join [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/raklim.spice" \
        ".include $root/tb/bias.inc" \
        "" \
        "* supplies" \
        "vvdd vdd 0 {vdd}" \
        "vvtt vtt 0 {vtt}" \
        "" \
        "xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim" \
        "cload outp outn 100f" \
        "vclk cmp_clk 0 0" \
        "vshort short 0 0" \
        "" \
        "* code 32" \
        "vc5 code5 0 {vdd}" \
        "vc4 code4 0 0" \
        "vc3 code3 0 0" \
        "vc2 code2 0 0" \
        "vc1 code1 0 0" \
        "vc0 code0 0 0" \
        ""] \n]
}

# each stage with its follower, the driver and the whole chain, in place
proc model::ac_deck {} {
    return "[deck_head {raklim model blocks, small signal}]
* 50 ohm sources at the termination level
vsp srcp 0 {vtt} ac 1
vsn srcn 0 {vtt} ac -1
rsp srcp inp 50
rsn srcn inn 50

.control
set num_threads=1
ac dec 50 1meg 20g
let pins = v(inp) - v(inn)
let first = v(xdut.xcore.f1p) - v(xdut.xcore.f1n)
let second = v(xdut.xcore.f2p) - v(xdut.xcore.f2n)
let core = v(xdut.corep) - v(xdut.coren)
let output = v(outp) - v(outn)
let stage1 = first / pins
let stage2 = second / first
let stage3 = core / second
let driver = output / core
wrdata blocks.txt stage1 stage2 stage3 driver
let chain_db = db(output / pins)
meas ac chain_gain_db find chain_db at=1meg
let cut = chain_gain_db - 3
meas ac chain_bw_hz when chain_db=cut fall=1
.endc
.end
"
}

# limits with the chain overdriven, then the offset at codes 0, 32 and 63
proc model::dc_deck {} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![is_number $env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD does not hold the supply"
    }
    set vdd $env(SIGNOFF_VDD)
    return "[deck_head {raklim model blocks, large signal and trim}]
* differential drive at the termination level
vdm dm 0 0
bsp srcp 0 v = v(vtt) + 0.5 * v(dm)
bsn srcn 0 v = v(vtt) - 0.5 * v(dm)
rsp srcp inp 50
rsn srcn inn 50

.control
set num_threads=1
dc vdm -0.2 0.2 0.004
let first = v(xdut.xcore.f1p) - v(xdut.xcore.f1n)
let second = v(xdut.xcore.f2p) - v(xdut.xcore.f2n)
let core = v(xdut.corep) - v(xdut.coren)
let output = v(outp) - v(outn)
meas dc first_max max first
meas dc first_min min first
meas dc second_max max second
meas dc second_min min second
meas dc core_max max core
meas dc core_min min core
meas dc output_max max output
meas dc output_min min output

* offset at the pins where the output crosses zero
dc vdm -0.05 0.05 0.0005
let pins = v(inp) - v(inn)
let output = v(outp) - v(outn)
meas dc cross_mid find pins when output=0
alter vc5 dc = 0
dc vdm -0.05 0.05 0.0005
let pins = v(inp) - v(inn)
let output = v(outp) - v(outn)
meas dc cross_low find pins when output=0
alter vc5 dc = $vdd
alter vc4 dc = $vdd
alter vc3 dc = $vdd
alter vc2 dc = $vdd
alter vc1 dc = $vdd
alter vc0 dc = $vdd
dc vdm -0.05 0.05 0.0005
let pins = v(inp) - v(inn)
let output = v(outp) - v(outn)
meas dc cross_high find pins when output=0
.endc
.end
"
}

proc model::spice {work name text} {
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    write_file $deck $text

    # wrdata writes beside the deck
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b -o $log $deck >@ stdout 2>@ stderr} message]
    cd $here
    if {$failed} {
        fail "ngspice failed on $deck: $message (log in $log)"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*error\b|failed|no such vector|measure.*out of interval} $line]} {
            fail "$log: $line"
        }
    }
    return $log
}

# parameters of raklim_model, as defparams into the bandwidth testbench
proc model::params_sv {params} {
    set lines [list "module raklim_fit;"]
    dict for {name value} $params {
        lappend lines "  defparam bandwidth_tb.model.$name = [format %.9g $value];"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

proc model::run_model {work params} {
    variable root
    set source [file join $work raklim_fit.sv]
    set binary [file join $work bandwidth_tb.vvp]
    write_file $source [params_sv $params]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model raklim.sv] \
            [file join $root model bandwidth_tb.sv] $source 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        fail "vvp failed: $output"
    }
    set log [file join $work bandwidth_tb.log]
    write_file $log $output
    return [read_figures $log {model_dc_gain model_bw_hz}]
}

proc model::main {} {
    variable blocks
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set; run this through signoff (make model)"
    }
    set work $env(SIGNOFF_DIR)
    file mkdir $work

    # block simulations
    set ac_log [spice $work ac [ac_deck]]
    set chain [read_figures $ac_log {chain_gain_db chain_bw_hz}]
    set responses [read_blocks [file join $work blocks.txt] $blocks]
    set dc_log [spice $work dc [dc_deck]]
    set large [read_figures $dc_log {first_max first_min second_max second_min core_max core_min
        output_max output_min cross_mid cross_low cross_high}]

    # sections fitted up to 1.5 times the chain's bandwidth, where its -3 dB point is made
    set fmax [expr {1.5 * [dict get $chain chain_bw_hz]}]
    set params [dict create]
    set index 0
    foreach block $blocks {
        lassign [dict get $responses $block] freqs reals imags
        set fit [fit_section $freqs $reals $imags $fmax]
        set prefix [string toupper $block]
        dict set params ${prefix}_GAIN [dict get $fit gain]
        dict set params ${prefix}_F0 [dict get $fit f0]
        dict set params ${prefix}_Q [dict get $fit q]
    }
    foreach {block node} {stage1 first stage2 second stage3 core} {
        set prefix [string toupper $block]
        dict set params ${prefix}_LIMIT [expr {([dict get $large ${node}_max] - [dict get $large ${node}_min]) / 2.0}]
    }
    dict set params DRIVER_SWING [expr {[dict get $large output_max] - [dict get $large output_min]}]

    # the offset is minus the input at which the output crosses zero
    set offset_mid [expr {-1000.0 * [dict get $large cross_mid]}]
    set offset_low [expr {-1000.0 * [dict get $large cross_low]}]
    set offset_high [expr {-1000.0 * [dict get $large cross_high]}]
    dict set params OFFSET_MV $offset_mid
    dict set params TRIM_STEP_MV [expr {($offset_high - $offset_low) / 63.0}]

    set figures [run_model $work $params]
    set bw_model [dict get $figures model_bw_hz]
    set bw_chain [dict get $chain chain_bw_hz]

    # parameters, for the datasheet
    set lines {}
    foreach block $blocks {
        set prefix [string toupper $block]
        lappend lines "${block}_gain [dict get $params ${prefix}_GAIN] V/V"
        lappend lines "${block}_f0 [dict get $params ${prefix}_F0] Hz"
        lappend lines "${block}_q [dict get $params ${prefix}_Q] -"
    }
    foreach block {stage1 stage2 stage3} {
        lappend lines "${block}_limit [dict get $params [string toupper $block]_LIMIT] V"
    }
    lappend lines "driver_swing [dict get $params DRIVER_SWING] Vppd"
    lappend lines "offset [dict get $params OFFSET_MV] mV"
    lappend lines "trim_step [dict get $params TRIM_STEP_MV] mV"
    lappend lines "gain_model [dict get $figures model_dc_gain] V/V"
    lappend lines "gain_chain [expr {10.0 ** ([dict get $chain chain_gain_db] / 20.0)}] V/V"
    lappend lines "bw_model $bw_model Hz"
    lappend lines "bw_chain $bw_chain Hz"
    write_file [file join $work model.par] "[join $lines \n]\n"

    foreach block $blocks {
        set prefix [string toupper $block]
        puts [format "%s_gain = %.4f" $block [dict get $params ${prefix}_GAIN]]
        puts [format "%s_f0_ghz = %.4f" $block [expr {[dict get $params ${prefix}_F0] / 1e9}]]
        puts [format "%s_q = %.4f" $block [dict get $params ${prefix}_Q]]
    }
    foreach block {stage1 stage2 stage3} {
        puts [format "%s_limit_mv = %.2f" $block [expr {1000.0 * [dict get $params [string toupper $block]_LIMIT]}]]
    }
    puts [format "driver_swing_mvppd = %.2f" [expr {1000.0 * [dict get $params DRIVER_SWING]}]]
    puts [format "offset_mv = %.4f" $offset_mid]
    puts [format "trim_step_mv = %.4f" [dict get $params TRIM_STEP_MV]]
    puts [format "gain_model_db = %.3f" [expr {20.0 * log10([dict get $figures model_dc_gain])}]]
    puts [format "gain_chain_db = %.3f" [dict get $chain chain_gain_db]]
    puts [format "bw_model_ghz = %.4f" [expr {$bw_model / 1e9}]]
    puts [format "bw_chain_ghz = %.4f" [expr {$bw_chain / 1e9}]]
    puts [format "bw_error_pct = %.3f" [error_pct $bw_model $bw_chain]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}

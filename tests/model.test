package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

set pi 3.14159265358979

# second-order response G w0^2 / (s^2 + s w0/q + w0^2), times an optional pure delay
proc section {gain f0 q {delay 0}} {
    global pi
    set freqs {}
    set reals {}
    set imags {}
    for {set k 0} {$k <= 215} {incr k} {
        set freq [expr {1e6 * 10.0 ** ($k / 50.0)}]
        set x [expr {$freq / $f0}]
        set den_real [expr {1.0 - $x * $x}]
        set den_imag [expr {$x / $q}]
        set den2 [expr {$den_real * $den_real + $den_imag * $den_imag}]
        set real [expr {$gain * $den_real / $den2}]
        set imag [expr {-$gain * $den_imag / $den2}]
        set phase [expr {-2.0 * $pi * $freq * $delay}]
        lappend freqs $freq
        lappend reals [expr {$real * cos($phase) - $imag * sin($phase)}]
        lappend imags [expr {$real * sin($phase) + $imag * cos($phase)}]
    }
    list $freqs $reals $imags
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc fitted {gain f0 q {delay 0} {fmax 5e9}} {
    lassign [section $gain $f0 $q $delay] freqs reals imags
    set fit [model::fit_section $freqs $reals $imags $fmax]
    list [near [dict get $fit gain] $gain 1e-3] [near [dict get $fit f0] $f0 1e-3] [near [dict get $fit q] $q 1e-3]
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc refused {script} {
    set code [catch {uplevel 1 $script} message options]
    list $code [expr {$code == 1 && [dict get $options -errorcode] eq {MODEL INPUT}}]
}

test fit-1 {a known section comes back} -body {
    fitted 3.1 3.3e9 0.68
} -result {1 1 1}

test fit-2 {a slower, flatter section comes back, not swapped with the first} -body {
    fitted 2.4 1.6e9 0.55
} -result {1 1 1}

test fit-3 {a pure delay leaves the magnitude fit alone} -body {
    fitted 3.1 3.3e9 0.68 40e-12
} -result {1 1 1}

test fit-4 {an inverting block keeps its sign} -body {
    lassign [section -2.0 4e9 0.6] freqs reals imags
    expr {[dict get [model::fit_section $freqs $reals $imags 5e9] gain] < 0}
} -result 1

test fit-5 {too few points in the band fails} -body {
    lassign [section 3.1 3.3e9 0.68] freqs reals imags
    refused {model::fit_section $freqs $reals $imags 1.05e6}
} -result {1 1}

test fit-6 {a flat response fails} -body {
    lassign [section 3.1 3.3e9 0.68] freqs reals imags
    set count [llength $freqs]
    refused {model::fit_section $freqs [lrepeat $count 3.1] [lrepeat $count 0.0] 5e9}
} -result {1 1}

test fit-7 {a rising response fails} -body {
    set rising {}
    foreach freq [lindex [section 3.1 3.3e9 0.68] 0] {
        lappend rising [expr {3.1 * (1.0 + ($freq / 3.3e9) ** 2)}]
    }
    refused {model::fit_section [lindex [section 3.1 3.3e9 0.68] 0] $rising [lrepeat [llength $rising] 0.0] 5e9}
} -result {1 1}

test blocks-1 {complex columns are read per block} -body {
    set path [write blocks.txt " 1e6 3.0 -0.01 1e6 2.0 0.0\n 2e6 2.9 -0.02 2e6 1.9 0.0\n 4e6 2.8 -0.03 4e6 1.8 0.0\n"]
    set blocks [model::read_blocks $path {first second}]
    list [lindex [dict get $blocks first] 1] [lindex [dict get $blocks second] 0]
} -result {{3.0 2.9 2.8} {1e6 2e6 4e6}}

test blocks-2 {a short line fails} -body {
    set path [write short.txt " 1e6 3.0 -0.01 1e6 2.0\n"]
    refused {model::read_blocks $path {first second}}
} -result {1 1}

test blocks-3 {a garbled number fails} -body {
    set path [write garbled.txt " 1e6 3.0 -0.01 1e6 2.0 nan\n"]
    refused {model::read_blocks $path {first second}}
} -result {1 1}

test blocks-4 {a missing file fails} -body {
    refused {model::read_blocks [file join $scratch none.txt] {first}}
} -result {1 1}

test figures-1 {measures with a trailing at= are read} -body {
    set path [write figures.log "first_max           =  2.278175e-01 at=  2.000000e-01\nchain_bw_hz = 1.85e9\n"]
    set figures [model::read_figures $path {first_max chain_bw_hz}]
    list [dict get $figures first_max] [dict get $figures chain_bw_hz]
} -result {0.2278175 1850000000.0}

test figures-2 {a missing figure fails} -body {
    set path [write missing.log "chain_bw_hz = 1.85e9\n"]
    refused {model::read_figures $path {chain_gain_db chain_bw_hz}}
} -result {1 1}

test error-1 {the error is a magnitude, high or low} -body {
    list [model::error_pct 2.0e9 1.6e9] [model::error_pct 1.2e9 1.6e9]
} -result {25.0 25.0}

test error-2 {a chain with no bandwidth fails} -body {
    refused {model::error_pct 1.0e9 0}
} -result {1 1}

test sv-1 {parameters become defparams of the testbench's model} -body {
    model::params_sv [dict create STAGE1_GAIN 3.25 DRIVER_F0 5.8e9]
} -result "module raklim_fit;\n  defparam bandwidth_tb.model.STAGE1_GAIN = 3.25;\n  defparam bandwidth_tb.model.DRIVER_F0 = 5.8e+09;\nendmodule\n"

# four critically damped sections are eight real poles at f0, so the -3 dB
# point is f0 sqrt(2^(1/8) - 1) and the gain is the product
test run-1 {the model in icarus gives the known bandwidth and gain} -constraints {} -body {
    set params [dict create]
    foreach block {STAGE1 STAGE2 STAGE3 DRIVER} gain {3.0 2.0 2.5 1.5} {
        dict set params ${block}_GAIN $gain
        dict set params ${block}_F0 10e9
        dict set params ${block}_Q 0.5
    }
    foreach block {STAGE1 STAGE2 STAGE3} {
        dict set params ${block}_LIMIT 10.0
    }
    dict set params DRIVER_SWING 20.0
    dict set params OFFSET_MV 0.0
    set work [file join $scratch run]
    file mkdir $work
    set figures [model::run_model $work $params]
    list [near [dict get $figures model_bw_hz] [expr {10e9 * sqrt(2.0 ** 0.125 - 1.0)}] 2e-3] \
        [near [dict get $figures model_dc_gain] 22.5 1e-3]
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {!$failed} {file delete -force $scratch}
exit $failed

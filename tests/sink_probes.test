package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools sink_probes.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sink_probes_test_[pid]]
file mkdir $scratch

proc run {args} {
    global tool
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    list $status $output
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set core {.subckt la_core vdd vss inp inn outp outn xp xn vbn vbl vbs
Xm3 xs2.fn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
Xm17 vdd xs1.tn xs1.fn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 m=32 mult=32
Xm36 xs1.fn vbs vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
Xm64 vss vbs xs1.fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2
.ends la_core
}

test sinks-1 {each sink is found by its terminals, drain and source either way round} -body {
    set target [file join $scratch sinks.inc]
    run [write core.spice $core] $target
    lindex [split [string trim [slurp $target]] \n] end
} -result {.param sink_p=64 sink_n=36}

test sinks-2 {a side without a sink is refused} -body {
    lassign [run [write one.spice [string map {{Xm64 vss vbs xs1.fp} {Xm64 vss vbn xs1.fp}} $core]] [file join $scratch one.inc]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {sink_probes: no device on vbs sinks xs1.fp}}

test sinks-3 {two sinks on one side are refused} -body {
    lassign [run [write two.spice [string map {{Xm64 vss vbs xs1.fp} {Xm64 vss vbs xs1.fn}} $core]] [file join $scratch two.inc]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {sink_probes: more than one device sinks xs1.fn}}

file delete -force $scratch
cleanupTests

#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv bench seed
if {$bench eq "" || ![string is integer -strict $seed] || $seed < 1} {
    puts stderr "run_sample: give a bench name and a seed of 1 or more (got '$bench' and '$seed')"
    exit 2
}
set deck [file join $root tb $bench.sp]
if {![file exists $deck]} {
    puts stderr "run_sample: no testbench $deck"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "run_sample: PDK_ROOT is not set"
    exit 2
}

set folder [file join $root build sample $bench-$seed]
file delete -force $folder
file mkdir $folder

# d_cosim takes a path in lower case, so the logic is linked in beside the deck
set logic [file join $root build raklim_cal.vvp]
if {[file exists $logic]} {
    file link -symbolic [file join $folder raklim_cal.vvp] $logic
}

# the project's own includes are read in, as ngspice would not expand $ROOT in them
proc inline {path root} {
    global inlined
    lappend inlined [file normalize $path]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [string map [list "\$ROOT/build/raklim_cal.vvp" ./raklim_cal.vvp "\$ROOT" $root] $text]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> included]
                && [string first $root [file normalize $included]] == 0} {
            lappend lines [inline $included $root]
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}

set inlined {}
set body [inline $deck $root]
set body [join [lrange [split $body \n] 1 end] \n]
regsub -all -line {^\.end\s*$} $body "" body

# the draw follows ngspice's seed and the order of this netlist, so it matches
# signoff's sample N only while both netlists keep the same order
set lines [list "* $bench at tt, mismatch seed $seed" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt_mm" \
    ".option seed=$seed" ".temp 27" ".param vdd=1.8 vtt=1.0" \
    ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
foreach cell [lsort [glob [file join $root spice *.spice]]] {
    if {[file normalize $cell] ni $inlined} {
        lappend lines ".include $cell"
    }
}
set channel [open [file join $folder run.sp] w]
puts $channel [join $lines \n]
puts $channel $body
puts $channel ".end"
close $channel

set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $channel

cd $folder
if {[catch {exec ngspice -b run.sp >& run.log}]} {
    puts stderr "run_sample: ngspice failed, see $folder/run.log"
    exit 1
}
set channel [open run.log]
set log [read $channel]
close $channel
if {[regexp -line {^(Error|.*failed!|.*Timestep too small).*$} $log line]} {
    puts stderr "run_sample: $line (see $folder/run.log)"
    exit 1
}
foreach line [split $log \n] {
    if {[regexp {^([a-z_]+_(mv|ma|code|done))\s*=\s*(\S+)} $line -> name]} {
        puts [string trim $line]
    }
}
if {[file exists $bench.txt]} {
    if {[catch {exec tclsh [file join $root tools eye_measure.tcl] [file join $folder $bench.txt]} figures]} {
        puts stderr "run_sample: $figures"
        exit 1
    }
    puts $figures
}

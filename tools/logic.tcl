#!/usr/bin/env tclsh

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # top, figure, sources
    variable benches {
        raklim_cal_tb       failures       {tb/raklim_cal_tb.sv rtl/raklim_cal.sv model/raklim.sv}
        raklim_cal_reset_tb reset_unknowns {tb/raklim_cal_reset_tb.sv rtl/raklim_cal.sv}
    }
}

proc logic::fail {message} {
    return -code error -errorcode {LOGIC RUN} $message
}

proc logic::work_dir {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir build/logic
    }
    file mkdir $dir
    return $dir
}

# runs a command with stderr folded into its output; a non-zero exit fails
proc logic::run {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            puts $output
            fail "$what exited with status [lindex [dict get $options -errorcode] 2]"
        }
        fail "$what: $output"
    }
    return $output
}

# compiles and runs one testbench, and returns its figure
proc logic::bench {dir top figure sources} {
    variable root
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            fail "cannot find $source"
        }
        lappend paths $path
    }

    set image [file join $dir $top.vvp]
    file delete $image
    set log [run "iverilog for $top" iverilog -g2012 -s $top -o $image {*}$paths]
    if {$log ne ""} {
        puts $log
    }
    set output [run "vvp for $top" vvp -n $image]
    puts $output

    set values [regexp -all -inline -line "^logic\\.$figure = (\\d+)\$" $output]
    if {[llength $values] == 0} {
        fail "$top printed no line 'logic.$figure = N'"
    }
    return [lindex $values end]
}

proc logic::main {arguments} {
    variable benches
    if {[llength $arguments] != 0} {
        puts stderr "usage: tclsh tools/logic.tcl"
        return 2
    }

    if {[catch {
        set dir [work_dir]
        set figures {}
        foreach {top figure sources} $benches {
            lappend figures $figure [bench $dir $top $figure $sources]
        }
    } result options]} {
        if {[dict get $options -errorcode] eq {LOGIC RUN}} {
            puts stderr "logic: $result"
        } else {
            puts stderr "logic: [dict get $options -errorinfo]"
        }
        return 1
    }

    # signoff reads "name = value" under the bench's own name, so the prefix is dropped here
    foreach {figure value} $figures {
        puts "$figure = $value"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [logic::main $argv]
}

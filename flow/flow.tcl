proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc figure {text name} {
    if {![regexp -line "^flow\\.$name = (-?\[0-9.\]+)\$" $text -> value]} {
        fail "no $name in the timing output"
    }
    return $value
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work $root/build/flow
}
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# flow
# Make is run from the work folder with a clean tree there, so the flow writes
# nothing beside its own Makefile and no stale stage is taken as up to date.
foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}
file mkdir $work
cd $work
set make [list make --file=$env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
    WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make finish >& $work/flow.log}]} {
    fail "the flow stopped, see $work/flow.log"
}
set results $work/results/sky130hd/raklim_cal/base
set reports $work/reports/sky130hd/raklim_cal/base
set logs $work/logs/sky130hd/raklim_cal/base
foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
    if {![file exists $file]} { fail "no [file tail $file]" }
}

# cells after synthesis
set stream [open $reports/synth_stat.txt]
set text [read $stream]
close $stream
if {![regexp -line {^\s*([0-9]+)\s+[0-9.]+\s+cells$} $text -> cells]} {
    fail "no cell count in synth_stat.txt"
}
puts stderr "flow: $cells cells after synthesis"

# routing drc
set stream [open $logs/5_2_route.log]
set text [read $stream]
close $stream
set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = ([0-9]+)} $text]
if {![llength $counts]} { fail "no violation count in 5_2_route.log" }
set drc [lindex $counts end]

# timing, one corner per session
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) $root/flow/constraint.sdc
set setup {}
set hold {}
foreach {corner file} {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} {
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIBERTY) $liberty/$file
    if {[catch {exec openroad -no_init -threads 2 -exit $root/flow/sta.tcl >& $work/sta_$corner.log}]} {
        fail "timing at the $corner corner stopped, see $work/sta_$corner.log"
    }
    set stream [open $work/sta_$corner.log]
    set text [read $stream]
    close $stream
    lappend setup [figure $text setup_slack_ns]
    lappend hold [figure $text hold_slack_ns]
    if {$corner eq "slow"} {
        set antennas [figure $text antennas]
        set area [figure $text core_area_um2]
    }
}

# signoff puts the bench's name in front
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "violations = [expr {$drc + $antennas}]"
puts "core_area_um2 = $area"

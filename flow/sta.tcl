set results $::env(FLOW_RESULTS)
set spef $results/6_final.spef

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $spef
set ::clock_tree_built 1
source $::env(FLOW_SDC)

# a load set after the sdc measured the clock arrivals counts only once the spef is read again
read_spef $spef

foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        error "no constrained $name path"
    }
    puts [format "flow.%s_slack_ns = %.4f" $name $slack]
}

if {$::env(FLOW_CORNER) eq "slow"} {
    puts "flow.antennas = [check_antennas]"

    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    puts [format "flow.core_area_um2 = %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
}

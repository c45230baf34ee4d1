# ==============================================================================
# network_tiling.test   Tests of the RF and LO networks' tiling
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

test network_tiling-1.1 {ports and stage nets in the phase order} -body {
    list [spaq::network_tiling::ports rf] [spaq::network_tiling::stage_nets lo 0 2] \
        [spaq::network_tiling::stage_nets lo 1 2]
} -result {{rf_p rf_n rf_i_p rf_q_p rf_i_n rf_q_n vss} {lo_p lo_p lo_n lo_n} {lo1_i_p lo1_q_p lo1_i_n lo1_q_n}}

test network_tiling-1.4 {phases ABCD repeated, each cyclic pair neighbours} -body {
    spaq::network_tiling::cyclic_order 2
} -result {0 1 2 3 0 1 2 3}

test network_tiling-2.1 {every unit is tiled, with one feeder length per channel side} -body {
    set record [spaq::network_tiling::tile rf {5 6} {1 1}]
    set counts [dict create]
    set lengths [dict create]
    foreach unit [dict get $record units] {
        dict incr counts [dict get $unit stage],[dict get $unit kind]
        foreach end {input output} {
            set attached [dict get $unit $end]
            dict set lengths [dict get $unit stage],[dict get $unit kind],$end \
                [format %.3f [lindex [dict get $attached segments] 0 1]] 1
        }
    }
    list [dict get $counts 1,r] [dict get $counts 1,c] [dict get $counts 2,r] [dict get $counts 2,c] \
        [lsort -unique [lmap {key value} $lengths {llength [dict keys [dict filter $lengths key $key]]}]]
} -result {20 4 24 4 1}

test network_tiling-2.3 {the script loads the units by name and labels every port} -body {
    set script [spaq::network_tiling::script lo {5 6} {1 1} {../../cells}]
    list [regexp {addpath \.\./\.\./cells} $script] [regexp {/work|/home|/tmp} $script] \
        [llength [regexp -all -inline {getcell unit_rppd} $script]] \
        [llength [regexp -all -inline {getcell unit_cmim_rf} $script]] \
        [lmap port [spaq::network_tiling::ports lo] {regexp "label $port " $script}]
} -result {1 0 48 12 {1 1 1 1 1 1 1}}

cleanupTests

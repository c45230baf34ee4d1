# ==============================================================================
# cell_tiling.test   Tests of the tilers' shared script frame and counts
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set typical [dict create mult_deg_parallel 8 mult_tail_units 12 bias_ref_series 13 bias_ref_units 3 \
    bias_cm_top_series 30 bias_cm_bottom_series 12 bias_rep_series 5 bias_rep_units 1 \
    bias_lo_units 1 bias_feed_series 4]

test cell_tiling-3.1 {the scripts name the cells relative to their folder and read the kit first} -body {
    set folder [file join $test_build cell_tiling layout]
    file delete -force $folder
    file mkdir $folder
    spaq::multiplier_tiling::write_multiplier $typical $folder
    spaq::bias_tiling::write_bias $typical $folder
    lmap name {multiplier bias} {
        set lines [split [read_text [file join $folder $name.tcl]] \n]
        list [lsearch -inline -glob $lines addpath*] \
            [expr {[lsearch -glob $lines "gds read*"] < [lsearch -glob $lines "load *"]}] \
            [lsearch -inline -glob $lines "save *"]
    }
} -result {{{addpath ../../../../cells} 1 {save multiplier}} {{addpath ../../../../cells} 1 {save bias}}}

test cell_tiling-3.2 {a missing key fails with its name} -body {
    spaq::multiplier_tiling::multiplier_script [dict remove $typical mult_tail_units] ../cells
} -returnCodes error -result {the sizing has no mult_tail_units}

test cell_tiling-3.3 {a count of 0 fails} -body {
    spaq::bias_tiling::bias_script [dict replace $typical bias_feed_series 0] ../cells
} -returnCodes error -result {bias_feed_series is 0, not a count of at least 1}

test cell_tiling-3.4 {the failure carries the error code of the blocks} -body {
    catch {spaq::bias_tiling::write_bias [dict remove $typical bias_lo_units] [file join $test_build cell_tiling]} \
        message options
    dict get $options -errorcode
} -result {SPAQ BLOCKS}

cleanupTests

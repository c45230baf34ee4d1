# ==============================================================================
# blocks.test   Tests of the multiplier and bias tiling scripts
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Instances of the written script as "cell prefix" -> count, the prefix
# being the instance name without its number
proc leaves {script} {
    set result [dict create]
    set lines [split $script \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp {^getcell (\S+)} [lindex $lines $i] -> cell]} {
            set name [lindex [lindex $lines [expr {$i + 1}]] 1]
            regsub {_[0-9]+$} $name {} prefix
            dict incr result "$cell $prefix"
        }
    }
    return [lsort -stride 2 $result]
}

set ones [dict create mult_deg_parallel 1 mult_tail_units 1 bias_ref_series 1 bias_ref_units 1 \
    bias_cm_top_series 1 bias_cm_bottom_series 1 bias_rep_series 1 bias_rep_units 1 \
    bias_lo_units 1 bias_feed_series 1]
set typical [dict create mult_deg_parallel 8 mult_tail_units 12 bias_ref_series 13 bias_ref_units 3 \
    bias_cm_top_series 30 bias_cm_bottom_series 12 bias_rep_series 5 bias_rep_units 1 \
    bias_lo_units 1 bias_feed_series 4]

# ------------------------------------------------------------------------------
# Multiplier
# ------------------------------------------------------------------------------

test blocks-1.1 {a multiplier of single units holds one of each and a dummy at each row end} -body {
    leaves [spaq::blocks::multiplier_script $ones ../cells]
} -result [list {hbt_pair xpair} 1 {hbt_quad xquad} 1 {hv_mirror xtail} 1 \
    {unit_rppd xrdeg_a} 1 {unit_rppd xrdeg_b} 1 {unit_rppd xrdeg_dummy} 4]

test blocks-1.2 {the typical multiplier holds 8 units a side and 12 tail units} -body {
    leaves [spaq::blocks::multiplier_script $typical ../cells]
} -result [list {hbt_pair xpair} 1 {hbt_quad xquad} 1 {hv_mirror xtail} 12 \
    {unit_rppd xrdeg_a} 8 {unit_rppd xrdeg_b} 8 {unit_rppd xrdeg_dummy} 4]

test blocks-1.4 {an undegenerated multiplier holds no degeneration row} -body {
    leaves [spaq::blocks::multiplier_script [dict replace $typical mult_deg_parallel 0] ../cells]
} -result [list {hbt_pair xpair} 1 {hbt_quad xquad} 1 {hv_mirror xtail} 12]

test blocks-1.5 {a negative degeneration count fails} -body {
    spaq::blocks::multiplier_script [dict replace $typical mult_deg_parallel -1] ../cells
} -returnCodes error -result {mult_deg_parallel is -1, not a count of at least 0}

test blocks-1.3 {the degeneration sides and the tail are centred on the axis} -body {
    set script [spaq::blocks::multiplier_script [dict replace $typical mult_deg_parallel 40] ../cells]
    set sums [dict create a 0.0 b 0.0 tail 0.0]
    set lines [split $script \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp {^getcell \S+ child 0 0 parent ([-0-9.]+)um} [lindex $lines $i] -> x]} {
            set name [lindex [lindex $lines [expr {$i + 1}]] 1]
            foreach {key pattern} {a xrdeg_a_* b xrdeg_b_* tail xtail_*} {
                if {[string match $pattern $name]} {
                    dict set sums $key [expr {[dict get $sums $key] + $x}]
                }
            }
        }
    }
    # Left edges of a row centred on the axis sum to -count * pitch / 2
    list [format %.2f [dict get $sums a]] [format %.2f [dict get $sums b]] \
        [format %.2f [dict get $sums tail]]
} -result {-42.40 -42.40 -39.24}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

test blocks-2.1 {a bias of single units holds one unit in each string, all in one row} -body {
    leaves [spaq::blocks::bias_script $ones ../cells]
} -result [list {hbt_pair xpair} 1 {hv_mirror xnlo} 1 {hv_mirror xnref} 1 {hv_mirror xnrep} 1 \
    {unit_rppd xr_dummy} 2 {unit_rppd xrcm_bottom} 1 {unit_rppd xrcm_top} 1 \
    {unit_rppd xrfeed_lo_n} 1 {unit_rppd xrfeed_lo_p} 1 {unit_rppd xrfeed_rf_n} 1 \
    {unit_rppd xrfeed_rf_p} 1 {unit_rppd xrref} 1 {unit_rppd xrrep} 1]

test blocks-2.2 {the typical bias holds every string at its length} -body {
    leaves [spaq::blocks::bias_script $typical ../cells]
} -result [list {hbt_pair xpair} 1 {hv_mirror xnlo} 1 {hv_mirror xnref} 3 {hv_mirror xnrep} 1 \
    {unit_rppd xr_dummy} 6 {unit_rppd xrcm_bottom} 12 {unit_rppd xrcm_top} 30 \
    {unit_rppd xrfeed_lo_n} 4 {unit_rppd xrfeed_lo_p} 4 {unit_rppd xrfeed_rf_n} 4 \
    {unit_rppd xrfeed_rf_p} 4 {unit_rppd xrref} 13 {unit_rppd xrrep} 5]

test blocks-2.3 {strings are packed longest first into rows no longer than the longest} -body {
    lmap row [spaq::blocks::pack_strings [spaq::blocks::bias_strings $typical] 30] {
        lmap string $row {lindex $string 0}
    }
} -result {cm_top {ref cm_bottom rep} {feed_rf_p feed_rf_n feed_lo_p feed_lo_n}}

# ------------------------------------------------------------------------------
# Scripts and errors
# ------------------------------------------------------------------------------

test blocks-3.1 {the scripts name the cells relative to their folder and read the kit first} -body {
    set folder [file join $test_build blocks layout]
    file delete -force $folder
    file mkdir $folder
    spaq::blocks::write_multiplier $typical $folder
    spaq::blocks::write_bias $typical $folder
    lmap name {multiplier bias} {
        set lines [split [read_text [file join $folder $name.tcl]] \n]
        list [lsearch -inline -glob $lines addpath*] \
            [expr {[lsearch -glob $lines "gds read*"] < [lsearch -glob $lines "load *"]}] \
            [lsearch -inline -glob $lines "save *"]
    }
} -result {{{addpath ../../../../cells} 1 {save multiplier}} {{addpath ../../../../cells} 1 {save bias}}}

test blocks-3.2 {a missing key fails with its name} -body {
    spaq::blocks::multiplier_script [dict remove $typical mult_tail_units] ../cells
} -returnCodes error -result {the sizing has no mult_tail_units}

test blocks-3.3 {a count of 0 fails} -body {
    spaq::blocks::bias_script [dict replace $typical bias_feed_series 0] ../cells
} -returnCodes error -result {bias_feed_series is 0, not a count of at least 1}

test blocks-3.4 {the failure carries the error code of the blocks} -body {
    catch {spaq::blocks::write_bias [dict remove $typical bias_lo_units] [file join $test_build blocks]} \
        message options
    dict get $options -errorcode
} -result {SPAQ BLOCKS}

cleanupTests

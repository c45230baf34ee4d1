# ==============================================================================
# multiplier_tiling.test   Tests of the multiplier tiling script
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ones    [dict create mult_deg_parallel 1 mult_tail_units 1]
set typical [dict create mult_deg_parallel 8 mult_tail_units 12]

test multiplier_tiling-1.1 {a multiplier of single units holds one of each and a dummy at each row end} -body {
    leaves [spaq::multiplier_tiling::multiplier_script $ones ../cells]
} -result [list {hbt_pair xpair} 1 {hbt_quad xquad} 1 {hv_mirror xtail} 1 \
    {unit_rppd xrdeg_a} 1 {unit_rppd xrdeg_b} 1 {unit_rppd xrdeg_dummy} 4]

test multiplier_tiling-1.2 {the typical multiplier holds 8 units a side and 12 tail units} -body {
    leaves [spaq::multiplier_tiling::multiplier_script $typical ../cells]
} -result [list {hbt_pair xpair} 1 {hbt_quad xquad} 1 {hv_mirror xtail} 12 \
    {unit_rppd xrdeg_a} 8 {unit_rppd xrdeg_b} 8 {unit_rppd xrdeg_dummy} 4]

test multiplier_tiling-1.4 {an undegenerated multiplier holds no degeneration row} -body {
    leaves [spaq::multiplier_tiling::multiplier_script [dict replace $typical mult_deg_parallel 0] ../cells]
} -result [list {hbt_pair xpair} 1 {hbt_quad xquad} 1 {hv_mirror xtail} 12]

test multiplier_tiling-1.5 {a negative degeneration count fails} -body {
    spaq::multiplier_tiling::multiplier_script [dict replace $typical mult_deg_parallel -1] ../cells
} -returnCodes error -result {mult_deg_parallel is -1, not a count of at least 0}

test multiplier_tiling-1.3 {the degeneration sides and the tail are centred on the axis} -body {
    set script [spaq::multiplier_tiling::multiplier_script [dict replace $typical mult_deg_parallel 40] ../cells]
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

cleanupTests

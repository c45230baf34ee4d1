# ==============================================================================
# if_tiling.test   Tests of the IF filter's tiling script writer
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Placements of the written script: name, x and y of every unit
proc placements {script} {
    set result {}
    set lines [split $script \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^getcell (\S+)(?: \S+)? child 0 0 parent ([-0-9.]+)um ([-0-9.]+)um$} \
                $line -> cell x y]} {
            set name [lindex [lindex $lines [expr {$i + 1}]] 1]
            lappend result [list $cell $name $x $y]
        }
    }
    return $result
}

# Mean x of the units of each phase in one stage, caps or resistors
proc centroids {units prefix} {
    foreach phase {i_p q_p i_n q_n} {
        set sum 0.0
        set count 0
        foreach unit $units {
            lassign $unit cell name x y
            if {[string match "${prefix}_${phase}_*" $name]} {
                set sum [expr {$sum + $x}]
                incr count
            }
        }
        dict set result $phase [list $count [expr {$count ? $sum / $count : 0}]]
    }
    return $result
}

set sizing [dict create if_stages 4 if_c_units {21 9 4 1} \
    if_r_series {5 5 4 8} if_r_parallel {3 2 1 1}]

# ------------------------------------------------------------------------------
# Order
# ------------------------------------------------------------------------------

test if_tiling-1.1 {a row is ABCD DCBA and the next row is reversed} -body {
    spaq::if_tiling::centroid_rows 4 2
} -result {{0 1 2 3 3 2 1 0} {0 1 2 3 3 2 1 0}}

test if_tiling-1.2 {an odd row length reverses the following row} -body {
    spaq::if_tiling::centroid_rows 6 3
} -result {{0 1 2 3 3 2 1 0 0 1 2 3} {3 2 1 0 0 1 2 3 3 2 1 0}}

test if_tiling-1.3 {a remainder row holds what is left} -body {
    spaq::if_tiling::centroid_rows 5 2
} -result {{0 1 2 3 3 2 1 0} {0 1 2 3 3 2 1 0} {0 1 2 3}}

test if_tiling-1.4 {rows are full: 21 units per phase go 3 to a row} -body {
    spaq::if_tiling::row_length 21 3
} -result 3

test if_tiling-1.5 {a prime count above the limit goes one to a row} -body {
    spaq::if_tiling::row_length 7 3
} -result 1

test if_tiling-1.6 {a count below the limit is one row} -body {
    spaq::if_tiling::row_length 2 3
} -result 2

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

test if_tiling-2.1 {the inputs are the filter's ports} -body {
    spaq::if_tiling::stage_nets 0 4
} -result {if_i_p if_q_p if_i_n if_q_n}

test if_tiling-2.2 {the last stage's outputs are joined I+ with Q+ and I- with Q-} -body {
    spaq::if_tiling::stage_nets 4 4
} -result {if_out_p if_out_p if_out_n if_out_n}

test if_tiling-2.3 {a channel holds vss and each net once} -body {
    spaq::if_tiling::channel_buses {if3_i_p if3_q_p if3_i_n if3_q_n} \
        {if_out_p if_out_p if_out_n if_out_n}
} -result {vss if3_i_p if3_q_p if3_i_n if3_q_n if_out_p if_out_n}

test if_tiling-2.4 {every signal bus of a channel faces vss on both sides} -body {
    set tracks [spaq::if_tiling::tracks {vss if_i_p if_q_p}]
    list $tracks [expr {abs([spaq::if_tiling::channel_height {vss if_i_p if_q_p}]
        - (2 * $spaq::if_tiling::channel_margin_um + 3 * 1.2 + 2 * 0.5 + 4 * 0.5)) < 1e-9}]
} -result {{vss 1.2 if_i_p 1.2 vss 0.5 if_q_p 1.2 vss 0.5} 1}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set script [spaq::if_tiling::if_script $sizing {cells}]
set units [placements $script]

test if_tiling-3.1 {every unit of the sizing is placed, with two dummies a row} -body {
    set caps 0
    set rppd 0
    set dummies 0
    foreach unit $units {
        lassign $unit cell name
        if {[string match *dummy* $name]} {
            incr dummies
        } elseif {$cell eq "unit_cmim"} {
            incr caps
        } else {
            incr rppd
        }
    }
    list $caps $rppd [expr {$dummies % 2}]
} -result {140 148 0}

# A row of three units a phase (ABCD DCBA ABCD) leaves the phases' centroids
# one pitch apart; the reversed rows bring this down to a pitch over the
# number of rows, which is the bound below.
test if_tiling-3.2 {stage 1 caps of all four phases share one centroid} -body {
    set spread {}
    set counts {}
    dict for {phase entry} [centroids $units xc1] {
        lassign $entry count x
        lappend counts $count
        lappend spread $x
    }
    set spread [lsort -real $spread]
    set bound [expr {$spaq::if_tiling::cap_pitch_um / 7 + 0.01}]
    list $counts [expr {[lindex $spread end] - [lindex $spread 0] <= $bound}]
} -result {{21 21 21 21} 1}

test if_tiling-3.3 {stage 1 resistor strings lie within one string of a common centroid} -body {
    set spread {}
    set counts {}
    dict for {phase entry} [centroids $units xr1] {
        lassign $entry count x
        lappend counts $count
        lappend spread $x
    }
    set spread [lsort -real $spread]
    set bound [expr {5 * $spaq::if_tiling::rppd_pitch_um + 0.01}]
    list $counts [expr {[lindex $spread end] - [lindex $spread 0] <= $bound}]
} -result {{15 15 15 15} 1}

test if_tiling-3.4 {the script saves if_polyphase and labels its seven ports} -body {
    list [regexp {save if_polyphase} $script] [regexp -all {\nport \S+ make} $script]
} -result {1 7}

test if_tiling-4.1 {a missing sizing file fails} -body {
    spaq::if_tiling::write nokit [file join [temporaryDirectory] no_such_design]
} -returnCodes error -match glob -result {*sizing.tcl*}

cleanupTests

# ==============================================================================
# network_tiling.test   Tests of the RF and LO networks' tiling
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

test network_tiling-1.1 {ports and stage nets in the phase order} -body {
    list [spaq::network_tiling::ports rf] [spaq::network_tiling::stage_nets lo 0 2] \
        [spaq::network_tiling::stage_nets lo 1 2]
} -result {{rf_p rf_n rf_i_p rf_q_p rf_i_n rf_q_n vss} {lo_p lo_p lo_n lo_n} {lo1_i_p lo1_q_p lo1_i_n lo1_q_n}}

test network_tiling-1.2 {a point turns by quarters about the centre} -body {
    lmap k {0 1 2 3} {spaq::network_tiling::turn 3.0 1.0 $k}
} -result {{3.0 1.0} {-1.0 3.0} {-3.0 -1.0} {1.0 -3.0}}

# Painted boxes of a script as {layer x1 y1 x2 y2}, rounded to the grid
proc painted {script} {
    set result {}
    foreach {- x1 y1 x2 y2 layer} [regexp -all -inline {box (\S+)um (\S+)um (\S+)um (\S+)um\npaint (\S+)} $script] {
        lappend result [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
    }
    return $result
}

proc turned {boxes k} {
    lmap box $boxes {
        lassign $box layer x1 y1 x2 y2
        list $layer {*}[lmap v [spaq::network_tiling::turn_box $x1 $y1 $x2 $y2 $k] {format %.3f $v}]
    }
}

test network_tiling-2.1 {every unit is tiled, one row and one cap set per stage and phase} -body {
    set script [spaq::network_tiling::script rf {6 6} {1 2} {../../cells}]
    list [llength [regexp -all -inline {getcell unit_rppd} $script]] \
        [llength [regexp -all -inline {getcell unit_cmim_rf} $script]] \
        [lsort -unique [regexp -all -inline {getcell \S+ (?:0|90|180|270) } $script]]
} -result {64 12 {{getcell unit_cmim_rf 0 } {getcell unit_cmim_rf 180 } {getcell unit_cmim_rf 270 } {getcell unit_cmim_rf 90 } {getcell unit_rppd 0 } {getcell unit_rppd 180 } {getcell unit_rppd 270 } {getcell unit_rppd 90 }}}

test network_tiling-2.2 {a half turn maps the drawing onto itself, and a quarter turn all but the two input joins} -body {
    set boxes [painted [spaq::network_tiling::script lo {6 6} {1 1} {}]]
    set all [lsort -unique $boxes]
    set half [lsort -unique [turned $boxes 2]]
    set quarter [lsort -unique [turned $boxes 1]]
    set missing [lmap box $quarter {expr {$box in $all ? [continue] : $box}}]
    list [expr {$half eq $all}] [llength $missing] [lsort -unique [lmap box $missing {lindex $box 0}]]
} -result {1 6 {metal3 via2 via3}}

test network_tiling-2.3 {the script loads the units by a relative path and labels every port on metal} -body {
    set script [spaq::network_tiling::script lo {6 6} {1 1} {../../cells}]
    list [regexp {addpath \.\./\.\./cells} $script] [regexp {/work|/home|/tmp} $script] \
        [lmap port [spaq::network_tiling::ports lo] {regexp "label $port FreeSans \\S+ 0 0 0 c metal\[0-9\]" $script}]
} -result {1 0 {1 1 1 1 1 1 1}}

test network_tiling-2.4 {three stages are refused} -body {
    spaq::network_tiling::script rf {6 6 6} {1 1 1} {}
} -returnCodes error -result {the networks are tiled with one or two stages, not 3}

test network_tiling-2.5 {the outline holds every box and is square about the centre} -body {
    set script [spaq::network_tiling::script rf {6 6} {1 1} {}]
    lassign [dict get [spaq::network_tiling::record] outline] x1 y1 x2 y2
    set outside 0
    foreach box [painted $script] {
        lassign $box - bx1 by1 bx2 by2
        if {$bx1 < $x1 - 1e-6 || $by1 < $y1 - 1e-6 || $bx2 > $x2 + 1e-6 || $by2 > $y2 + 1e-6} {
            incr outside
        }
    }
    list $outside [expr {$x1 == -$x2 && $y1 == -$y2 && $x2 == $y2}]
} -result {0 1}

cleanupTests

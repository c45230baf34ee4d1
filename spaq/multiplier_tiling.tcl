# ==============================================================================
# multiplier_tiling.tcl   Magic script that tiles the multiplier block
# ==============================================================================

namespace eval spaq::multiplier_tiling {
    namespace path ::spaq::cell_tiling

    # Shared leaf-cell geometry and outline
    spaq::cell_tiling::link [namespace current]

    # hbt_quad, about the cell origin (the first dummy)
    variable quad_tracks      {out_p 1.70 out_n 2.30 e_a 0.30 e_b -0.30 lo_p -1.70 lo_n -2.30}

    # Metal4 verticals of the multiplier, x from the axis. Each net has one
    # on each side of the axis, the outputs one each. Where a vertical lands on an rppd bus,
    # x is 0.53 um from a multiple of the rppd pitch, which stays clear of
    # the head vias in rows of either parity.
    variable vertical_um      0.8
    variable mult_x_um        {out 7.6 e_a 6.0 e_b 1.75 deg_a 4.77 deg_b 0.53 tail 2.65 bias 1.5}

    variable multiplier_keys  {mult_deg_parallel mult_tail_units}
}

proc spaq::multiplier_tiling::vertical {x y1 y2} {
    variable vertical_um
    set half [expr {$vertical_um / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Centre of a box {x1 y1 x2 y2}
proc spaq::multiplier_tiling::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [middle [list $x1 $x2]] [middle [list $y1 $y2]]]
}

# Degeneration row of one side's units, centred on the axis, with a dummy
# at each end. Returns the y of its deg bus and of its tail bus.
proc spaq::multiplier_tiling::degeneration_row {side names dummies y} {
    variable rppd_pitch_um
    variable mult_x_um
    variable vertical_um
    set count [llength $names]
    set x0 [expr {-($count + 2) * $rppd_pitch_um / 2.0}]
    foreach name $dummies x [list $x0 [expr {$x0 + ($count + 1) * $rppd_pitch_um}]] {
        dummy $name $x $y
    }
    set i 0
    foreach name $names {
        rppd $name [expr {$x0 + [incr i] * $rppd_pitch_um}] $y 0
    }
    set reach [expr {$vertical_um / 2.0 + 0.1}]
    set buses {}
    foreach which {b a} net [list deg_$side tail] {
        set left {}
        for {set i 1} {$i <= $count} {incr i} {
            set box [head $which 0 [expr {$x0 + $i * $rppd_pitch_um}] $y]
            lassign [centre $box] x_head y_head
            cut via2 $x_head $y_head 0.61
            if {$left eq ""} {
                set left [lindex $box 0]
            }
            set right [lindex $box 2]
        }
        lassign $box - y1 - y2
        set x_net [dict get $mult_x_um $net]
        rect metal3 [expr {min($left, -$x_net - $reach)}] $y1 [expr {max($right, $x_net + $reach)}] $y2
        lappend buses [expr {($y1 + $y2) / 2.0}]
    }
    return $buses
}

proc spaq::multiplier_tiling::multiplier_script {sizing cells} {
    variable multiplier_keys
    variable outline
    variable rppd_pitch_um
    variable rppd_height_um
    variable hv_pitch_um
    variable hv_height_um
    variable hv_d_um
    variable hv_g_um
    variable hv_strap_x_um
    variable hv_via_x_um
    variable hbt_ring_y_um
    variable hbt_track_x_um
    variable hbt_axis_um
    variable quad_tracks
    variable pair_tracks
    variable ring_half_um
    variable row_limit_um
    variable gap_um
    variable hv_gap_um
    variable mult_x_um
    variable vertical_um
    spaq::if_tiling::clear
    set counts [counts $sizing $multiplier_keys mult_deg_parallel]
    set parallel [dict get $counts mult_deg_parallel]
    set tail_units [dict get $counts mult_tail_units]
    set ring [expr {2 * $ring_half_um}]

    # Tail rows, from the bottom
    set y 0.0
    set extents {}
    set lines {}
    set d_buses {}
    set g_buses {}
    set unit 0
    set hv_rows [split_rows $tail_units [expr {max(1, int($row_limit_um / $hv_pitch_um))}]]
    foreach count $hv_rows {
        if {$unit > 0} {
            set y [expr {$y + $hv_gap_um}]
        }
        set y_cell [expr {$y + $ring_half_um}]
        set x0 [expr {-$count * $hv_pitch_um / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$x0 + $i * $hv_pitch_um}]
            hv xtail_[incr unit] $x $y_cell
            foreach strap [list $hv_d_um $hv_g_um] {
                cut via2 [expr {$x + $hv_via_x_um}] [expr {$y_cell + [middle $strap]}] 0.61
            }
        }
        set left [expr {$x0 + [lindex $hv_strap_x_um 0]}]
        set right [expr {$x0 + ($count - 1) * $hv_pitch_um + [lindex $hv_strap_x_um 1]}]
        foreach strap [list $hv_d_um $hv_g_um] net {tail bias} {
            set x_net [expr {[dict get $mult_x_um $net] + $vertical_um / 2.0 + 0.1}]
            lassign $strap y1 y2
            rect metal3 [expr {min($left, -$x_net)}] [expr {$y_cell + $y1}] \
                [expr {max($right, $x_net)}] [expr {$y_cell + $y2}]
        }
        lappend d_buses [expr {$y_cell + [middle $hv_d_um]}]
        lappend g_buses [expr {$y_cell + [middle $hv_g_um]}]
        lappend extents [row_extent $count $hv_pitch_um]
        lappend lines [ring_lines hv $y [expr {$y + $hv_height_um + $ring}]]
        set y [expr {$y + $hv_height_um + $ring}]
    }

    # Degeneration rows, side b below side a, each centred on the axis; an
    # undegenerated pair has none and its emitters join the tail
    set per_row [expr {max(1, int($row_limit_um / $rppd_pitch_um) - 2)}]
    set deg_buses [dict create a {} b {}]
    set tail_buses {}
    set dummies 0
    foreach side [expr {$parallel > 0 ? {b a} : {}}] {
        set unit 0
        foreach count [split_rows $parallel $per_row] {
            set y [expr {$y + $gap_um}]
            set names {}
            for {set i 0} {$i < $count} {incr i} {
                lappend names xrdeg_${side}_[incr unit]
            }
            set ends [list xrdeg_dummy_[incr dummies] xrdeg_dummy_[incr dummies]]
            lassign [degeneration_row $side $names $ends [expr {$y + $ring_half_um}]] deg tail
            dict lappend deg_buses $side $deg
            lappend tail_buses $tail
            lappend extents [row_extent [expr {$count + 2}] $rppd_pitch_um]
            lappend lines [ring_lines rppd $y [expr {$y + $rppd_height_um + $ring}]]
            set y [expr {$y + $rppd_height_um + $ring}]
        }
    }

    # Pair and quad
    lassign $hbt_ring_y_um hbt_low hbt_high
    set y_pair [expr {$y + $gap_um - $hbt_low}]
    set pair [hbt hbt_pair xpair $y_pair $pair_tracks]
    set y_quad [expr {$y_pair + $hbt_high + $gap_um - $hbt_low}]
    set quad [hbt hbt_quad xquad $y_quad $quad_tracks]
    foreach origin [list $y_pair $y_quad] kind {pair quad} {
        lappend extents [hbt_extent]
        lappend lines [ring_lines $kind [expr {$origin + $hbt_low}] [expr {$origin + $hbt_high}]]
    }
    set top [expr {$y_quad + $hbt_high}]

    # Rings joined
    for {set i 1} {$i < [llength $lines]} {incr i} {
        bridges [lindex $extents $i-1] [lindex $extents $i] [lindex $lines $i-1 1] [lindex $lines $i 0]
    }

    # Verticals: each net's pair of Metal4 lines with their Via3 landings,
    # two cuts on the HBT tracks and one on the row buses
    set landings [dict create \
        out_p  [list [list [dict get $quad out_p] 0.61]] \
        out_n  [list [list [dict get $quad out_n] 0.61]] \
        e_a    [list [list [dict get $quad e_a] 0.61] [list [dict get $pair c_p] 0.61]] \
        e_b    [list [list [dict get $quad e_b] 0.61] [list [dict get $pair c_n] 0.61]] \
        deg_a  [concat [list [list [dict get $pair e_p] 0.61]] [lmap y [dict get $deg_buses a] {list $y 0.20}]] \
        deg_b  [concat [list [list [dict get $pair e_n] 0.61]] [lmap y [dict get $deg_buses b] {list $y 0.20}]] \
        tail   [lmap y [concat $tail_buses $d_buses] {list $y 0.20}] \
        bias   [lmap y $g_buses {list $y 0.20}]]
    if {$parallel == 0} {
        dict unset landings deg_a
        dict unset landings deg_b
        dict set landings tail [concat [list [list [dict get $pair e_p] 0.61] [list [dict get $pair e_n] 0.61]] \
            [lmap y $d_buses {list $y 0.20}]]
    }
    dict for {net stops} $landings {
        set column [dict get $mult_x_um [expr {[string match out_* $net] ? "out" : $net}]]
        switch $net {
            out_p   {set xs [list [expr {-$column}]]}
            out_n   {set xs [list $column]}
            default {set xs [list [expr {-$column}] $column]}
        }
        set ys [lmap stop $stops {lindex $stop 0}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        if {[string match out_* $net]} {
            set high $top
        }
        if {$net eq "bias"} {
            set low 0.0
        }
        foreach x $xs {
            vertical $x $low $high
            foreach stop $stops {
                cut via3 $x {*}$stop
            }
        }
    }

    # Ports: LO at the left edge, RF at the right, outputs at the top, bias
    # and vss at the bottom
    set half 0.0
    foreach extent $extents {
        set half [expr {max($half, -[lindex $extent 0], [lindex $extent 1])}]
    }
    lassign $hbt_track_x_um track_left track_right
    set track_left [expr {$track_left - $hbt_axis_um}]
    set track_right [expr {$track_right - $hbt_axis_um}]
    set port_lines {}
    set number 0
    foreach net {lo_p lo_n} {
        set y_net [dict get $quad $net]
        rect metal3 [expr {-$half}] [expr {$y_net - 0.15}] [expr {$track_left + 0.3}] [expr {$y_net + 0.15}]
        lappend port_lines {*}[label $net metal3 [expr {-$half}] [expr {$y_net - 0.15}] \
            [expr {-$half + 0.6}] [expr {$y_net + 0.15}] [incr number]]
    }
    foreach net {rf_p rf_n} {
        set y_net [dict get $pair $net]
        rect metal3 [expr {$track_right - 0.3}] [expr {$y_net - 0.15}] $half [expr {$y_net + 0.15}]
        lappend port_lines {*}[label $net metal3 [expr {$half - 0.6}] [expr {$y_net - 0.15}] \
            $half [expr {$y_net + 0.15}] [incr number]]
    }
    set column [dict get $mult_x_um out]
    set w [expr {$vertical_um / 2.0}]
    foreach net {out_p out_n} x [list [expr {-$column}] $column] {
        lappend port_lines {*}[label $net metal4 [expr {$x - $w}] [expr {$top - 0.6}] \
            [expr {$x + $w}] $top [incr number]]
    }
    set x [expr {-[dict get $mult_x_um bias]}]
    lappend port_lines {*}[label bias metal4 [expr {$x - $w}] 0.0 [expr {$x + $w}] 0.6 [incr number]]
    set x [expr {[lindex $extents 0 0] + 0.5}]
    lappend port_lines {*}[label vss metal1 $x 0.0 [expr {$x + 0.3}] $ring [incr number]]

    set outline [list [expr {-$half}] 0.0 $half $top]
    return [script multiplier $cells $port_lines]
}

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

proc spaq::multiplier_tiling::write_multiplier {sizing folder} {
    set script [multiplier_script $sizing [cells_path $folder]]
    spaq::netlist::write_file [file join $folder multiplier.tcl] [list [string trimright $script \n]]
}

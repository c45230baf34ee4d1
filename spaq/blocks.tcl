# ==============================================================================
# blocks.tcl   Magic scripts that tile the multiplier and bias blocks
# ==============================================================================

namespace eval spaq::blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # hbt_quad and hbt_pair, about the cell origin (the first dummy)
    variable hbt_ring_x_um    {-4.09 33.09}
    variable hbt_ring_y_um    {-4.07 4.52}
    variable hbt_ring_um      0.40
    variable hbt_axis_um      14.5
    variable hbt_track_x_um   {5.2 23.8}
    variable quad_tracks      {out_p 1.70 out_n 2.30 e_a 0.30 e_b -0.30 lo_p -1.70 lo_n -2.30}
    variable pair_tracks      {c_p 1.70 c_n 2.30 e_p 0.30 e_n -0.30 rf_p -1.70 rf_n -2.30}

    # unit_rppd, from cells/unit_rppd.mag
    variable rppd_pitch_um    2.12
    variable rppd_height_um   3.98
    variable rppd_head_x_um   {0.63 1.49}
    variable rppd_head_a_um   {0.565 0.935}
    variable rppd_head_b_um   {3.045 3.415}

    # hv_mirror, from cells/hv_mirror.mag
    variable hv_pitch_um      6.54
    variable hv_height_um     6.28
    variable hv_strap_x_um    {0.25 6.29}
    variable hv_d_um          {4.95 5.45}
    variable hv_g_um          {0.05 0.54}
    variable hv_via_x_um      3.27

    # Rings of unit_rppd and hv_mirror lie on the outline, 0.30 um wide
    variable ring_half_um     0.15

    # Rows and gaps. Two rows of hv_mirror keep 1.5 um between rings, so
    # that their ThickGateOx keeps 0.86 um (TGO.e).
    variable row_limit_um     40.0
    variable gap_um           0.6
    variable hv_gap_um        1.5
    variable bridge_um        1.0

    # Metal4 verticals of the multiplier, x from the axis. Each net has one
    # on each side of the axis, the outputs one each. Where a vertical lands on an rppd bus,
    # x is 0.53 um from a multiple of the rppd pitch, which stays clear of
    # the head vias in rows of either parity.
    variable vertical_um      0.8
    variable mult_x_um        {out 7.6 e_a 6.0 e_b 1.75 deg_a 4.77 deg_b 0.53 tail 2.65 bias 1.5}

    # Channels and trunks of the bias block
    variable bus_um           0.5
    variable bus_space_um     0.4
    variable margin_um        0.5
    variable trunk_um         0.8
    variable trunk_pitch_um   1.4
    variable edge_um          0.5

    variable multiplier_keys  {mult_deg_parallel mult_tail_units}

    # Outline of the last script
    variable outline          {}
    variable bias_keys        {bias_ref_series bias_ref_units bias_cm_top_series bias_cm_bottom_series
                               bias_rep_series bias_rep_units bias_lo_units bias_feed_series}
}

proc spaq::blocks::fail {message} {
    return -code error -errorcode {SPAQ BLOCKS} $message
}

# Counts of keys from the sizing, each a whole number of at least 1, or
# of at least 0 for the keys in zero
proc spaq::blocks::counts {sizing keys {zero {}}} {
    set result [dict create]
    foreach key $keys {
        if {![dict exists $sizing $key]} {
            fail "the sizing has no $key"
        }
        set value [dict get $sizing $key]
        set least [expr {$key in $zero ? 0 : 1}]
        if {![string is integer -strict $value] || $value < $least} {
            fail "$key is $value, not a count of at least $least"
        }
        dict set result $key $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc spaq::blocks::rect {layer x1 y1 x2 y2} {
    spaq::if_tiling::rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Cut area of width w and 0.20 um height about x, y. Magic cuts 0.19 um
# squares with a 5 nm border, so 0.20 um holds one cut and 0.61 um two.
proc spaq::blocks::cut {layer x y w} {
    spaq::if_tiling::via $layer [expr {$x - $w / 2.0}] [expr {$y - 0.10}] \
        [expr {$x + $w / 2.0}] [expr {$y + 0.10}]
}

proc spaq::blocks::vertical {x y1 y2} {
    variable vertical_um
    set half [expr {$vertical_um / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc spaq::blocks::label {net layer x1 y1 x2 y2 number} {
    set fmt spaq::if_tiling::fmt
    set use [expr {$net eq "vss" ? "ground" : "signal"}]
    return [list "box [$fmt $x1]um [$fmt $y1]um [$fmt $x2]um [$fmt $y2]um" \
        "label $net FreeSans 0.5um 0 0 0 c $layer" "port $net make $number" \
        "port $net class inout" "port $net use $use"]
}

# Balanced counts of at most limit per row
proc spaq::blocks::split_rows {count limit} {
    set rows [expr {($count + $limit - 1) / $limit}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [expr {$count / $rows + ($row < $count % $rows ? 1 : 0)}]
    }
    return $result
}

# Metal1 bridges that join the rings of two stacked elements, each given as
# its outer x range, from the centre line of the lower ring's top side to
# that of the upper ring's bottom side. A bridge that stopped at a ring's
# edge would leave a notch beside the ring's side (M1.b).
proc spaq::blocks::bridges {lower upper y_low y_high} {
    variable bridge_um
    set x1 [expr {max([lindex $lower 0], [lindex $upper 0]) + 0.5}]
    set x2 [expr {min([lindex $lower 1], [lindex $upper 1]) - 0.5}]
    set middle [expr {($x1 + $x2) / 2.0}]
    foreach x [list $x1 [expr {$middle - $bridge_um / 2.0}] [expr {$x2 - $bridge_um}]] {
        rect metal1 $x $y_low [expr {$x + $bridge_um}] $y_high
    }
}

# Centre lines of an element's bottom and top ring sides, from its outer
# edges y1 and y2
proc spaq::blocks::ring_lines {kind y1 y2} {
    variable ring_half_um
    variable hbt_ring_um
    set inset [expr {$kind in {pair quad} ? $hbt_ring_um / 2.0 : $ring_half_um}]
    return [list [expr {$y1 + $inset}] [expr {$y2 - $inset}]]
}

# Relative path from folder to the project's cells, as Magic copies it into
# the use lines of the .mag
proc spaq::blocks::cells_path {folder} {
    variable root
    set from [file split [file normalize $folder]]
    set to [file split [file join $root cells]]
    set common 0
    while {$common < min([llength $from], [llength $to])
           && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    return [file join {*}[lrepeat [expr {[llength $from] - $common}] ..] \
        {*}[lrange $to $common end]]
}

# Script text around the drawn lines
proc spaq::blocks::script {cell cells port_lines} {
    set out [list "# Generated by spaq/blocks.tcl from the design's sizing; not edited by hand" \
        "drc off" "gds readonly true" \
        "gds read \$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds" \
        "addpath $cells" "load $cell -silent" "box 0 0 0 0"]
    lappend out {*}$spaq::if_tiling::lines {*}$spaq::if_tiling::vias {*}$port_lines
    lappend out "select top cell" "save $cell" "quit -noprompt"
    set spaq::if_tiling::lines {}
    set spaq::if_tiling::vias {}
    return [join $out \n]\n
}

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

# HBT cell with its axis at x = 0 and its origin at y; returns the track
# nets mapped to y
proc spaq::blocks::hbt {cell name y tracks} {
    variable hbt_axis_um
    spaq::if_tiling::place $cell $name [expr {-$hbt_axis_um}] $y
    set result [dict create]
    foreach {net offset} $tracks {
        dict set result $net [expr {$y + $offset}]
    }
    return $result
}

proc spaq::blocks::hbt_extent {} {
    variable hbt_ring_x_um
    variable hbt_axis_um
    return [lmap x $hbt_ring_x_um {expr {$x - $hbt_axis_um}}]
}

proc spaq::blocks::rppd {name x y flipped} {
    variable rppd_height_um
    if {$flipped} {
        spaq::if_tiling::place unit_rppd $name $x [expr {$y + $rppd_height_um}] v
    } else {
        spaq::if_tiling::place unit_rppd $name $x $y
    }
}

# Head a or b of a unit placed at x, y: {x1 y1 x2 y2}
proc spaq::blocks::head {which flipped x y} {
    variable rppd_head_x_um
    variable rppd_head_a_um
    variable rppd_head_b_um
    variable rppd_height_um
    set range [expr {$which eq "a" ? $rppd_head_a_um : $rppd_head_b_um}]
    if {$flipped} {
        set range [lreverse [lmap v $range {expr {$rppd_height_um - $v}}]]
    }
    lassign $rppd_head_x_um x1 x2
    lassign $range y1 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# A dummy's heads and ring tied together
proc spaq::blocks::dummy {name x y} {
    rppd $name $x $y 0
    lassign [head a 0 $x $y] x1 - x2 -
    set top [lindex [head b 0 $x $y] 3]
    rect metal1 [expr {$x + 0.5}] [expr {$y - 0.2}] [expr {$x + 1.62}] [expr {$y + 0.2}]
    spaq::if_tiling::via via1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal2 $x1 [expr {$y - 0.2}] $x2 $top
}

# A head tied to the nearer ring side of its unit at y
proc spaq::blocks::ring_tie {head_box y} {
    variable rppd_height_um
    lassign $head_box x1 y1 x2 y2
    set ring [expr {$y1 < $y + $rppd_height_um / 2.0 ? $y : $y + $rppd_height_um}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$ring - 0.2}] [expr {$x2 + 0.13}] [expr {$ring + 0.2}]
    rect metal2 $x1 [expr {min($y1, $ring - 0.2)}] $x2 [expr {max($y2, $ring + 0.2)}]
    spaq::if_tiling::via via1 [expr {$x1 + 0.1}] [expr {$ring - 0.1}] [expr {$x2 - 0.1}] [expr {$ring + 0.1}]
}

# Centre of a box {x1 y1 x2 y2}
proc spaq::blocks::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [middle [list $x1 $x2]] [middle [list $y1 $y2]]]
}

proc spaq::blocks::middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

proc spaq::blocks::hv {name x y} {
    spaq::if_tiling::place hv_mirror $name $x $y
}

# Outer x range of a row of count cells of pitch, centred on the axis
proc spaq::blocks::row_extent {count pitch} {
    variable ring_half_um
    set half [expr {$count * $pitch / 2.0 + $ring_half_um}]
    return [list [expr {-$half}] $half]
}

# ------------------------------------------------------------------------------
# Multiplier
# ------------------------------------------------------------------------------

# Degeneration row of one side's units, centred on the axis, with a dummy
# at each end. Returns the y of its deg bus and of its tail bus.
proc spaq::blocks::degeneration_row {side names dummies y} {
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

proc spaq::blocks::multiplier_script {sizing cells} {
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
    set spaq::if_tiling::lines {}
    set spaq::if_tiling::vias {}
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
# Bias
# ------------------------------------------------------------------------------

# Resistor strings as name, count, start net and end net
proc spaq::blocks::bias_strings {counts} {
    set feed [dict get $counts bias_feed_series]
    return [list \
        ref       [dict get $counts bias_ref_series]       vdd   bias \
        cm_top    [dict get $counts bias_cm_top_series]    vdd   rf_cm \
        cm_bottom [dict get $counts bias_cm_bottom_series] cm_e  vss \
        rep       [dict get $counts bias_rep_series]       vdd   lo_rep \
        feed_rf_p $feed rf_cm rf_p \
        feed_rf_n $feed rf_cm rf_n \
        feed_lo_p $feed lo_cm lo_p \
        feed_lo_n $feed lo_cm lo_n]
}

# Strings packed into rows, longest first, each row a list of strings
proc spaq::blocks::pack_strings {strings capacity} {
    set order {}
    foreach {name count from to} $strings {
        lappend order [list $name $count $from $to]
    }
    set rows {}
    set room {}
    foreach string [lsort -integer -decreasing -index 1 $order] {
        set count [lindex $string 1]
        set placed 0
        for {set row 0} {$row < [llength $rows]} {incr row} {
            if {[lindex $room $row] >= $count} {
                lset rows $row [concat [lindex $rows $row] [list $string]]
                lset room $row [expr {[lindex $room $row] - $count}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend rows [list $string]
            lappend room [expr {$capacity - $count}]
        }
    }
    return $rows
}

# Elements of the bias block from the bottom: rows of hv_mirror, rows of
# strings, the pair. A row element holds its cells and the feeders that it
# sends up or down into the channels beside it.
proc spaq::blocks::bias_plan {counts} {
    variable rppd_pitch_um
    variable hv_pitch_um
    variable row_limit_um
    set elements {}

    # hv_mirror units, ref diodes then the replica and LO sinks
    set units {}
    foreach {group key net} {ref bias_ref_units bias rep bias_rep_units lo_rep lo bias_lo_units lo_cm} {
        for {set i 1} {$i <= [dict get $counts $key]} {incr i} {
            lappend units [list xn${group}_$i $net]
        }
    }
    set first 0
    foreach count [split_rows [llength $units] [expr {max(1, int($row_limit_um / $hv_pitch_um))}]] {
        set row [lrange $units $first [expr {$first + $count - 1}]]
        lappend elements [dict create kind hv units $row up [lsort -unique [lmap u $row {lindex $u 1}]] \
            down {}]
        incr first $count
    }

    # Strings, the longest row at the top
    set strings [bias_strings $counts]
    set longest 0
    foreach {name count from to} $strings {
        set longest [expr {max($longest, $count)}]
    }
    set capacity [expr {max($longest, int($row_limit_um / $rppd_pitch_um) - 2)}]
    foreach row [lreverse [pack_strings $strings $capacity]] {
        set up {}
        set down {}
        foreach string $row {
            lassign $string name count from to
            lappend down $from
            set end [expr {$count % 2 == 1 ? "up" : "down"}]
            if {$to ne "vss"} {
                lappend $end $to
            }
        }
        lappend elements [dict create kind rppd strings $row up [lsort -unique $up] \
            down [lsort -unique $down]]
    }
    lappend elements [dict create kind pair up {} down {}]
    return $elements
}

# Height of an element between its outer ring edges
proc spaq::blocks::element_height {element} {
    variable ring_half_um
    variable hv_height_um
    variable rppd_height_um
    variable hbt_ring_y_um
    switch [dict get $element kind] {
        hv   {return [expr {$hv_height_um + 2 * $ring_half_um}]}
        rppd {return [expr {$rppd_height_um + 2 * $ring_half_um}]}
        pair {return [expr {[lindex $hbt_ring_y_um 1] - [lindex $hbt_ring_y_um 0]}]}
    }
}

# Channel between two elements: the buses of the lower one's up feeders
# at the bottom, those of the upper one's down feeders above them, so that
# feeders from below and from above never meet. Returns its height and
# {group net y1 y2} of each bus from the bottom.
proc spaq::blocks::channel {lower upper y} {
    variable bus_um
    variable bus_space_um
    variable margin_um
    variable gap_um
    variable hv_gap_um
    set gap [expr {[dict get $lower kind] eq "hv" && [dict get $upper kind] eq "hv" ? $hv_gap_um : $gap_um}]
    set buses {}
    set y_bus [expr {$y + $margin_um}]
    foreach {group nets} [list up [dict get $lower up] down [dict get $upper down]] {
        foreach net $nets {
            lappend buses [list $group $net $y_bus [expr {$y_bus + $bus_um}]]
            set y_bus [expr {$y_bus + $bus_um + $bus_space_um}]
        }
    }
    if {[llength $buses] == 0} {
        return [list $gap {}]
    }
    set height [expr {$y_bus - $bus_space_um + $margin_um - $y}]
    return [list [expr {max($height, $gap)}] $buses]
}

# Bus of net in group among the channel's buses: {y1 y2}
proc spaq::blocks::bus {buses group net} {
    foreach bus $buses {
        lassign $bus side name y1 y2
        if {$side eq $group && $name eq $net} {
            return [list $y1 $y2]
        }
    }
    fail "no $group bus of $net in the channel"
}

# Row of hv_mirror units {name drain_net} whose outer bottom edge is at y,
# with its drain feeders up into the channel above; the gate bus is a piece
# of net bias. Returns its outer x range.
proc spaq::blocks::hv_row {units y above pieces_var taps_var} {
    variable hv_pitch_um
    variable hv_d_um
    variable hv_g_um
    variable hv_strap_x_um
    variable hv_via_x_um
    variable ring_half_um
    upvar $pieces_var pieces $taps_var taps
    set count [llength $units]
    set y_cell [expr {$y + $ring_half_um}]
    set x0 [expr {-$count * $hv_pitch_um / 2.0}]
    set index 0
    foreach unit $units {
        lassign $unit name net
        set x [expr {$x0 + $index * $hv_pitch_um}]
        hv $name $x $y_cell
        set x_via [expr {$x + $hv_via_x_um}]
        cut via2 $x_via [expr {$y_cell + [middle $hv_g_um]}] 0.61

        # Drain feeder up to its bus
        lassign [bus $above up $net] y1 y2
        set x1 [expr {$x_via - 0.43}]
        set x2 [expr {$x_via + 0.43}]
        rect metal2 $x1 [expr {$y_cell + [lindex $hv_d_um 0]}] $x2 $y2
        cut via2 $x_via [middle [list $y1 $y2]] 0.61
        dict lappend taps "$y1 $net" $x1 $x2
        incr index
    }
    lassign $hv_g_um g1 g2
    dict lappend pieces bias [list [expr {$y_cell + $g1}] [expr {$y_cell + $g2}] \
        [expr {$x0 + [lindex $hv_strap_x_um 0]}] \
        [expr {$x0 + ($count - 1) * $hv_pitch_um + [lindex $hv_strap_x_um 1]}]]
    return [row_extent $count $hv_pitch_um]
}

# Row of series strings {name count from to} whose outer bottom edge is at
# y, with a dummy at each end. Odd units are turned over, so that each
# unit's b meets the next unit's a. A string's ends feed the channel below
# or above, and an end on vss is tied to the ring. Returns its outer x
# range.
proc spaq::blocks::string_row {strings y below above dummies_var taps_var} {
    variable rppd_pitch_um
    variable rppd_height_um
    variable ring_half_um
    upvar $dummies_var dummies $taps_var taps
    set count 2
    foreach string $strings {
        incr count [lindex $string 1]
    }
    set y_cell [expr {$y + $ring_half_um}]
    set x [expr {-$count * $rppd_pitch_um / 2.0}]
    dummy xr_dummy_[incr dummies] $x $y_cell
    set x [expr {$x + $rppd_pitch_um}]
    foreach string $strings {
        lassign $string name series from to
        for {set unit 1} {$unit <= $series} {incr unit} {
            set flipped [expr {($unit - 1) % 2}]
            rppd xr${name}_$unit $x $y_cell $flipped
            if {$unit == 1} {
                set ends [list [head a $flipped $x $y_cell] $from]
            }
            if {$unit < $series} {
                lassign [head b $flipped $x $y_cell] x1 y1 - y2
                set x2 [lindex [head a [expr {1 - $flipped}] [expr {$x + $rppd_pitch_um}] $y_cell] 2]
                rect metal2 $x1 $y1 $x2 $y2
            } else {
                lappend ends [head b $flipped $x $y_cell] $to
            }
            set x [expr {$x + $rppd_pitch_um}]
        }

        # Ends
        foreach {box net} $ends {
            lassign $box x1 y1 x2 y2
            if {$net eq "vss"} {
                ring_tie $box $y_cell
                continue
            }
            if {$y1 < $y_cell + $rppd_height_um / 2.0} {
                lassign [bus $below down $net] b1 b2
                rect metal2 $x1 $b1 $x2 $y2
            } else {
                lassign [bus $above up $net] b1 b2
                rect metal2 $x1 $y1 $x2 $b2
            }
            cut via2 [middle [list $x1 $x2]] [middle [list $b1 $b2]] 0.61
            dict lappend taps "$b1 $net" $x1 $x2
        }
    }
    dummy xr_dummy_[incr dummies] $x $y_cell
    return [row_extent $count $rppd_pitch_um]
}

# The pair with its outer bottom edge at y; each track is a piece of its
# net that reaches 0.3 um onto it from the left. Returns its outer x range.
proc spaq::blocks::bias_pair {y pieces_var} {
    variable hbt_ring_y_um
    variable hbt_track_x_um
    variable hbt_axis_um
    variable pair_tracks
    upvar $pieces_var pieces
    set pair [hbt hbt_pair xpair [expr {$y - [lindex $hbt_ring_y_um 0]}] $pair_tracks]
    set x_track [expr {[lindex $hbt_track_x_um 0] - $hbt_axis_um + 0.3}]
    foreach {track net} {c_p vdd c_n rf_cm e_p lo_cm e_n cm_e rf_p lo_rep rf_n rf_cm} {
        set y_track [dict get $pair $track]
        dict lappend pieces $net [list [expr {$y_track - 0.15}] [expr {$y_track + 0.15}] \
            $x_track $x_track]
    }
    return [hbt_extent]
}

proc spaq::blocks::bias_script {sizing cells} {
    variable bias_keys
    variable outline
    variable bus_um
    variable ring_half_um
    variable trunk_um
    variable trunk_pitch_um
    variable edge_um
    set spaq::if_tiling::lines {}
    set spaq::if_tiling::vias {}
    set counts [counts $sizing $bias_keys]
    set elements [bias_plan $counts]

    # Heights and channels, from the bottom
    set y 0.0
    set places {}
    set channels {}
    for {set i 0} {$i < [llength $elements]} {incr i} {
        set element [lindex $elements $i]
        if {$i > 0} {
            lassign [channel [lindex $elements $i-1] $element $y] height buses
            lappend channels $buses
            set y [expr {$y + $height}]
        }
        lappend places $y
        set y [expr {$y + [element_height $element]}]
    }
    set top $y

    # Metal3 pieces of each net: {y1 y2 x_left x_right}. Feeders note the
    # x range that they take on their bus.
    set pieces [dict create]
    set taps [dict create]
    set extents {}
    set dummies 0
    for {set i 0} {$i < [llength $elements]} {incr i} {
        set element [lindex $elements $i]
        set y [lindex $places $i]
        switch [dict get $element kind] {
            hv {
                lappend extents [hv_row [dict get $element units] $y [lindex $channels $i] pieces taps]
            }
            rppd {
                lappend extents [string_row [dict get $element strings] $y [lindex $channels $i-1] \
                    [lindex $channels $i] dummies taps]
            }
            pair {
                lappend extents [bias_pair $y pieces]
            }
        }
    }

    # Channel buses from the feeders on them
    dict for {key xs} $taps {
        lassign $key y1 net
        dict lappend pieces $net [list $y1 [expr {$y1 + $bus_um}] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # Rings joined across the channels
    set lines [lmap element $elements y $places {
        ring_lines [dict get $element kind] $y [expr {$y + [element_height $element]}]
    }]
    for {set i 1} {$i < [llength $elements]} {incr i} {
        bridges [lindex $extents $i-1] [lindex $extents $i] [lindex $lines $i-1 1] [lindex $lines $i 0]
    }

    # Trunks: Metal2 columns left of the elements, one per net of two or
    # more pieces; nets whose spans keep 2 um apart share a column
    set region [tcl::mathfunc::min {*}[lmap extent $extents {lindex $extent 0}]]
    set columns [dict create]
    set used {}
    foreach net [lsort [dict keys $pieces]] {
        set spans [dict get $pieces $net]
        if {[llength $spans] < 2} {
            continue
        }
        set low [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
        set high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
        set column 0
        while {1} {
            set free 1
            foreach taken $used {
                lassign $taken other other_low other_high
                if {$other == $column && !($high + 2.0 < $other_low || $low - 2.0 > $other_high)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr column
        }
        lappend used [list $column $low $high]
        set x2 [expr {$region - 1.0 - $column * $trunk_pitch_um}]
        set x1 [expr {$x2 - $trunk_um}]
        rect metal2 $x1 $low $x2 $high
        dict set columns $net [list $x1 $x2]
    }
    set left [expr {$region - $edge_um}]
    dict for {net span} $columns {
        set left [expr {min($left, [lindex $span 0] - $edge_um)}]
    }

    # Pieces drawn to their trunk, and for a port to the left edge
    set ports {vdd rf_p rf_n lo_p lo_n bias}
    set port_lines {}
    set labelled [dict create]
    dict for {net spans} $pieces {
        foreach span [lsort -real -index 0 $spans] {
            lassign $span y1 y2 x1 x2
            if {[dict exists $columns $net]} {
                lassign [dict get $columns $net] c1 c2
                spaq::if_tiling::crossing via2 [list $c1 $c2] [list $y1 $y2]
                set x1 [expr {min($x1, $c1)}]
            }
            if {$net in $ports && ![dict exists $labelled $net]} {
                set x1 $left
                dict set labelled $net [list $y1 $y2]
            }
            rect metal3 $x1 $y1 $x2 $y2
        }
    }
    set number 0
    foreach net $ports {
        lassign [dict get $labelled $net] y1 y2
        lappend port_lines {*}[label $net metal3 $left $y1 [expr {$left + 0.6}] $y2 [incr number]]
    }
    set x [expr {[lindex $extents 0 0] + 0.5}]
    lappend port_lines {*}[label vss metal1 $x 0.0 [expr {$x + 0.3}] [expr {2 * $ring_half_um}] \
        [incr number]]

    set right [tcl::mathfunc::max {*}[lmap extent $extents {lindex $extent 1}]]
    set outline [list $left 0.0 $right $top]
    return [script bias $cells $port_lines]
}

# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

proc spaq::blocks::write_multiplier {sizing folder} {
    set script [multiplier_script $sizing [cells_path $folder]]
    spaq::netlist::write_file [file join $folder multiplier.tcl] [list [string trimright $script \n]]
}

proc spaq::blocks::write_bias {sizing folder} {
    set script [bias_script $sizing [cells_path $folder]]
    spaq::netlist::write_file [file join $folder bias.tcl] [list [string trimright $script \n]]
}

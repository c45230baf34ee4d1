# ==============================================================================
# bias_tiling.tcl   Magic script that tiles the bias block
# ==============================================================================

namespace eval spaq::bias_tiling {
    namespace path ::spaq::cell_tiling

    # Shared leaf-cell geometry and outline
    spaq::cell_tiling::link [namespace current]

    # Channels and trunks of the bias block
    variable bus_um           0.5
    variable bus_space_um     0.4
    variable margin_um        0.5
    variable trunk_um         0.8
    variable trunk_pitch_um   1.4
    variable edge_um          0.5

    variable bias_keys        {bias_ref_series bias_ref_units bias_cm_top_series bias_cm_bottom_series
                               bias_rep_series bias_rep_units bias_lo_units bias_feed_series}
}

# A head tied to the nearer ring side of its unit at y
proc spaq::bias_tiling::ring_tie {head_box y} {
    variable rppd_height_um
    lassign $head_box x1 y1 x2 y2
    set ring [expr {$y1 < $y + $rppd_height_um / 2.0 ? $y : $y + $rppd_height_um}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$ring - 0.2}] [expr {$x2 + 0.13}] [expr {$ring + 0.2}]
    rect metal2 $x1 [expr {min($y1, $ring - 0.2)}] $x2 [expr {max($y2, $ring + 0.2)}]
    spaq::if_tiling::via via1 [expr {$x1 + 0.1}] [expr {$ring - 0.1}] [expr {$x2 - 0.1}] [expr {$ring + 0.1}]
}

# Resistor strings as name, count, start net and end net
proc spaq::bias_tiling::bias_strings {counts} {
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
proc spaq::bias_tiling::pack_strings {strings capacity} {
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
proc spaq::bias_tiling::bias_plan {counts} {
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
proc spaq::bias_tiling::element_height {element} {
    variable ring_half_um
    variable hv_height_um
    variable rppd_height_um
    variable hbt_ring_y_um
    variable follower_y_um
    switch [dict get $element kind] {
        hv   {return [expr {$hv_height_um + 2 * $ring_half_um}]}
        rppd {return [expr {$rppd_height_um + 2 * $ring_half_um}]}
        pair {return [expr {[lindex $hbt_ring_y_um 1] - [lindex $hbt_ring_y_um 0]}]}
        follower {return [expr {[lindex $follower_y_um 1] - [lindex $follower_y_um 0]}]}
        edge {return 0.0}
    }
}

# Channel between two elements: the buses of the lower one's up feeders
# at the bottom, those of the upper one's down feeders above them, so that
# feeders from below and from above never meet. Returns its height and
# {group net y1 y2} of each bus from the bottom.
proc spaq::bias_tiling::channel {lower upper y} {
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
proc spaq::bias_tiling::bus {buses group net} {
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
proc spaq::bias_tiling::hv_row {units y above pieces_var taps_var} {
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
proc spaq::bias_tiling::string_row {strings y below above dummies_var taps_var} {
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
proc spaq::bias_tiling::bias_pair {y pieces_var} {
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

# An emitter_follower with its outer bottom edge at y; nets maps its
# tracks c_p c_n e_p e_n b_p b_n and bias to the block's nets, and name
# names the instance. Returns the x range of its lower ring.
proc spaq::bias_tiling::follower {y nets pieces_var} {
    variable follower_y_um
    variable follower_x_um
    variable follower_bias_um
    variable hbt_axis_um
    variable hbt_track_x_um
    variable pair_tracks
    upvar $pieces_var pieces
    set origin [expr {$y - [lindex $follower_y_um 0]}]
    spaq::if_tiling::place emitter_follower [dict get $nets name] [expr {-$hbt_axis_um}] $origin
    set x_track [expr {[lindex $hbt_track_x_um 0] - $hbt_axis_um + 0.3}]
    foreach {track offset} $pair_tracks base {c_p c_n e_p e_n b_p b_n} {
        set y_track [expr {$origin + $offset}]
        dict lappend pieces [dict get $nets $base] [list [expr {$y_track - 0.15}] [expr {$y_track + 0.15}] \
            $x_track $x_track]
    }
    lassign $follower_bias_um x y1 y2
    set x [expr {$x - $hbt_axis_um + 0.3}]
    dict lappend pieces [dict get $nets bias] [list [expr {$origin + $y1}] [expr {$origin + $y2}] $x $x]
    return [lmap x $follower_x_um {expr {$x - $hbt_axis_um}}]
}

proc spaq::bias_tiling::bias_script {sizing cells} {
    variable bias_keys
    set counts [counts $sizing $bias_keys]
    return [block_script bias [bias_plan $counts] {vdd rf_p rf_n lo_p lo_n bias} $cells]
}

# Magic script of a block of stacked elements, with Metal2 trunks on its
# left and its ports on the left edge
proc spaq::bias_tiling::block_script {cell elements ports cells} {
    variable outline
    variable bus_um
    variable ring_half_um
    variable trunk_um
    variable trunk_pitch_um
    variable edge_um
    spaq::if_tiling::clear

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
            follower {
                lappend extents [follower $y [dict get $element nets] pieces]
            }
            edge {
                lappend extents {}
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
        if {"edge" in [list [dict get [lindex $elements $i-1] kind] [dict get [lindex $elements $i] kind]]} {
            continue
        }
        bridges [lindex $extents $i-1] [lindex $extents $i] [lindex $lines $i-1 1] [lindex $lines $i 0]
    }
    set row [lsearch -regexp [lmap element $elements {dict get $element kind}] {^(hv|rppd)$}]
    set vss_ring [list [expr {[lindex $extents $row 0] + 0.5}] [lindex $places $row]]
    set extents [lsearch -all -inline -not -exact $extents {}]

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
    # vss on the ring of the lowest row
    lassign $vss_ring x y
    lappend port_lines {*}[label vss metal1 $x $y [expr {$x + 0.3}] [expr {$y + 2 * $ring_half_um}] \
        [incr number]]

    set right [tcl::mathfunc::max {*}[lmap extent $extents {lindex $extent 1}]]
    set outline [list $left 0.0 $right $top]
    return [script $cell $cells $port_lines]
}

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

proc spaq::bias_tiling::write_bias {sizing folder} {
    set script [bias_script $sizing [cells_path $folder]]
    spaq::netlist::write_file [file join $folder bias.tcl] [list [string trimright $script \n]]
}

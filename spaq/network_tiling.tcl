# ==============================================================================
# network_tiling.tcl   Tiling of the RF and LO quadrature networks
# ==============================================================================

namespace eval spaq::network_tiling {
    variable phases         {i_p q_p i_n q_n}

    # Unit cells, from cells/unit_rppd.mag and cells/unit_cmim_rf.mag
    variable rppd_pitch_um  2.12
    variable rppd_low_um    -0.46
    variable rppd_high_um   4.44
    variable rppd_right_um  2.58
    variable rppd_head_x_um {0.63 1.49}
    variable rppd_head_a_um {0.565 0.935}
    variable rppd_head_b_um {3.045 3.415}
    variable cap_side_um    15.2
    variable cap_pitch_um   17.2
    variable cap_bottom_x_um {2.0 4.2}
    variable cap_bottom_um  {-3.0 -0.8}
    variable cap_top_um     {17.6 18.8}
    variable cap_bottom_stub {{via4 2.0 1.0}}
    variable cap_bottom_wire {metal5 3.0 2.2}
    variable cap_top_stub   {{via4 2.0 1.0}}
    variable cap_top_cuts   2

    # Quadrant: content keeps lane_um off each axis, where the wires of
    # neighbouring quadrants meet
    variable lane_um        3.0
    variable slice_gap_um   3.0
    variable wire_um        1.5
    variable bar_um         1.0
    variable riser_x_um     {11.4 12.8}
    variable row_gap_um     0.6
    variable frame_gap_um   1.5
    variable frame_um       1.0
    variable via_inset_um   0.1

    # Last tiling
    variable local    {}
    variable units    {}
    variable segments {}
    variable outline  {}
}

proc spaq::network_tiling::fail {message} {
    return -code error -errorcode {SPAQ NETWORKS} $message
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Nets of the four phases after stage s of a network of kind rf or lo
proc spaq::network_tiling::stage_nets {kind stage stages} {
    variable phases
    if {$stage == 0} {
        return [list ${kind}_p ${kind}_p ${kind}_n ${kind}_n]
    }
    if {$stage == $stages} {
        return [lmap phase $phases {string cat $kind _ $phase}]
    }
    return [lmap phase $phases {string cat $kind $stage _ $phase}]
}

proc spaq::network_tiling::cell {kind} {
    return ${kind}_polyphase
}

proc spaq::network_tiling::ports {kind} {
    return [list ${kind}_p ${kind}_n {*}[stage_nets $kind 1 1] vss]
}

# ------------------------------------------------------------------------------
# Quadrant geometry
# ------------------------------------------------------------------------------

# The four phases are four quadrants, each the quadrant of phase i_p turned
# by a quarter about the centre, so that every branch sees the same wiring.
# A quadrant's nets are named by stage and phase offset: "1 0" is its own
# stage-1 output, "0 -1" the input of the phase before it.

proc spaq::network_tiling::q_rect {layer x1 y1 x2 y2 {net ""}} {
    variable local
    variable segments
    lappend local [list rect $layer $x1 $y1 $x2 $y2]
    if {$net ne ""} {
        set dx [expr {abs($x2 - $x1)}]
        set dy [expr {abs($y2 - $y1)}]
        lappend segments [list $net $layer [expr {max($dx, $dy)}] [expr {min($dx, $dy)}]]
    }
}

proc spaq::network_tiling::q_via {layer x1 y1 x2 y2} {
    variable local
    variable via_inset_um
    lappend local [list via $layer [expr {$x1 + $via_inset_um}] [expr {$y1 + $via_inset_um}] \
        [expr {$x2 - $via_inset_um}] [expr {$y2 - $via_inset_um}]]
}

# Drawn in the quadrants of odd phase only
proc spaq::network_tiling::q_odd {args} {
    variable local
    set before [llength $local]
    {*}$args
    set local [lreplace $local $before end {*}[lmap item [lrange $local $before end] {
        list odd {*}$item}]]
}

proc spaq::network_tiling::q_place {cell name x y} {
    variable local
    lappend local [list place $cell $name $x $y]
}

proc spaq::network_tiling::q_label {net layer x1 y1 x2 y2 {phases {0 1 2 3}}} {
    variable local
    lappend local [list label $net $layer $x1 $y1 $x2 $y2 $phases]
}

# Width of the slice of one stage: its rppd row or its caps
proc spaq::network_tiling::slice_width {parallel caps} {
    variable rppd_pitch_um
    variable rppd_low_um
    variable rppd_right_um
    variable cap_side_um
    variable cap_pitch_um
    set row [expr {($parallel + 1) * $rppd_pitch_um + $rppd_right_um - $rppd_low_um}]
    return [expr {max($row, ($caps - 1) * $cap_pitch_um + $cap_side_um)}]
}

# Bar over the head of rppd unit i of a row at x0, y_row: {x1 y1 x2 y2}
proc spaq::network_tiling::head {x0 y_row i end} {
    variable rppd_pitch_um
    variable rppd_head_x_um
    variable rppd_head_a_um
    variable rppd_head_b_um
    variable bar_um
    set x [expr {$x0 + $i * $rppd_pitch_um}]
    set ys [expr {$end eq "a" ? $rppd_head_a_um : $rppd_head_b_um}]
    set middle [expr {$y_row + ([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    return [list [expr {$x + [lindex $rppd_head_x_um 0]}] [expr {$middle - $bar_um / 2.0}] \
        [expr {$x + [lindex $rppd_head_x_um 1]}] [expr {$middle + $bar_um / 2.0}]]
}

# Via of one cut size centred in a head-high bar
proc spaq::network_tiling::bar_via {layer x1 x2 y1 y2} {
    variable local
    variable via_inset_um
    set middle [expr {($y1 + $y2) / 2.0}]
    lappend local [list via $layer [expr {$x1 + $via_inset_um}] [expr {$middle - 0.35}] \
        [expr {$x2 - $via_inset_um}] [expr {$middle + 0.35}]]
}

# Quadrant of phase i_p from the parallel units and caps of each stage
proc spaq::network_tiling::quadrant {parallel caps} {
    variable local {}
    variable segments {}
    variable units {}
    variable rppd_pitch_um
    variable rppd_low_um
    variable rppd_high_um
    variable rppd_head_b_um
    variable cap_pitch_um
    variable cap_bottom_x_um
    variable cap_bottom_um
    variable cap_top_um
    variable lane_um
    variable slice_gap_um
    variable wire_um
    variable riser_x_um
    variable row_gap_um
    variable frame_gap_um
    variable frame_um
    set stages [llength $parallel]
    if {$stages < 1 || $stages > 2} {
        fail "the networks are tiled with one or two stages, not $stages"
    }
    set half [expr {$wire_um / 2.0}]

    # Slices left to right, one crossing per stage on each axis
    set x $lane_um
    set slices {}
    foreach p $parallel n $caps {
        set width [slice_width $p $n]
        lappend slices [dict create x $x width $width parallel $p caps $n \
            crossing [expr {$x + ([lindex $cap_bottom_x_um 0] + [lindex $cap_bottom_x_um 1]) / 2.0}]]
        set x [expr {$x + $width + $slice_gap_um}]
    }
    set first_crossing [dict get [lindex $slices 0] crossing]
    set cap_y [expr {$first_crossing + 4.0}]
    set row_y [expr {$cap_y + [lindex $cap_top_um 1] + $row_gap_um - $rppd_low_um}]
    set right [expr {$x - $slice_gap_um}]
    set top [expr {$row_y + $rppd_high_um}]
    set frame [expr {max($right, $top) + $frame_gap_um}]

    set s 0
    foreach slice $slices {
        incr s
        dict with slice {}
        set input [list [expr {$s - 1}] 0]
        set before [list [expr {$s - 1}] -1]
        set output [list $s 0]
        set x0 [expr {$x - $rppd_low_um}]

        # Resistors, a dummy at each end, heads joined by Metal2 bars
        for {set i 0} {$i <= $parallel + 1} {incr i} {
            set xu [expr {$x0 + $i * $rppd_pitch_um}]
            if {$i == 0 || $i == $parallel + 1} {
                q_place unit_rppd r${s}_dummy_[expr {$i == 0 ? 1 : 2}] $xu $row_y
                lassign [head $x0 $row_y $i a] hx1 - hx2 -
                set b_top [expr {$row_y + [lindex $rppd_head_b_um 1]}]
                q_rect metal1 [expr {$xu + 0.5}] [expr {$row_y - 0.2}] [expr {$xu + 1.62}] [expr {$row_y + 0.2}]
                q_via via1 $hx1 [expr {$row_y - 0.25}] $hx2 [expr {$row_y + 0.25}]
                q_rect metal2 $hx1 [expr {$row_y - 0.2}] $hx2 $b_top
            } else {
                q_place unit_rppd r${s}_$i $xu $row_y
            }
        }
        lassign [head $x0 $row_y 1 a] first_x1 out_y1 first_x2 out_y2
        lassign [head $x0 $row_y $parallel a] last_x1 - last_x2 -
        lassign [head $x0 $row_y 1 b] - in_y1 - in_y2
        set riser_x1 [expr {$x + ($caps - 1) * $cap_pitch_um + [lindex $riser_x_um 0]}]
        set riser_x2 [expr {$x + ($caps - 1) * $cap_pitch_um + [lindex $riser_x_um 1]}]
        set out_x2 [expr {max($last_x2, $riser_x2)}]
        q_rect metal2 $first_x1 $out_y1 $out_x2 $out_y2 $output
        q_rect metal2 $first_x1 $in_y1 $last_x2 $in_y2 $input

        # A Metal3 strap over each bar, with a via at every head
        q_rect metal3 $first_x1 $out_y1 $out_x2 $out_y2 $output
        q_rect metal3 $first_x1 $in_y1 $last_x2 $in_y2 $input
        for {set i 1} {$i <= $parallel} {incr i} {
            lassign [head $x0 $row_y $i a] hx1 - hx2 -
            bar_via via2 $hx1 $hx2 $out_y1 $out_y2
            bar_via via2 $hx1 $hx2 $in_y1 $in_y2
        }
        lappend units [dict create stage $s kind r parallel $parallel \
            bar_um [expr {$last_x2 - $first_x1}] height_um [expr {$out_y2 - $out_y1}]]

        # Caps, bottom plates joined below and brought to the axis at the
        # crossing, each top plate taken up to the output bar
        for {set j 0} {$j < $caps} {incr j} {
            set xc [expr {$x + $j * $cap_pitch_um}]
            q_place unit_cmim_rf c${s}_[expr {$j + 1}] $xc $cap_y
            set rx1 [expr {$xc + [lindex $riser_x_um 0]}]
            set rx2 [expr {$xc + [lindex $riser_x_um 1]}]
            set stub_y1 [expr {$cap_y + [lindex $cap_top_um 0]}]
            set stub_y2 [expr {$cap_y + [lindex $cap_top_um 1]}]
            q_rect metal3 $rx1 $stub_y1 $rx2 $out_y2 $output
            q_via via3 $rx1 $stub_y1 $rx2 $stub_y2
            bar_via via2 $rx1 $rx2 $out_y1 $out_y2
        }
        set bottom_y1 [expr {$cap_y + [lindex $cap_bottom_um 0]}]
        set bottom_y2 [expr {$cap_y + [lindex $cap_bottom_um 1]}]
        set stub_x1 [expr {$x + [lindex $cap_bottom_x_um 0]}]
        set stub_x2 [expr {$x + [lindex $cap_bottom_x_um 1]}]
        if {$caps > 1} {
            q_rect metal4 $stub_x1 $bottom_y1 [expr {$stub_x2 + ($caps - 1) * $cap_pitch_um}] $bottom_y2 $before
        }
        q_rect metal4 $stub_x1 0.0 $stub_x2 $bottom_y2 $before
        lappend units [dict create stage $s kind c caps $caps \
            stub_um [expr {$bottom_y2}] riser_um [expr {$out_y2 - $stub_y1}]]

        # Input of stage 1: down the gap on its right and left to the axis
        if {$s == 1} {
            set down_x1 [expr {$x + $width + $slice_gap_um / 2.0 - $half}]
            set down_x2 [expr {$down_x1 + $wire_um}]
            q_rect metal3 $last_x1 $in_y1 $down_x2 $in_y2 $input
            bar_via via2 $down_x1 $down_x2 $in_y1 $in_y2
            q_rect metal2 $down_x1 [expr {$crossing - $half}] $down_x2 $in_y2 $input
            q_rect metal2 0.3 [expr {$crossing - $half}] $down_x2 [expr {$crossing + $half}] $input
            lane_exit $crossing $input metal2

            # The p input joins i_p and q_p where i_p's wire passes under
            # the stub of q_p's cap, and n likewise
            q_odd q_rect metal3 $stub_x1 [expr {$crossing - $half}] $stub_x2 [expr {$crossing + $half}]
            q_odd q_via via2 $stub_x1 [expr {$crossing - $half}] [expr {$stub_x1 + 0.9}] [expr {$crossing + $half}]
            q_odd q_via via3 [expr {$stub_x2 - 0.9}] [expr {$crossing - $half}] $stub_x2 [expr {$crossing + $half}]
            q_label input metal4 $stub_x1 0.0 $stub_x2 0.5 {1 3}
        } else {
            # Output of the stage before: across the gap and up to the bar
            # between the bars, clear of this stage's output strap
            set previous [lindex $slices $s-2]
            set mid_y1 [expr {$out_y2 + 0.4}]
            set mid_y2 [expr {$in_y1 - 0.4}]
            q_rect metal3 [expr {$previous_out_x2 - 0.86}] $out_y1 $previous_out_x2 $mid_y2 $input
            q_rect metal3 [expr {$previous_out_x2 - 0.86}] $mid_y1 $first_x2 $mid_y2 $input
            q_rect metal3 $first_x1 $mid_y1 $first_x2 $in_y2 $input

            # and from the left end of its bar to the axis
            set px2 [lindex $previous_first 1]
            q_rect metal3 0.3 $out_y1 $px2 $out_y2 $input
            q_rect metal3 0.3 [expr {$crossing - $half}] 1.1 $out_y2 $input
            lane_exit $crossing $input metal3
        }
        set previous_out_x2 $out_x2
        set previous_first [list $first_x1 $first_x2]
    }

    # Last output to the frame's outside
    set end [expr {$frame + $frame_um + 0.5}]
    q_rect metal3 [expr {$previous_out_x2 - 0.86}] $out_y1 $end $out_y2 $output
    q_label output metal3 [expr {$end - 0.5}] $out_y1 $end $out_y2

    # vss: a Metal1 strap along the rings to a Metal2 frame about the
    # quadrants, drawn here as its right and top edges
    set strap_x1 [expr {[dict get [lindex $slices 0] x] + 0.3}]
    q_rect metal1 $strap_x1 [expr {$row_y - 0.15}] [expr {$frame + $frame_um}] [expr {$row_y + 0.15}]
    q_via via1 $frame [expr {$row_y - 0.2}] [expr {$frame + $frame_um}] [expr {$row_y + 0.2}]
    q_rect metal2 $frame 0.0 [expr {$frame + $frame_um}] [expr {$frame + $frame_um}]
    q_rect metal2 0.0 $frame [expr {$frame + $frame_um}] [expr {$frame + $frame_um}]
    q_label vss metal2 [expr {$frame + $frame_um - 0.5}] 0.0 [expr {$frame + $frame_um}] 1.0 {0}
    return [expr {$end}]
}

# Exit of a net at the axis: a Metal4 pad as wide as the stub that meets
# it from the next quadrant
proc spaq::network_tiling::lane_exit {crossing net layer} {
    variable lane_um
    variable wire_um
    variable cap_bottom_x_um
    set half [expr {$wire_um / 2.0}]
    set stub [expr {([lindex $cap_bottom_x_um 1] - [lindex $cap_bottom_x_um 0]) / 2.0}]
    set pad_x2 [expr {$lane_um - 0.3}]
    q_rect metal3 0.3 [expr {$crossing - $half}] $pad_x2 [expr {$crossing + $half}] $net
    if {$layer eq "metal2"} {
        q_via via2 0.3 [expr {$crossing - $half}] $pad_x2 [expr {$crossing + $half}]
    }
    q_via via3 0.3 [expr {$crossing - $half}] $pad_x2 [expr {$crossing + $half}]
    q_rect metal4 0.0 [expr {$crossing - $stub}] $pad_x2 [expr {$crossing + $stub}] $net
}

# ------------------------------------------------------------------------------
# Network script
# ------------------------------------------------------------------------------

# A point of the quadrant of phase i_p turned to phase k
proc spaq::network_tiling::turn {x y k} {
    switch -- $k {
        0 { return [list $x $y] }
        1 { return [list [expr {-$y}] $x] }
        2 { return [list [expr {-$x}] [expr {-$y}]] }
        3 { return [list $y [expr {-$x}]] }
    }
}

proc spaq::network_tiling::turn_box {x1 y1 x2 y2 k} {
    lassign [turn $x1 $y1 $k] ax ay
    lassign [turn $x2 $y2 $k] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Net of a quadrant's name {stage offset} in phase k
proc spaq::network_tiling::quadrant_net {kind name k stages} {
    lassign $name stage offset
    return [lindex [stage_nets $kind $stage $stages] [expr {($k + $offset + 4) % 4}]]
}

# Magic script that tiles the network of kind from its parallel strings and
# cap counts per stage, and returns its text
proc spaq::network_tiling::script {kind parallel caps mag_path} {
    variable local
    variable phases
    variable outline
    spaq::if_tiling::clear
    set stages [llength $parallel]
    set name [cell $kind]
    set end [quadrant $parallel $caps]
    set outline [list [expr {-$end}] [expr {-$end}] $end $end]

    # Magic turns a cell clockwise
    set orientations {0 270 180 90}
    set labels {}
    for {set k 0} {$k < 4} {incr k} {
        set phase [lindex $phases $k]
        foreach item $local {
            if {[lindex $item 0] eq "odd"} {
                if {$k % 2 == 0} {
                    continue
                }
                set item [lrange $item 1 end]
            }
            switch -- [lindex $item 0] {
                rect {
                    lassign $item - layer x1 y1 x2 y2
                    spaq::if_tiling::rect $layer {*}[turn_box $x1 $y1 $x2 $y2 $k]
                }
                via {
                    lassign $item - layer x1 y1 x2 y2
                    spaq::if_tiling::via $layer {*}[turn_box $x1 $y1 $x2 $y2 $k]
                }
                place {
                    lassign $item - unit unit_name x y
                    lassign [turn $x $y $k] tx ty
                    spaq::if_tiling::place $unit x${unit_name}_$phase $tx $ty [lindex $orientations $k]
                }
                label {
                    lassign $item - net layer x1 y1 x2 y2 drawn
                    if {$k ni $drawn} {
                        continue
                    }
                    switch -- $net {
                        input  { set text [quadrant_net $kind {0 0} $k $stages] }
                        output { set text [quadrant_net $kind [list $stages 0] $k $stages] }
                        default { set text $net }
                    }
                    lappend labels [list $text $layer [turn_box $x1 $y1 $x2 $y2 $k]]
                }
            }
        }
    }

    # Port labels in the order of the subcircuit
    set port_lines {}
    set index 0
    foreach net [ports $kind] {
        incr index
        set found [lsearch -exact -index 0 $labels $net]
        if {$found < 0} {
            fail "no label for port $net of $name"
        }
        lassign [lindex $labels $found] - layer box
        set use [expr {$net eq "vss" ? "ground" : "signal"}]
        lappend port_lines \
            "box [join [lmap v $box {string cat [spaq::if_tiling::fmt $v] um}] { }]" \
            "label $net FreeSans 0.5um 0 0 0 c $layer" "port $net make $index" \
            "port $net class inout" "port $net use $use"
    }

    set out [list "# Generated by spaq/network_tiling.tcl from the design's sizing; not edited by hand" \
        "drc off"]
    foreach folder $mag_path {
        lappend out "addpath $folder"
    }
    lappend out "load $name -silent" "box 0 0 0 0"
    lappend out {*}$spaq::if_tiling::lines {*}$spaq::if_tiling::vias {*}$port_lines
    lappend out "select top cell" "save $name" "quit -noprompt"
    spaq::if_tiling::clear
    return [join $out \n]\n
}

# Wiring of the last script, in the quadrant of phase i_p
proc spaq::network_tiling::record {} {
    variable units
    variable segments
    variable outline
    return [dict create units $units segments $segments outline $outline]
}

# Tiles a network in memory and returns its record
proc spaq::network_tiling::tile {kind parallel caps} {
    script $kind $parallel $caps {}
    return [record]
}

# ------------------------------------------------------------------------------
# Layout scripts
# ------------------------------------------------------------------------------

# Writes layout/rf_polyphase.tcl and layout/lo_polyphase.tcl under outdir,
# with the cells folder relative to the layout folder
proc spaq::network_tiling::write {sizing cells outdir} {
    set layout [file join $outdir layout]
    file mkdir $layout
    set records [dict create]
    foreach kind {rf lo} {
        set script [script $kind [dict get $sizing ${kind}_r_parallel] \
            [dict get $sizing ${kind}_c_units] [list $cells]]
        dict set records $kind [record]
        spaq::netlist::write_file [file join $layout [cell $kind].tcl] [list [string trimright $script \n]]
    }
    return $records
}

# ==============================================================================
# cell_tiling.tcl   Leaf-cell geometry shared by the multiplier and bias tilers
# ==============================================================================

namespace eval spaq::cell_tiling {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # hbt_quad and hbt_pair, about the cell origin (the first dummy)
    variable hbt_ring_x_um    {-4.09 33.09}
    variable hbt_ring_y_um    {-4.07 4.52}
    variable hbt_ring_um      0.40
    variable hbt_axis_um      14.5
    variable hbt_track_x_um   {5.2 23.8}
    variable pair_tracks      {c_p 1.70 c_n 2.30 e_p 0.30 e_n -0.30 rf_p -1.70 rf_n -2.30}

    # emitter_follower about its origin: outer bottom and top edges, the
    # centre lines of its ring sides and the x range of its lower ring
    variable follower_y_um    {-18.0 4.55}
    variable follower_ring_um {-17.58 4.32}
    variable follower_x_um    {-2.93 20.33}
    variable follower_bias_um {-2.19 -11.65 -11.35}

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

    # Outline of the last script
    variable outline          {}
}

# Links every variable of the shared geometry into a tiler's namespace
proc spaq::cell_tiling::link {namespace} {
    foreach name [info vars ::spaq::cell_tiling::*] {
        set name [namespace tail $name]
        namespace eval $namespace [list namespace upvar ::spaq::cell_tiling $name $name]
    }
}

proc spaq::cell_tiling::fail {message} {
    return -code error -errorcode {SPAQ BLOCKS} $message
}

# Counts of keys from the sizing, each a whole number of at least 1, or
# of at least 0 for the keys in zero
proc spaq::cell_tiling::counts {sizing keys {zero {}}} {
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

proc spaq::cell_tiling::rect {layer x1 y1 x2 y2} {
    spaq::if_tiling::rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Cut area of width w and 0.20 um height about x, y. Magic cuts 0.19 um
# squares with a 5 nm border, so 0.20 um holds one cut and 0.61 um two.
proc spaq::cell_tiling::cut {layer x y w} {
    spaq::if_tiling::via $layer [expr {$x - $w / 2.0}] [expr {$y - 0.10}] \
        [expr {$x + $w / 2.0}] [expr {$y + 0.10}]
}

proc spaq::cell_tiling::label {net layer x1 y1 x2 y2 number} {
    set fmt spaq::if_tiling::fmt
    set use [expr {$net eq "vss" ? "ground" : "signal"}]
    return [list "box [$fmt $x1]um [$fmt $y1]um [$fmt $x2]um [$fmt $y2]um" \
        "label $net FreeSans 0.5um 0 0 0 c $layer" "port $net make $number" \
        "port $net class inout" "port $net use $use"]
}

# Balanced counts of at most limit per row
proc spaq::cell_tiling::split_rows {count limit} {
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
proc spaq::cell_tiling::bridges {lower upper y_low y_high} {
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
proc spaq::cell_tiling::ring_lines {kind y1 y2} {
    variable ring_half_um
    variable hbt_ring_um
    variable follower_y_um
    variable follower_ring_um
    if {$kind eq "follower"} {
        return [list [expr {$y1 + [lindex $follower_ring_um 0] - [lindex $follower_y_um 0]}] \
            [expr {$y2 + [lindex $follower_ring_um 1] - [lindex $follower_y_um 1]}]]
    }
    set inset [expr {$kind in {pair quad} ? $hbt_ring_um / 2.0 : $ring_half_um}]
    return [list [expr {$y1 + $inset}] [expr {$y2 - $inset}]]
}

# Relative path from folder to the project's cells, as Magic copies it into
# the use lines of the .mag
proc spaq::cell_tiling::cells_path {folder} {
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
proc spaq::cell_tiling::script {cell cells port_lines} {
    set out [list "# Generated by spaq/${cell}_tiling.tcl from the design's sizing; not edited by hand" \
        "drc off" "gds readonly true" \
        "gds read \$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds" \
        "addpath $cells" "load $cell -silent" "box 0 0 0 0"]
    lappend out {*}$spaq::if_tiling::lines {*}$spaq::if_tiling::vias {*}$port_lines
    lappend out "select top cell" "save $cell" "quit -noprompt"
    spaq::if_tiling::clear
    return [join $out \n]\n
}

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

# HBT cell with its axis at x = 0 and its origin at y; returns the track
# nets mapped to y
proc spaq::cell_tiling::hbt {cell name y tracks} {
    variable hbt_axis_um
    spaq::if_tiling::place $cell $name [expr {-$hbt_axis_um}] $y
    set result [dict create]
    foreach {net offset} $tracks {
        dict set result $net [expr {$y + $offset}]
    }
    return $result
}

proc spaq::cell_tiling::hbt_extent {} {
    variable hbt_ring_x_um
    variable hbt_axis_um
    return [lmap x $hbt_ring_x_um {expr {$x - $hbt_axis_um}}]
}

proc spaq::cell_tiling::rppd {name x y flipped} {
    variable rppd_height_um
    if {$flipped} {
        spaq::if_tiling::place unit_rppd $name $x [expr {$y + $rppd_height_um}] v
    } else {
        spaq::if_tiling::place unit_rppd $name $x $y
    }
}

# Head a or b of a unit placed at x, y: {x1 y1 x2 y2}
proc spaq::cell_tiling::head {which flipped x y} {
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
proc spaq::cell_tiling::dummy {name x y} {
    rppd $name $x $y 0
    lassign [head a 0 $x $y] x1 - x2 -
    set top [lindex [head b 0 $x $y] 3]
    rect metal1 [expr {$x + 0.5}] [expr {$y - 0.2}] [expr {$x + 1.62}] [expr {$y + 0.2}]
    spaq::if_tiling::via via1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal2 $x1 [expr {$y - 0.2}] $x2 $top
}

proc spaq::cell_tiling::middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

proc spaq::cell_tiling::hv {name x y} {
    spaq::if_tiling::place hv_mirror $name $x $y
}

# Outer x range of a row of count cells of pitch, centred on the axis
proc spaq::cell_tiling::row_extent {count pitch} {
    variable ring_half_um
    set half [expr {$count * $pitch / 2.0 + $ring_half_um}]
    return [list [expr {-$half}] $half]
}

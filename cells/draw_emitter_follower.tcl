# ==============================================================================
# draw_emitter_follower.tcl   Leaf cell emitter_follower, differential buffer
# ==============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/draw_emitter_follower.tcl < /dev/null
# The npn13G2 row (xd1 xq1 xq2 xd2), its tracks and its guard ring are drawn
# by the procedures of cells/draw_hbt_rows.tcl. The two sg13_hv_nmos sinks
# below the row come from Magic's device generator and are flattened into
# the cell, xm1 under the row and xm2 under xm1.

set hbt_rows_sourced 1
source cells/draw_hbt_rows.tcl

set devices {
    xd1 {}
    xq1 {c_p b_p e_p}
    xq2 {c_n b_n e_n}
    xd2 {}
}
set tracks {c_p 1.70 c_n 2.30 e_p 0.30 e_n -0.30 b_p -1.70 b_n -2.30}
set ports  {b_p b_n c_p c_n e_p e_n bias vss}

# Sinks, um, about the generator's origin. Each sink is 16 fingers of 5 um
# with the gates joined on Metal2 at both ends. Strip k of source and drain
# lies at x 0.51 + 1.38 k, the even strips (vss) with their Metal2 in y 0.72
# to 2.025 and the odd strips (the emitter) in 2.315 to 3.865. The ptap ring
# has sides of 0.30, and xm2's top side lies on the bottom side of xm1's.
# Gate contacts are drawn at both ends, because without the bottom one the
# generator puts its ring within pSD.j of the gates. The Metal1 ties from
# the row's ring land on the contact row of xm1's top side (y 6.10), which
# keeps M1.b from the gate line below it.
set sink_params  {w 5.0 l 1.0 nf 16 guard 1 topc 1 botc 1 conn_gates 1
                  viagate 100 viadrn +25 viasrc 30 doports 0}
set sink_strips  17
set strip_pitch  1.38
set strip_first  0.51
set sink_ring    {-0.15 -0.15 23.25 6.33}
set sink_side    0.30
set sink_tie_y   6.10
set sink_gate_y  {0.37 5.81}
set sink_vss_y   1.37
set sink_out_y   3.09
set sink_gap_um  1.00

# Emitter drops on Metal4, either side of the row's centre
set drop_x {e_p 8.10 e_n 9.30}

# Via stack from Metal2 up to Metal4, centred on x y. The Metal3 pad is
# 0.40 um square to meet the Metal3 area rule (M3.d).
proc paint_stack {x y} {
    paint_box via2   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    paint_box metal3 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    paint_box via3   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

read_kit
load emitter_follower -silent
set inner [draw_row $devices $tracks]
label_ring $inner
lassign $inner row_x1 row_y1 row_x2 row_y2
set row_bottom [expr {$row_y1 - $ring_width_um}]
set row_centre [expr {($row_x1 + $row_x2) / 2}]

# ------------------------------------------------------------------------------
# Sinks
# ------------------------------------------------------------------------------

lassign $sink_ring ring_x1 ring_y1 ring_x2 ring_y2
set sink_x [expr {$row_centre - ($ring_x1 + $ring_x2) / 2}]
set sink_y(xm1) [expr {$row_bottom - $sink_gap_um - $ring_y2}]
set sink_y(xm2) [expr {$sink_y(xm1) - ($ring_y2 - $ring_y1 - $sink_side)}]
set first_strip [expr {$sink_x + $strip_first}]
set last_strip  [expr {$first_strip + ($sink_strips - 1) * $strip_pitch}]

foreach sink {xm1 xm2} net {e_p e_n} {
    set y $sink_y($sink)
    box [um $sink_x] [um $y] [um $sink_x] [um $y]
    magic::gencell sg13g2::sg13_hv_nmos $sink {*}$sink_params
    set definition [instance list celldef $sink]
    flatten -doinplace $sink
    cellname delete $definition

    # Even strips to vss, and to the ring's sides through Via1
    set vss_y [expr {$y + $sink_vss_y}]
    paint_box metal2 [expr {$sink_x + $ring_x1 + 0.05}] [expr {$vss_y - 0.30}] \
        [expr {$sink_x + $ring_x2 - 0.05}] [expr {$vss_y + 0.30}]
    foreach side [list $ring_x1 $ring_x2] {
        set x [expr {$sink_x + $side + ($side < 0 ? 0.15 : -0.15)}]
        paint_box metal1 [expr {$x - 0.15}] [expr {$vss_y - 0.15}] [expr {$x + 0.15}] [expr {$vss_y + 0.15}]
        paint_box via1   [expr {$x - 0.10}] [expr {$vss_y - 0.10}] [expr {$x + 0.10}] [expr {$vss_y + 0.10}]
    }

    # Odd strips to the emitter, and up on Metal4 to its track
    set out_y [expr {$y + $sink_out_y}]
    paint_box metal2 [expr {$first_strip + $strip_pitch - 0.10}] [expr {$out_y - 0.30}] \
        [expr {$last_strip - $strip_pitch + 0.10}] [expr {$out_y + 0.30}]
    set x [dict get $drop_x $net]
    set track_y [dict get $tracks $net]
    paint_stack $x $out_y
    paint_box via3   [expr {$x - 0.10}] [expr {$track_y - 0.10}] [expr {$x + 0.10}] [expr {$track_y + 0.10}]
    paint_box metal4 [expr {$x - 0.15}] [expr {$out_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]

    # Gate lines to the bias line
    foreach gate_y $sink_gate_y {
        set y_gate [expr {$y + $gate_y}]
        paint_box via2 [expr {$first_strip + 0.20}] [expr {$y_gate - 0.10}] \
            [expr {$first_strip + 0.40}] [expr {$y_gate + 0.10}]
    }
}

# Bias line on Metal3 at the left end of the gate lines
set bias_x   [expr {$first_strip + 0.30}]
set bias_top [expr {$sink_y(xm1) + [lindex $sink_gate_y end]}]
paint_box metal3 [expr {$bias_x - 0.15}] [expr {$sink_y(xm2) + [lindex $sink_gate_y 0] - 0.15}] \
    [expr {$bias_x + 0.15}] [expr {$bias_top + 0.15}]
box [um [expr {$bias_x - 0.15}]] [um [expr {$bias_top - 0.45}]] \
    [um [expr {$bias_x + 0.15}]] [um [expr {$bias_top - 0.15}]]
label bias FreeSans 0.1um 0 0 0 c metal3

# Row ring to xm1's ring on Metal1, near both ends
foreach x [list [expr {$sink_x + $ring_x1 + 1.0}] [expr {$sink_x + $ring_x2 - 1.0}]] {
    paint_box metal1 [expr {$x - 0.15}] [expr {$sink_y(xm1) + $sink_tie_y}] \
        [expr {$x + 0.15}] [expr {$row_bottom + ($ring_width_um - $ring_metal_um) / 2}]
}

make_ports $ports
select top cell
save cells/emitter_follower
quit -noprompt

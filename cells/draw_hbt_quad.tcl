# ==============================================================================
# draw_hbt_quad.tcl   Leaf cell hbt_quad, the Gilbert switching quad
# ==============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/draw_hbt_quad.tcl < /dev/null
# The npn13G2 is the kit's own cell, read from sg13g2_pr.gds after
# 'gds readonly true', because the GDS of Magic's npn generator is refused by
# the kit's deck. Any script that loads hbt_quad.mag reads that library first.
#
# Row order, left to right: xd1 xq1 xq3 xq4 xq2 xd2. The pairs that share an
# emitter (xq1 and xq2 on e_a, xq3 and xq4 on e_b) have their centroid at the
# array centre. The kit cells' own substrate ties overlap (npnG2.f).

# Row and ring, um. The tie values are the Activ of the npn13G2 cell's own
# substrate tie about its origin, whose pSD lies 0.20 um further out
# (npnG2.c). The ring's Activ keeps 0.54 um from it, so that its pSD, which
# Magic draws 0.03 um around it (pSD.c1), keeps pSD.b (0.31 um) from the
# device's. A ring of 0.40 um holds 0.16 um contacts (Cnt.a) with 0.12 um of
# Activ (Cnt.c) and 0.07 um of Metal1 (M1.c1) on each side.
set pitch_um        5.8
set tie_left_um    -3.15
set tie_right_um    3.15
set tie_bottom_um  -3.13
set tie_top_um      3.58
set ring_space_um   0.54
set ring_width_um   0.40
set ring_metal_um   0.30
set cont_width_um   0.16

# Tracks on Metal3, centre y in um
set track_y_um {out_p 1.70 out_n 2.30 e_a 0.30 e_b -0.30 lo_p -1.70 lo_n -2.30}
set devices {
    xd1 {}
    xq1 {out_p lo_p e_a}
    xq3 {out_p lo_n e_b}
    xq4 {out_n lo_p e_b}
    xq2 {out_n lo_n e_a}
    xd2 {}
}

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A ring of width w around the box x1 y1 x2 y2
proc paint_ring {layer x1 y1 x2 y2 w} {
    paint_box $layer [expr {$x1 - $w}] [expr {$y1 - $w}] $x1 [expr {$y2 + $w}]
    paint_box $layer $x2 [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]
    paint_box $layer $x1 [expr {$y1 - $w}] $x2 $y1
    paint_box $layer $x1 $y2 $x2 [expr {$y2 + $w}]
}

# Kit cells
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load hbt_quad -silent

# Devices and their connections
set index 0
foreach {name nets} $devices {
    set x [expr {$index * $pitch_um}]
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [um $x] 0
    identify $name
    if {[llength $nets] == 0} {
        # Dummy: base, emitter and collector joined on Metal1, tied to the ring
        paint_box metal1 [expr {$x - 0.35}] -1.26 [expr {$x + 0.35}] 1.25
        if {$index == 0} {
            set ring_x [expr {$tie_left_um - $ring_space_um - ($ring_width_um - $ring_metal_um) / 2}]
            paint_box metal1 $ring_x -0.15 [expr {$x - 0.35}] 0.15
        } else {
            set ring_x [expr {$x + $tie_right_um + $ring_space_um + ($ring_width_um - $ring_metal_um) / 2}]
            paint_box metal1 [expr {$x + 0.35}] -0.15 $ring_x 0.15
        }
    } else {
        lassign $nets collector base emitter
        set y_collector [dict get $track_y_um $collector]
        set y_base      [dict get $track_y_um $base]
        set y_emitter   [dict get $track_y_um $emitter]

        # Collector bar up to its track
        paint_box via1   [expr {$x - 0.10}] 1.03 [expr {$x + 0.10}] 1.23
        paint_box metal2 [expr {$x - 0.15}] 1.03 [expr {$x + 0.15}] [expr {$y_collector + 0.15}]
        paint_box via2   [expr {$x - 0.10}] [expr {$y_collector - 0.10}] [expr {$x + 0.10}] [expr {$y_collector + 0.10}]

        # Base bar down to its track
        paint_box via1   [expr {$x - 0.10}] -1.24 [expr {$x + 0.10}] -1.04
        paint_box metal2 [expr {$x - 0.15}] [expr {$y_base - 0.15}] [expr {$x + 0.15}] -1.04
        paint_box via2   [expr {$x - 0.10}] [expr {$y_base - 0.10}] [expr {$x + 0.10}] [expr {$y_base + 0.10}]

        # Emitter pad up to its track
        paint_box via2   [expr {$x - 0.10}] [expr {$y_emitter - 0.10}] [expr {$x + 0.10}] [expr {$y_emitter + 0.10}]
    }
    incr index
}

# Tracks
set first_x [expr {$pitch_um - 0.6}]
set last_x  [expr {($index - 2) * $pitch_um + 0.6}]
foreach {net y} $track_y_um {
    paint_box metal3 $first_x [expr {$y - 0.15}] $last_x [expr {$y + 0.15}]
}

# Guard ring: ptap with a contact row on each side and Metal1 over it all
set right_um [expr {($index - 1) * $pitch_um + $tie_right_um}]
set inner [list [expr {$tie_left_um - $ring_space_um}] [expr {$tie_bottom_um - $ring_space_um}] \
    [expr {$right_um + $ring_space_um}] [expr {$tie_top_um + $ring_space_um}]]
lassign $inner x1 y1 x2 y2
set w     $ring_width_um
set edge  [expr {($ring_width_um - $ring_metal_um) / 2}]
set inset [expr {($ring_width_um - $cont_width_um) / 2}]

paint_ring psubdiff $x1 $y1 $x2 $y2 $w
paint_ring metal1 [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}] \
    [expr {$w - 2 * $edge}]

# Contact rows stop short of the corners, so that the rows of two sides keep
# the contact spacing there
paint_box psubdiffcont [expr {$x1 - $w + $inset}] [expr {$y1 + 0.25}] [expr {$x1 - $inset}] [expr {$y2 - 0.25}]
paint_box psubdiffcont [expr {$x2 + $inset}] [expr {$y1 + 0.25}] [expr {$x2 + $w - $inset}] [expr {$y2 - 0.25}]
paint_box psubdiffcont [expr {$x1 + 0.25}] [expr {$y1 - $w + $inset}] [expr {$x2 - 0.25}] [expr {$y1 - $inset}]
paint_box psubdiffcont [expr {$x1 + 0.25}] [expr {$y2 + $inset}] [expr {$x2 - 0.25}] [expr {$y2 + $w - $inset}]

# Ports
set port_x [expr {$first_x + 0.05}]
foreach {net y} $track_y_um {
    box [um $port_x] [um [expr {$y - 0.15}]] [um [expr {$port_x + 0.3}]] [um [expr {$y + 0.15}]]
    label $net FreeSans 0.1um 0 0 0 c metal3
}
box [um [expr {$x1 + 1.0}]] [um [expr {$y1 - $w + $edge}]] [um [expr {$x1 + 1.3}]] [um [expr {$y1 - $edge}]]
label vss FreeSans 0.1um 0 0 0 c metal1
set number 1
foreach net {lo_p lo_n out_p out_n e_a e_b vss} {
    port $net make $number
    port $net class inout
    port $net use [expr {$net eq "vss" ? "ground" : "signal"}]
    incr number
}

select top cell
save cells/hbt_quad
quit -noprompt

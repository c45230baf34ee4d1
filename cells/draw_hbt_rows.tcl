# ==============================================================================
# draw_hbt_rows.tcl   Leaf cells hbt_quad and hbt_pair, npn13G2 rows
# ==============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/draw_hbt_rows.tcl < /dev/null
# The npn13G2 is the kit's own cell, read from sg13g2_pr.gds after
# 'gds readonly true', because the GDS of Magic's npn generator is refused by
# the kit's deck. Any script that loads these cells reads that library first.
# With hbt_rows_sourced set, as in cells/draw_emitter_follower.tcl, sourcing
# this file defines its procedures and draws nothing.
#
# hbt_quad, left to right: xd1 xq1 xq3 xq4 xq2 xd2. The pairs that share an
# emitter (xq1 and xq2 on e_a, xq3 and xq4 on e_b) have their centroid at the
# array centre. hbt_pair, left to right: xd1 xa1 xb1 xb2 xa2 xd2. Its Nx 2
# side is drawn as two Nx 1 devices in parallel (xb1 xb2), because the kit's
# cell is the Nx 1 device only, and both sides have their centroid at the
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

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Each device is {collector base emitter}, or {} for a dummy. Tracks are on
# Metal3, centre y in um. Ports are numbered in the order of the subckt.
set row_cells {
    hbt_quad {
        devices {
            xd1 {}
            xq1 {out_p lo_p e_a}
            xq3 {out_p lo_n e_b}
            xq4 {out_n lo_p e_b}
            xq2 {out_n lo_n e_a}
            xd2 {}
        }
        tracks  {out_p 1.70 out_n 2.30 e_a 0.30 e_b -0.30 lo_p -1.70 lo_n -2.30}
        ports   {lo_p lo_n out_p out_n e_a e_b vss}
    }
    hbt_pair {
        devices {
            xd1 {}
            xa1 {c_p rf_p e_p}
            xb1 {c_n rf_n e_n}
            xb2 {c_n rf_n e_n}
            xa2 {c_p rf_p e_p}
            xd2 {}
        }
        tracks  {c_p 1.70 c_n 2.30 e_p 0.30 e_n -0.30 rf_p -1.70 rf_n -2.30}
        ports   {rf_p rf_n c_p c_n e_p e_n vss}
    }
}

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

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

proc read_kit {} {
    global env
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}

# Devices, tracks and guard ring in the loaded cell, the first device at the
# origin. Returns the inner edge of the ring, x1 y1 x2 y2 in um.
proc draw_row {devices tracks} {
    global pitch_um tie_left_um tie_right_um tie_bottom_um tie_top_um
    global ring_space_um ring_width_um ring_metal_um cont_width_um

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
            set y_collector [dict get $tracks $collector]
            set y_base      [dict get $tracks $base]
            set y_emitter   [dict get $tracks $emitter]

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
    foreach {net y} $tracks {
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

    # Track labels
    set port_x [expr {$first_x + 0.05}]
    foreach {net y} $tracks {
        box [um $port_x] [um [expr {$y - 0.15}]] [um [expr {$port_x + 0.3}]] [um [expr {$y + 0.15}]]
        label $net FreeSans 0.1um 0 0 0 c metal3
    }
    return $inner
}

# Label vss on the bottom side of the ring
proc label_ring {inner} {
    global ring_width_um ring_metal_um
    lassign $inner x1 y1 x2 y2
    set w    $ring_width_um
    set edge [expr {($ring_width_um - $ring_metal_um) / 2}]
    box [um [expr {$x1 + 1.0}]] [um [expr {$y1 - $w + $edge}]] [um [expr {$x1 + 1.3}]] [um [expr {$y1 - $edge}]]
    label vss FreeSans 0.1um 0 0 0 c metal1
}

# Ports numbered in the given order, vss as the ground
proc make_ports {ports} {
    set number 1
    foreach net $ports {
        port $net make $number
        port $net class inout
        port $net use [expr {$net eq "vss" ? "ground" : "signal"}]
        incr number
    }
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

if {![info exists hbt_rows_sourced]} {
    read_kit
    dict for {cell spec} $row_cells {
        load $cell -silent
        label_ring [draw_row [dict get $spec devices] [dict get $spec tracks]]
        make_ports [dict get $spec ports]
        select top cell
        save cells/$cell
    }
    quit -noprompt
}

# ==============================================================================
# draw_hv_mirror.tcl   Leaf cell hv_mirror, one sg13_hv_nmos current source
# ==============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/draw_hv_mirror.tcl < /dev/null
# The kit's device generator draws the four fingers without ring or vias.
# The ring is drawn here on the cell's outline, so that neighbours placed at
# the pitch share one ring side and their contacts coincide.
#
# Diffusions left to right: vss d vss d vss. The outer ones face the ring.

# Outline and ring, um. The cell's origin is the lower left corner of the
# ring's centre line. The device keeps the generator's 0.21 um from Activ to
# the ring at the sides. At the top the ring's pSD keeps 0.40 um from the
# gates (pSD.j1). At the bottom the ring lies low enough that the gate strap
# carries Via1 and keeps the Metal1 space (M1.b) to the ring.
set pitch_x_um      6.54
set pitch_y_um      6.28
set device_x_um     0.36
set device_y_um     0.31
set ring_width_um   0.30
set cont_width_um   0.16
set cont_end_um     0.25

# Device, as the generator draws it about its own origin
set finger_w_um     5.0
set finger_l_um     1.0
set fingers         4
set diff_x_um       {0.02 0.28}
set finger_pitch_um 1.38
set diff_y_um       {0.44 5.30}
set gate_y_um       {0.07 0.23}
set gate_strap_um   {0.15 5.67}
set gate_x_um       {0.84 2.22 3.60 4.98}

# Straps on Metal2, cell y
set strap_end_um    0.25
set d_strap_um      {4.95 5.45}
set d_via_um        5.10
set g_strap_um      {0.05 0.54}
set g_metal1_um     0.33

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A ring of width w centred on the box x1 y1 x2 y2
proc paint_ring {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    paint_box $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    paint_box $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    paint_box $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    paint_box $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# Device
load tmp_hv_mirror -silent
box [um $device_x_um] [um $device_y_um] [um $device_x_um] [um $device_y_um]
magic::gencell sg13g2::sg13_hv_nmos hv_dev w $finger_w_um l $finger_l_um nf $fingers \
    guard 0 gate_ring 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1
flatten hv_mirror
load hv_mirror
cellname delete tmp_hv_mirror
select top cell
erase labels

# Ring: ptap under the thick oxide, Metal1 over it all, a contact row on
# each side stopping short of the corners
set x2 $pitch_x_um
set y2 $pitch_y_um
set h  [expr {$ring_width_um / 2.0}]
set c  [expr {$cont_width_um / 2.0}]
set e  [expr {$h + $cont_end_um}]
paint_ring hvpsubdiff 0 0 $x2 $y2 $ring_width_um
paint_ring metal1 0 0 $x2 $y2 $ring_width_um
paint_box hvpsubdiffcont -$c $e $c [expr {$y2 - $e}]
paint_box hvpsubdiffcont [expr {$x2 - $c}] $e [expr {$x2 + $c}] [expr {$y2 - $e}]
paint_box hvpsubdiffcont $e -$c [expr {$x2 - $e}] $c
paint_box hvpsubdiffcont $e [expr {$y2 - $c}] [expr {$x2 - $e}] [expr {$y2 + $c}]

# Sources to the top ring, the outer two also to the side rings
lassign $diff_y_um diff_low diff_high
set diff_low  [expr {$device_y_um + $diff_low}]
set diff_high [expr {$device_y_um + $diff_high}]
foreach finger {0 2 4} {
    set x [expr {$device_x_um + $finger * $finger_pitch_um}]
    paint_box metal1 [expr {$x + [lindex $diff_x_um 0]}] $diff_high \
        [expr {$x + [lindex $diff_x_um 1]}] $y2
}
paint_box metal1 $h $diff_low [expr {$device_x_um + [lindex $diff_x_um 0]}] $diff_high
set x [expr {$device_x_um + 4 * $finger_pitch_um}]
paint_box metal1 [expr {$x + [lindex $diff_x_um 1]}] $diff_low [expr {$x2 - $h}] $diff_high

# Drains to the d strap. Via1 is drawn 0.20 um square, because Magic cuts
# its 0.19 um squares with a 5 nm border and writes none in a smaller area.
lassign $d_strap_um d_low d_high
foreach finger {1 3} {
    set x [expr {$device_x_um + $finger * $finger_pitch_um + [lindex $diff_x_um 0]}]
    set middle [expr {$x + ([lindex $diff_x_um 1] - [lindex $diff_x_um 0]) / 2.0}]
    paint_box via1 [expr {$middle - 0.10}] $d_via_um [expr {$middle + 0.10}] [expr {$d_via_um + 0.20}]
}
paint_box metal2 $strap_end_um $d_low [expr {$x2 - $strap_end_um}] $d_high

# Gates to the g strap: the generator's gate strap grown down to hold Via1
lassign $g_strap_um g_low g_high
set gate_left  [expr {$device_x_um + [lindex $gate_strap_um 0]}]
set gate_right [expr {$device_x_um + [lindex $gate_strap_um 1]}]
set gate_top   [expr {$device_y_um + [lindex $gate_y_um 1]}]
paint_box metal1 $gate_left $g_metal1_um $gate_right $gate_top
foreach gate $gate_x_um {
    set x [expr {$device_x_um + $gate}]
    paint_box via1 [expr {$x - 0.10}] [expr {$g_metal1_um + 0.005}] [expr {$x + 0.10}] \
        [expr {$g_metal1_um + 0.205}]
}
paint_box metal2 $strap_end_um $g_low [expr {$x2 - $strap_end_um}] $g_high

# Ports
box [um $strap_end_um] [um $d_low] [um [expr {$strap_end_um + 0.3}]] [um $d_high]
label d FreeSans 0.1um 0 0 0 c metal2
box [um $strap_end_um] [um $g_low] [um [expr {$strap_end_um + 0.3}]] [um $g_high]
label g FreeSans 0.1um 0 0 0 c metal2
box [um 1.0] [um -$h] [um 1.3] [um $h]
label vss FreeSans 0.1um 0 0 0 c metal1
set number 1
foreach net {d g vss} {
    port $net make $number
    port $net class inout
    port $net use [expr {$net eq "vss" ? "ground" : "signal"}]
    incr number
}

select top cell
save cells/hv_mirror
quit -noprompt

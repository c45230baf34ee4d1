# ==============================================================================
# top_tiling.tcl   Floorplan and routing of the downconverter top cell
# ==============================================================================

namespace eval spaq::top_tiling {
    variable phases      {i_p q_p i_n q_n}

    # Wires and channels
    variable line_um     0.5
    variable line_pitch  1.3
    variable stub_um     0.3
    variable margin_um   1.5
    variable gap_um      2.0
    variable track_pitch 1.2
    variable if_half_um  3.0

    # IF lines from the first buffers to the filter's inputs
    variable if_line_um  1.5
    variable if_riser_um 3.0
    variable if_stub_um  1.0
    variable if_level_um 1.6
    variable if_via_um   1.2

    # RF and LO inputs from the ports to the networks' centres
    variable input_um    2.0

    # Fan-in of a network: lanes beside it and the meander zone above it
    variable lane_um     2.0
    variable column_um   {-36.0 -12.0 12.0 36.0}
    variable amplitude   10.0
    variable base_pad_um 2.6

    # Nets of the first buffers' pins. The Q buffer is the I buffer turned
    # about the filter's input axis, and its pins carry the opposite phases,
    # so that the IF line of i_p mirrors that of q_n and i_n that of q_p.
    variable buffer_nets {
        xfb_i {in_p mix_i_p in_n mix_i_n out_p if_i_p out_n if_i_n}
        xfb_q {in_p mix_q_n in_n mix_q_p out_p if_q_n out_n if_q_p}
    }

    # Metals below and above each via
    variable via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}

    # Largest difference between the mean resistance of the I lines and
    # that of the Q lines (ohm)
    variable if_match_ohm 0.5

    # Supply and bias spines at the left edge, from the edge inwards
    variable spine_vss   {0.0 3.0}
    variable spine_bias  {3.6 5.2}
    variable spine_vdd   {0.2 2.8}
    variable spine_um    6.0

    # Last tiling
    variable drawn    {}
    variable lengths  {}
    variable vias     {}
    variable labels   {}
    variable outline  {}
    variable if_segments {}
    variable input_segments {}
}

proc spaq::top_tiling::fail {message} {
    return -code error -errorcode {SPAQ TOP} $message
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# Ports of a tiler's script text: net -> {layer x1 y1 x2 y2}
proc spaq::top_tiling::script_ports {text} {
    set ports [dict create]
    set box {}
    foreach line [split $text \n] {
        if {[regexp {^box (\S+)um (\S+)um (\S+)um (\S+)um$} $line -> x1 y1 x2 y2]} {
            set box [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^label (\S+) FreeSans \S+ 0 0 0 c (\S+)$} $line -> net layer]} {
            if {$box eq ""} {
                fail "a label of $net has no box before it"
            }
            dict set ports $net [list $layer {*}$box]
        }
    }
    return $ports
}

# Outline and ports of every block from its tiler, without Magic
proc spaq::top_tiling::blocks {sizing} {
    set blocks [dict create]

    set text [spaq::if_tiling::if_script $sizing {cells}]
    dict set blocks if_polyphase [list [dict get [spaq::if_tiling::record] outline] [script_ports $text]]

    foreach kind {rf lo} {
        set text [spaq::network_tiling::script $kind [dict get $sizing ${kind}_r_parallel] \
            [dict get $sizing ${kind}_c_units] {}]
        dict set blocks ${kind}_polyphase [list $spaq::network_tiling::outline [script_ports $text]]
    }

    set text [spaq::multiplier_tiling::multiplier_script $sizing cells]
    dict set blocks multiplier [list $spaq::cell_tiling::outline [script_ports $text]]
    set text [spaq::bias_tiling::bias_script $sizing cells]
    dict set blocks bias [list $spaq::cell_tiling::outline [script_ports $text]]
    set text [spaq::buffer_tiling::first_script $sizing cells]
    dict set blocks first_buffer [list $spaq::cell_tiling::outline [script_ports $text]]
    set text [spaq::buffer_tiling::output_script $sizing cells]
    dict set blocks output_buffer [list $spaq::cell_tiling::outline [script_ports $text]]
    spaq::if_tiling::clear
    return $blocks
}

# A point of a block placed at X Y in orientation 0, h (x turned), v (y
# turned) or 180
proc spaq::top_tiling::point {orientation X Y x y} {
    switch -- $orientation {
        0   { return [list [expr {$X + $x}] [expr {$Y + $y}]] }
        h   { return [list [expr {$X - $x}] [expr {$Y + $y}]] }
        v   { return [list [expr {$X + $x}] [expr {$Y - $y}]] }
        180 { return [list [expr {$X - $x}] [expr {$Y - $y}]] }
    }
    fail "unknown orientation $orientation"
}

proc spaq::top_tiling::box {orientation X Y box} {
    lassign $box x1 y1 x2 y2
    lassign [point $orientation $X $Y $x1 $y1] ax ay
    lassign [point $orientation $X $Y $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# ------------------------------------------------------------------------------
# Drawing with lengths
# ------------------------------------------------------------------------------

proc spaq::top_tiling::clear {} {
    variable drawn {}
    variable lengths [dict create]
    variable vias [dict create]
    variable labels {}
    variable geometry [dict create]
    variable line_ends [dict create]
}

proc spaq::top_tiling::rect {layer x1 y1 x2 y2} {
    variable drawn
    lappend drawn [list rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# A Manhattan path of width on layer through points, each segment grown
# by half the width at its ends; its centre line counts to the net
proc spaq::top_tiling::path {net layer width points} {
    variable lengths
    set half [expr {$width / 2.0}]
    set total 0.0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            fail "path of $net is not Manhattan at $x1 $y1 to $x2 $y2"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        set total [expr {$total + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    if {$net ne ""} {
        dict set lengths $net [expr {[dict_get $lengths $net 0.0] + $total}]
        variable geometry
        dict lappend geometry $net [list path $layer $width $points]
    }
    return $total
}

proc spaq::top_tiling::dict_get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# A cut of layer, w by h, centred at x y, with a pad of each metal around it
proc spaq::top_tiling::via {net layer x y {w 0.3} {h 0.3}} {
    variable drawn
    variable vias
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    lassign [dict get $spaq::top_tiling::via_metals $layer] lower upper
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    lappend drawn [list via $layer $x1 $y1 $x2 $y2]
    if {$net ne ""} {
        dict lappend vias $net $layer
        variable geometry
        dict lappend geometry $net [list via $layer $x $y $w $h]
    }
}

# Vias from one metal up or down to another at x y
proc spaq::top_tiling::stack {net from to x y {w 0.3} {h 0.3}} {
    set levels {metal1 metal2 metal3 metal4 metal5}
    set a [lsearch $levels $from]
    set b [lsearch $levels $to]
    for {set i [expr {min($a, $b)}]} {$i < max($a, $b)} {incr i} {
        via $net via[expr {$i + 1}] $x $y $w $h
    }
}

proc spaq::top_tiling::place {cell name orientation X Y} {
    variable drawn
    lappend drawn [list place $cell $name $orientation $X $Y]
}

proc spaq::top_tiling::label {net layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $net $layer $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
# Fan-in of a network
# ------------------------------------------------------------------------------

# Routes from the four outputs of a network turned by h and centred at cx
# cy to its meander columns above it, the first segment from each output's
# end. Planar in the order i_p q_p i_n q_n from the left. Returns the zone's
# bottom and each route's points.
proc spaq::top_tiling::fanin {ports cx cy half} {
    variable lane_um
    variable line_pitch
    variable column_um
    set routes [dict create]
    set h0 [expr {$cy + $half + $lane_um}]
    set h2 [expr {$h0 + $line_pitch}]
    set h3 [expr {$h2 + $line_pitch}]
    set zone [expr {$h3 + $line_pitch}]
    lassign [lmap offset $column_um {expr {$cx + $offset}}] m0 m1 m2 m3
    foreach phase {i_p q_p i_n q_n} {
        lassign [dict get $ports $phase] x y
        switch -- $phase {
            i_p {
                set left [expr {$cx - $half - $lane_um}]
                set points [list $x $y $left $y $left $h0 $m0 $h0 $m0 $zone]
            }
            q_p {
                set points [list $x $y $x $h0 $m1 $h0 $m1 $zone]
            }
            i_n {
                set right [expr {$cx + $half + $lane_um}]
                set points [list $x $y $right $y $right $h2 $m2 $h2 $m2 $zone]
            }
            q_n {
                set low [expr {$cy - $half - $lane_um}]
                set right [expr {$cx + $half + $lane_um + $line_pitch}]
                set points [list $x $y $x $low $right $low $right $h3 $m3 $h3 $m3 $zone]
            }
        }
        dict set routes $phase $points
    }
    return [list $zone $routes]
}

# Length of a Manhattan point list
proc spaq::top_tiling::length {points} {
    set total 0.0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        set total [expr {$total + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $total
}

# Legs of a meander that adds pad on the column at x from y1, each leg of
# the same amplitude to the right and back. Returns {legs points}.
proc spaq::top_tiling::meander {x y1 pad} {
    variable amplitude
    variable line_pitch
    if {$pad <= 0.0} {
        return [list 0 {}]
    }
    set legs [expr {2 * int(ceil($pad / (2.0 * $amplitude)))}]
    set a [expr {$pad / $legs}]
    set points {}
    set y $y1
    for {set i 0} {$i < $legs} {incr i} {
        set y [expr {$y + $line_pitch}]
        set from [expr {$i % 2 == 0 ? $x : $x + $a}]
        set to [expr {$i % 2 == 0 ? $x + $a : $x}]
        lappend points $from $y $to $y
    }
    return [list $legs $points]
}

# Order of the jogs from the columns to the destinations, lowest first, so
# that no jog meets another route's column below it or its line above it
proc spaq::top_tiling::jog_order {columns destinations} {
    set count [llength $columns]
    foreach order [permutations [lsearch -all $columns *]] {
        set good 1
        foreach k $order level [lsearch -all $order *] {
            set low [expr {min([lindex $columns $k], [lindex $destinations $k]) - 1.0}]
            set high [expr {max([lindex $columns $k], [lindex $destinations $k]) + 1.0}]
            foreach j $order other [lsearch -all $order *] {
                if {$j == $k} {
                    continue
                }
                set x [expr {$other < $level ? [lindex $destinations $j] : [lindex $columns $j]}]
                if {$x > $low && $x < $high} {
                    set good 0
                }
            }
        }
        if {$good} {
            return $order
        }
    }
    fail "no order of the jogs keeps the fan-in planar"
}

proc spaq::top_tiling::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [list $item {*}$rest]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------

# End of a port box on the outline side that it touches, and the outward
# direction: {x y dx dy}
proc spaq::top_tiling::port_end {box outline} {
    lassign $box x1 y1 x2 y2
    lassign $outline ox1 oy1 ox2 oy2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    foreach {distance end} [list [expr {abs($x2 - $ox2)}] [list $x2 $ym 1 0] \
            [expr {abs($x1 - $ox1)}] [list $x1 $ym -1 0] \
            [expr {abs($y2 - $oy2)}] [list $xm $y2 0 1] [expr {abs($y1 - $oy1)}] [list $xm $y1 0 -1]] {
        if {$distance < 0.01} {
            return $end
        }
    }
    fail "port box $box is not on the outline $outline"
}

# Centre of a port of block placed at X Y in orientation
proc spaq::top_tiling::port_centre {block net orientation X Y} {
    lassign [dict get $block $net] layer x1 y1 x2 y2
    return [point $orientation $X $Y [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc spaq::top_tiling::port_box {block net orientation X Y} {
    lassign [dict get $block $net] layer x1 y1 x2 y2
    return [box $orientation $X $Y [list $x1 $y1 $x2 $y2]]
}

# Places and routes the top from the blocks' outlines and ports, with pad
# added to each LO and RF phase line. Returns the floorplan's figures.
proc spaq::top_tiling::tile {blocks pads} {
    variable phases
    variable if_line_um
    variable if_level_um
    variable line_um
    variable line_pitch
    variable stub_um
    variable margin_um
    variable gap_um
    variable track_pitch
    variable if_half_um
    variable lane_um
    variable column_um
    variable spine_vss
    variable spine_bias
    variable spine_vdd
    variable spine_um
    variable amplitude
    variable drawn
    variable labels
    variable outline
    clear
    foreach name {if_polyphase rf_polyphase lo_polyphase multiplier bias first_buffer output_buffer} {
        lassign [dict get $blocks $name] outlines($name) ports($name)
    }
    lassign $outlines(if_polyphase) fx1 fy1 fx2 fy2
    lassign $outlines(multiplier) - - hm tm
    lassign $outlines(first_buffer) bx1 by1 bx2 by2
    set fb_height [expr {$by2 - $by1}]
    lassign $outlines(rf_polyphase) - - half -
    set wc [expr {2 * $margin_um + 3 * $line_pitch + $line_um}]
    set xe $fx1
    set vss_x [expr {$xe + ([lindex $spine_vss 0] + [lindex $spine_vss 1]) / 2.0}]
    set bias_x [expr {$xe + ([lindex $spine_bias 0] + [lindex $spine_bias 1]) / 2.0}]
    set vdd_x [expr {$xe + ([lindex $spine_vdd 0] + [lindex $spine_vdd 1]) / 2.0}]

    # Columns of the core, left to right
    set fbi_x [expr {$xe + $spine_um + $bx2}]
    set fbi_right [expr {$fbi_x - $bx1}]
    set lol1 [expr {$fbi_right + 4.5}]
    set lol2 [expr {$lol1 + $wc}]
    set col_l [expr {$lol2 + $hm}]
    set rf1 [expr {$col_l + $hm}]
    set rf2 [expr {$rf1 + $wc}]
    set col_r [expr {$rf2 + $hm}]
    set lor1 [expr {$col_r + $hm}]
    set lor2 [expr {$lor1 + $wc}]
    set fbq_left [expr {$lor2 + 4.5}]
    set fbq_x [expr {$fbq_left - $bx1}]

    # The filter is shifted so that the axis of its inputs is the core's,
    # about which the first buffers are mirrored
    set axis [expr {($rf1 + $rf2) / 2.0}]
    set shift [expr {$axis - [input_axis $ports(if_polyphase)]}]

    # Rows of the core, down from the filter
    set bus_bottom [expr {$fy1 - 1.5 - 3 * $track_pitch - 0.25}]
    set yc [expr {min($bus_bottom - 1.0 - 3.7 - $fb_height, $bus_bottom - 3.5 - $tm - $if_half_um)}]
    set yt [expr {$yc + $if_half_um + $tm}]
    set yb [expr {$yc - $if_half_um - $tm}]
    set bias_top [expr {$yt + 2.0}]
    set bias_bottom [expr {$yb - 2.0}]
    set lo_tracks [dict create]
    foreach net {lo_i_p lo_i_n lo_q_p lo_q_n} k {0 1 2 3} {
        dict set lo_tracks $net [expr {$bias_bottom - 2.0 - $k * $line_pitch}]
    }
    set y_e [expr {$bias_bottom - 2.0 - 3 * $line_pitch - 1.5}]
    set jog_levels [lmap j {0 1 2 3} {expr {$y_e - $line_pitch * (4 - $j)}}]
    set zone_top [expr {[lindex $jog_levels 0] - $line_pitch}]
    set legs_max 0
    dict for {net pad} $pads {
        set legs_max [expr {max($legs_max, 2 * int(ceil($pad / (2.0 * $amplitude))))}]
    }
    set zone_bottom [expr {$zone_top - ($legs_max + 1) * $line_pitch}]
    set cy [expr {$zone_bottom - $half - $lane_um - 3 * $line_pitch}]

    # Networks row: the bias block, the RF and the LO network
    lassign $outlines(bias) ix1 iy1 ix2 iy2
    set bias_block_x [expr {$xe + $spine_um + 4 * $line_pitch + 1.0 - $ix1}]
    set bias_block_y [expr {$cy - $half - $iy1}]
    set rx [expr {$bias_block_x + $ix2 + 6.0 + $half}]
    set lx [expr {$rx + 2 * $half + 10.0}]

    # Blocks
    place if_polyphase xif_polyphase 0 $shift 0.0
    place multiplier xmix_ii v $col_l $yt
    place multiplier xmix_qq 180 $col_r $yt
    place multiplier xmix_iq 0 $col_l $yb
    place multiplier xmix_qi h $col_r $yb
    # The first buffers sit high enough that the IF lines leaving their
    # outputs on both levels clear the upper multipliers, and low enough
    # that the upper level clears the filter
    set outputs [lmap pin {out_p out_n} {lindex [port_centre $ports(first_buffer) $pin 0 0.0 0.0] 1}]
    set lowest [tcl::mathfunc::min {*}$outputs]
    set highest [tcl::mathfunc::max {*}$outputs]
    set fb_y [expr {max($yc + $if_half_um + 0.7 - $by1, \
        $yt + 0.5 + $if_line_um / 2.0 + $if_level_um - $lowest)}]
    if {$fb_y + $highest + $if_level_um + $if_line_um / 2.0 > $fy1 - 0.5} {
        fail "the IF lines of the first buffers do not fit between the multipliers and the filter"
    }
    place first_buffer xfb_q h $fbi_x $fb_y
    place first_buffer xfb_i 0 $fbq_x $fb_y
    place rf_polyphase xrf_polyphase h $rx $cy
    place lo_polyphase xlo_polyphase h $lx $cy
    place bias xbias 0 $bias_block_x $bias_block_y
    lassign $outlines(output_buffer) ox1 oy1 ox2 oy2
    set ob_x [expr {$shift - 15.0 - $ox1}]
    set ob_y [expr {$fy2 + 2.0 - $oy1}]
    place output_buffer xob 0 $ob_x $ob_y
    set mixers [dict create xmix_ii {v col_l yt i i} xmix_qq {180 col_r yt q q} \
        xmix_iq {0 col_l yb i q} xmix_qi {h col_r yb q i}]

    # RF channel lines in the planar order of the fan-in
    set rf_lines [dict create]
    foreach phase $phases k {0 1 2 3} {
        dict set rf_lines rf_$phase [expr {$rf1 + $margin_um + $line_um / 2.0 + $k * $line_pitch}]
    }
    set lo_left [dict create]
    set lo_right [dict create]
    foreach net {lo_i_p lo_i_n lo_q_p lo_q_n} k {0 1 2 3} {
        dict set lo_left $net [expr {$lol2 - $margin_um - $line_um / 2.0 - $k * $line_pitch}]
        dict set lo_right $net [expr {$lor1 + $margin_um + $line_um / 2.0 + (3 - $k) * $line_pitch}]
    }

    # Taps of the multipliers' LO and RF pins: stubs out to their lines
    set tops [dict create]
    dict for {name spec} $mixers {
        lassign $spec orientation xvar yvar rf_kind lo_kind
        set X [set $xvar]
        set Y [set $yvar]
        foreach pin {rf_p rf_n lo_p lo_n} {
            lassign [dict get $ports(multiplier) $pin] layer x1 y1 x2 y2
            lassign [port_end [list $x1 $y1 $x2 $y2] $outlines(multiplier)] px py
            lassign [point $orientation $X $Y $px $py] px py
            set sign [string index $pin end]
            if {[string match rf* $pin]} {
                set net rf_${rf_kind}_$sign
                set x [dict get $rf_lines $net]
            } else {
                set net lo_${lo_kind}_$sign
                set x [dict get [expr {$xvar eq "col_l" ? $lo_left : $lo_right}] $net]
            }
            path $net metal3 $stub_um [list $px $py $x $py]
            via $net via2 $x $py
            line_end $net tap metal3 $px $py ${name}_*
            set side [expr {[string match lo* $net] ? ($xvar eq "col_l" ? "left" : "right") : "rf"}]
            dict set tops $net,$side [expr {max([dict_get $tops $net,$side -1e9], $py)}]
        }
    }

    # RF lines: fan-in from the network, meander, jog to the line and up
    set rf_ports [exits rf [dict get $blocks rf_polyphase] $rx $cy]
    lassign [fanin $rf_ports $rx $cy $half] zone routes
    set columns [lmap offset $column_um {expr {$rx + $offset}}]
    set destinations [lmap phase $phases {dict get $rf_lines rf_$phase}]
    set order [jog_order $columns $destinations]
    foreach phase $phases k {0 1 2 3} {
        set net rf_$phase
        set points [lrange [dict get $routes $phase] 0 end-1]
        lappend points $zone_bottom
        set m [lindex $columns $k]
        lappend points {*}[lindex [meander $m $zone_bottom [dict get $pads $net]] 1]
        set jog [lindex $jog_levels [lsearch $order $k]]
        lappend points $m $jog [lindex $destinations $k] $jog [lindex $destinations $k] [dict get $tops $net,rf]
        path $net metal2 $line_um [simplify $points]
    }

    # LO lines: fan-in, meander, up to the bus, along it and up both channels
    set lo_ports [exits lo [dict get $blocks lo_polyphase] $lx $cy]
    lassign [fanin $lo_ports $lx $cy $half] - routes
    foreach phase $phases k {0 1 2 3} {
        set net lo_$phase
        set points [lrange [dict get $routes $phase] 0 end-1]
        lappend points $zone_bottom
        set m [expr {$lx + [lindex $column_um $k]}]
        lappend points {*}[lindex [meander $m $zone_bottom [dict get $pads $net]] 1]
        set track [dict get $lo_tracks $net]
        lappend points $m $track
        path $net metal2 $line_um [simplify $points]
        via $net via2 $m $track
        set left [dict get $lo_left $net]
        path $net metal3 $line_um [list $left $track $m $track]
        foreach {side x} [list left $left right [dict get $lo_right $net]] {
            via $net via2 $x $track
            path $net metal2 $line_um [list $x $track $x [dict get $tops $net,$side]]
        }
    }

    # Figures of the floorplan
    return [dict create yc $yc yt $yt yb $yb cy $cy rx $rx lx $lx col_l $col_l col_r $col_r \
        rf1 $rf1 rf2 $rf2 lol1 $lol1 lol2 $lol2 lor1 $lor1 lor2 $lor2 fbi_right $fbi_right \
        fbq_left $fbq_left fb_y $fb_y bias_top $bias_top bias_bottom $bias_bottom \
        axis $axis shift $shift ob_x $ob_x ob_y $ob_y bias_block_x $bias_block_x \
        bias_block_y $bias_block_y xe $xe vss_x $vss_x bias_x $bias_x vdd_x $vdd_x half $half \
        zone_bottom $zone_bottom]
}

# Outputs of a network of kind turned by h and centred at X Y, each taken
# 1 um out of the outline on Metal3 to a via2; returns the vias' points
proc spaq::top_tiling::exits {kind block X Y} {
    variable phases
    lassign $block outline ports
    set result [dict create]
    foreach phase $phases {
        lassign [dict get $ports ${kind}_$phase] layer x1 y1 x2 y2
        lassign [port_end [list $x1 $y1 $x2 $y2] $outline] px py dx dy
        lassign [point h $X $Y $px $py] px py
        set dx [expr {-$dx}]
        line_end ${kind}_$phase root metal3 $px $py
        dict set result $phase [list [expr {$px + $dx}] [expr {$py + $dy}]]
        path ${kind}_$phase metal3 1.0 [list $px $py [expr {$px + $dx}] [expr {$py + $dy}]]
        via ${kind}_$phase via2 [expr {$px + $dx}] [expr {$py + $dy}]
    }
    return $result
}

# Drops repeated points and joins collinear segments
proc spaq::top_tiling::simplify {points} {
    set result [lrange $points 0 1]
    foreach {x y} [lrange $points 2 end] {
        lassign [lrange $result end-1 end] px py
        if {$x == $px && $y == $py} {
            continue
        }
        if {[llength $result] >= 4} {
            lassign [lrange $result end-3 end] ax ay bx by
            if {($ax == $bx && $bx == $x) || ($ay == $by && $by == $y)} {
                set result [lreplace $result end-1 end $x $y]
                continue
            }
        }
        lappend result $x $y
    }
    return $result
}

# vdd, bias and vss of a block placed at X Y, from its ports on the left
# edge to the spines. Returns the y of each tap.
proc spaq::top_tiling::spine_taps {ports X Y plan {width 0.3}} {
    dict with plan {}
    lassign [port_box $ports vdd 0 $X $Y] edge
    set wide [expr {$edge - 1.0}]
    lassign [port_centre $ports vdd 0 $X $Y] px vdd_y
    path vdd metal3 0.3 [list $px $vdd_y $wide $vdd_y]
    path vdd metal3 $width [list $wide $vdd_y $vdd_x $vdd_y]
    stack vdd metal3 metal5 $vdd_x $vdd_y $width $width
    lassign [port_centre $ports bias 0 $X $Y] px bias_y
    path bias metal3 0.3 [list $px $bias_y $bias_x $bias_y]
    via bias via3 $bias_x $bias_y
    lassign [port_box $ports vss 0 $X $Y] vx1 vy1 vx2 vy2
    set vss_y [expr {($vy1 + $vy2) / 2.0}]
    path vss metal1 0.3 [list [expr {($vx1 + $vx2) / 2.0}] $vss_y $wide $vss_y]
    path vss metal1 $width [list $wide $vss_y $vss_x $vss_y]
    via vss via1 $vss_x $vss_y $width $width
    return [list $vdd_y $bias_y $vss_y]
}

# ------------------------------------------------------------------------------
# Wire resistance
# ------------------------------------------------------------------------------

# Resistance of segments {layer width_um length_um}, a via given as
# {layer width_um height_um} of its area, from the filter's estimate of
# the kit's extraction rules
proc spaq::top_tiling::line_ohm {segments} {
    set total 0.0
    foreach segment $segments {
        lassign $segment layer width length
        if {[string match via* $layer]} {
            set total [expr {$total + [spaq::if_estimate::via_ohm $layer $width $length]}]
        } else {
            set total [expr {$total + [spaq::if_estimate::wire_ohm $layer $length $width]}]
        }
    }
    return $total
}

# Cuts of a via area as Magic extracts it
proc spaq::top_tiling::cuts {layer width height} {
    lassign [dict get $spaq::if_estimate::cuts $layer] ohm size spacing border
    return [expr {[spaq::if_estimate::cut_count $width $size $spacing $border] \
        * [spaq::if_estimate::cut_count $height $size $spacing $border]}]
}

# Resistance of each IF line, the means of the I and the Q lines and their
# difference; a difference over if_match_ohm fails
proc spaq::top_tiling::if_match {segments} {
    variable if_match_ohm
    set ohms [dict create]
    foreach net {if_i_p if_i_n if_q_p if_q_n} {
        if {![dict exists $segments $net]} {
            fail "no IF line $net"
        }
        dict set ohms $net [line_ohm [dict get $segments $net]]
    }
    set mean_i [expr {([dict get $ohms if_i_p] + [dict get $ohms if_i_n]) / 2.0}]
    set mean_q [expr {([dict get $ohms if_q_p] + [dict get $ohms if_q_n]) / 2.0}]
    set difference [expr {$mean_i - $mean_q}]
    if {abs($difference) > $if_match_ohm} {
        fail [format "the IF lines' means differ by %.3f ohm (I %.3f ohm, Q %.3f ohm), over %.1f ohm" \
            $difference $mean_i $mean_q $if_match_ohm]
    }
    return [dict create ohms $ohms mean_i $mean_i mean_q $mean_q difference $difference]
}

# Image term of the IF lines' difference: the filter's image at the
# upper band edge and the corner of least resistance with the lines as
# drawn, less the image with every line at their mean, against the wanted
# signal. Returns {corner frequency_hz term_db}.
proc spaq::top_tiling::if_line_term {sizing line_ohms} {
    if {[llength $line_ohms] != 4} {
        fail "IF line resistances \"$line_ohms\" are not four, i_p q_p i_n q_n"
    }
    set corner ""
    dict for {name values} [dict get $sizing corners] {
        if {$corner eq "" || [dict get $values rppd_ohm] < $least} {
            set corner $name
            set least [dict get $values rppd_ohm]
        }
    }
    set frequency_hz [lindex [dict get $sizing if_band_hz] 1]
    set mean [expr {[tcl::mathop::+ {*}$line_ohms] / 4.0}]
    set network [spaq::if_sizing::network $sizing $corner]
    dict set network src_extra_ohm $line_ohms
    lassign [spaq::polyphase::response $network $frequency_hz] wanted image
    dict set network src_extra_ohm [lrepeat 4 $mean]
    lassign [spaq::polyphase::response $network $frequency_hz] - balanced
    set size [expr {hypot([lindex $image 0] - [lindex $balanced 0], [lindex $image 1] - [lindex $balanced 1])}]
    set term_db [expr {$size == 0.0 ? -Inf : 20.0 * log10($size / hypot(
        [lindex $wanted 0], [lindex $wanted 1]))}]
    return [list $corner $frequency_hz $term_db]
}

# ------------------------------------------------------------------------------
# IF lines
# ------------------------------------------------------------------------------

# Centre of the filter's four input trunks, in the filter's frame
proc spaq::top_tiling::input_axis {ports} {
    set sum 0.0
    foreach net {if_i_p if_q_p if_i_n if_q_n} {
        lassign [dict get $ports $net] layer x1
        set sum [expr {$sum + $x1 + $spaq::if_tiling::trunk_width_um / 2.0}]
    }
    return [expr {$sum / 4.0}]
}

# Lines from the first buffers' outputs to the filter's input trunks. Each
# leaves its pin on a stub, turns up (the higher pin) or down (the lower)
# to its level, runs on Metal3 to its trunk and climbs into it on Metal2.
# The lines of the two buffers mirror each other about the filter's axis.
proc spaq::top_tiling::if_lines {filter buffer fb shift} {
    variable if_line_um
    variable if_riser_um
    variable if_stub_um
    variable if_level_um
    variable if_via_um
    variable buffer_nets
    variable if_segments
    set if_segments [dict create]
    dict for {name spec} $fb {
        lassign $spec orientation X Y
        set pins [lsort -real -decreasing -index 2 [lmap pin {out_p out_n} {
            list $pin {*}[port_centre $buffer $pin $orientation $X $Y]
        }]]
        foreach item $pins sense {1 -1} {
            lassign $item pin px py
            set net [dict get $buffer_nets $name $pin]
            lassign [dict get $filter $net] layer x1 y1
            set xt [expr {$shift + $x1 + $spaq::if_tiling::trunk_width_um / 2.0}]
            set toward [expr {$xt < $px ? -1.0 : 1.0}]
            set xj [expr {$px + $toward * ($if_stub_um + $if_line_um / 2.0)}]
            set level [expr {$py + $sense * $if_level_um}]

            # Stub, riser or drop to the level, run and climb
            set stub [path $net metal3 0.3 [list $px $py $xj $py]]
            set far [expr {$level + $sense * $if_line_um / 2.0}]
            rect metal3 [expr {$xj - $if_line_um / 2.0}] [expr {min($py - $sense * 0.15, $far)}] \
                [expr {$xj + $if_line_um / 2.0}] [expr {max($py - $sense * 0.15, $far)}]
            set turn [expr {abs($level - $py)}]
            set run [path $net metal3 $if_line_um [list $xj $level $xt $level]]
            via $net via2 $xt $level $if_via_um $if_via_um
            set climb [path $net metal2 $if_riser_um [list $xt $level $xt $y1]]
            dict set if_segments $net [list [list metal3 0.3 $stub] [list metal3 $if_line_um $turn] \
                [list metal3 $if_line_um $run] [list via2 $if_via_um $if_via_um] [list metal2 $if_riser_um $climb]]
        }
    }
}

# IF nets, shields, supplies, bias, feeds and ports of a tiled top
proc spaq::top_tiling::finish {blocks plan} {
    variable input_um
    variable line_um
    variable line_pitch
    variable if_half_um
    variable spine_vss
    variable spine_bias
    variable spine_vdd
    variable spine_um
    foreach name {if_polyphase rf_polyphase lo_polyphase multiplier bias first_buffer output_buffer} {
        lassign [dict get $blocks $name] outlines($name) ports($name)
    }
    dict with plan {}
    lassign $outlines(if_polyphase) fx1 fy1 fx2 fy2
    lassign $outlines(first_buffer) bx1 by1 bx2 by2
    set fb [dict create xfb_q [list h [expr {$fbi_right + $bx1}] $fb_y q $fbi_right 1.0 [expr {$lol1 - 0.35}]] \
        xfb_i [list 0 [expr {$fbq_left - $bx1}] $fb_y i $fbq_left -1.0 [expr {$lor2 + 0.35}]]]
    set mixers [dict create xmix_ii [list v $col_l $yt {mix_i_p mix_i_n}] \
        xmix_qq [list 180 $col_r $yt {mix_i_p mix_i_n}] xmix_iq [list 0 $col_l $yb {mix_q_n mix_q_p}] \
        xmix_qi [list h $col_r $yb {mix_q_p mix_q_n}]]

    # Multiplier outputs onto the IF tracks of the gap between the rows
    set tracks [dict create mix_i_p [expr {$yc + 1.8}] mix_i_n [expr {$yc + 0.6}] \
        mix_q_p [expr {$yc - 0.6}] mix_q_n [expr {$yc - 1.8}]]
    set xs [dict create]
    dict for {name spec} $mixers {
        lassign $spec orientation X Y nets
        foreach pin {out_p out_n} net $nets {
            lassign [port_centre $ports(multiplier) $pin $orientation $X $Y] px py
            set track [dict get $tracks $net]
            path $net metal4 $line_um [list $px $py $px $track]
            via $net via3 $px $track
            line_end $net tap metal4 $px $py ${name}_*
            dict lappend xs $net $px
        }
    }

    # Tracks hop over the RF and LO channels on Metal4, over a Metal3 shield
    set shield_y [list [expr {$yc - 2.6}] [expr {$yc + 2.6}]]
    foreach {x1 x2 stack_x} [list $rf1 $rf2 [expr {$rf1 + 0.6}] $lol1 $lol2 [expr {$lol2 - 0.6}] \
            $lor1 $lor2 [expr {$lor1 + 0.6}]] {
        rect metal3 [expr {$x1 + 0.3}] {*}[lindex $shield_y 0] [expr {$x2 - 0.3}] [lindex $shield_y 1]
        stack vss metal1 metal3 $stack_x $yc
    }
    foreach {net side} {mix_i_p i mix_i_n i mix_q_p q mix_q_n q} {
        set y [dict get $tracks $net]
        set low [tcl::mathfunc::min {*}[dict get $xs $net]]
        set high [tcl::mathfunc::max {*}[dict get $xs $net]]
        if {$side eq "q"} {
            path $net metal3 $line_um [list $high $y [expr {$rf2 + 0.35}] $y]
            path $net metal3 $line_um [list [expr {$rf1 - 0.35}] $y [expr {$lol2 + 0.35}] $y]
            set hops [list [expr {$rf2 + 0.35}] [expr {$rf1 - 0.35}] [expr {$lol2 + 0.35}] [expr {$lol1 - 0.35}]]
        } else {
            path $net metal3 $line_um [list $low $y [expr {$rf1 - 0.35}] $y]
            path $net metal3 $line_um [list [expr {$rf2 + 0.35}] $y [expr {$lor1 - 0.35}] $y]
            set hops [list [expr {$rf1 - 0.35}] [expr {$rf2 + 0.35}] [expr {$lor1 - 0.35}] [expr {$lor2 + 0.35}]]
        }
        foreach {a b} $hops {
            via $net via3 $a $y
            via $net via3 $b $y
            path $net metal4 $line_um [list $a $y $b $y]
        }
    }

    # Tracks up to the first buffers' inputs, the upper track nearer the
    # channel; supplies, bias and outputs of each first buffer
    variable buffer_nets
    set vdd_y {}
    dict for {name spec} $fb {
        lassign $spec orientation X Y kind edge out channel
        set inputs [lsort -real -decreasing -index 1 [lmap pin {in_p in_n} {
            set net [dict get $buffer_nets $name $pin]
            list $pin [dict get $tracks $net] $net
        }]]
        foreach input $inputs column [list [expr {$edge + $out * 3.5}] [expr {$edge + $out * 2.5}]] {
            lassign $input pin y net
            lassign [port_centre $ports(first_buffer) $pin $orientation $X $Y] px py
            path $net metal4 $line_um [list $channel $y $column $y $column $py]
            via $net via3 $column $py
            path $net metal3 0.3 [list $column $py $px $py]
            line_end $net root metal3 $px $py
            line_end $net tap metal3 $px $py [dict get $buffer_nets $name [string map {in out} $pin]]
        }
        lassign [port_centre $ports(first_buffer) vdd $orientation $X $Y] px py
        set x [expr {$edge + $out * 1.0}]
        path vdd metal3 0.3 [list $px $py $x $py]
        stack vdd metal3 metal5 $x $py
        lappend vdd_y $py $x
        lassign [port_centre $ports(first_buffer) bias $orientation $X $Y] px py
        path bias metal3 0.3 [list $px $py $x $py]
        stack bias metal3 metal5 $x $py
        path bias metal5 1.0 [list $x $py $x $bias_top]
        dict set bias_ends $kind $x

        # vss from the gap's plate up to the ring of the lowest row
        lassign [port_box $ports(first_buffer) vss $orientation $X $Y] vx1 vy1 vx2 vy2
        set vx [expr {($vx1 + $vx2) / 2.0}]
        rect metal1 [expr {$vx - 0.2}] [expr {$yc + $if_half_um}] [expr {$vx + 0.2}] $vy2
    }
    lassign $vdd_y y_vdd - - x_vdd_right
    path vdd metal5 1.0 [list $vdd_x $y_vdd [expr {max([lindex $vdd_y 1], [lindex $vdd_y 3])}] $y_vdd]

    # vss plate under the gap between the rows, joining the rings
    rect metal1 $xe [expr {$yc - $if_half_um - 0.5}] [expr {$fbq_left + ($bx2 - $bx1)}] \
        [expr {$yc + $if_half_um + 0.5}]
    via vss via1 $vss_x $yc 1.0 1.0

    # Bias lines above and below the rows, to every multiplier's bias pin
    set right [expr {max([dict get $bias_ends i], [dict get $bias_ends q]) + 0.5}]
    path bias metal5 1.0 [list $bias_x $bias_top $right $bias_top]
    path bias metal5 1.0 [list $bias_x $bias_bottom [expr {$col_r + 20.0}] $bias_bottom]
    via bias via4 $bias_x $bias_top 0.6 0.6
    via bias via4 $bias_x $bias_bottom 0.6 0.6
    dict for {name spec} $mixers {
        lassign $spec orientation X Y
        lassign [port_centre $ports(multiplier) bias $orientation $X $Y] px py
        set line [expr {$Y == $yt ? $bias_top : $bias_bottom}]
        path bias metal4 $line_um [list $px $py $px $line]
        via bias via4 $px $line
    }

    if_lines $ports(if_polyphase) $ports(first_buffer) $fb $shift

    # Networks' inputs on Metal5 from their centres down to the bottom edge,
    # and the feeds of the bias block
    set floor_y [expr {$cy - $half - 4.5}]
    set feeds {}
    foreach kind {rf lo} cx [list $rx $lx] {
        lappend feeds ${kind}_p [expr {$cx + 1.2}] [expr {$cy + 6.1}] ${kind}_n [expr {$cx - 1.2}] \
            [expr {$cy - 6.1}]

        # vss of the network from its frame down to the floor
        via vss via1 [expr {$cx + 10.0}] [expr {$cy - $half + 1.0}]
        path vss metal1 1.0 [list [expr {$cx + 10.0}] [expr {$cy - $half + 1.0}] \
            [expr {$cx + 10.0}] $floor_y]
    }
    set bottom [expr {$floor_y - 3.0 - 4 * $line_pitch - 1.0}]
    lassign $outlines(bias) ix1 iy1 ix2 iy2
    variable input_segments [dict create]
    foreach {net x y} $feeds k {0 1 2 3} {
        via $net via4 $x $y $input_um 1.2
        set run [path $net metal5 $input_um [list $x $y $x $bottom]]
        dict set input_segments $net [list [list metal5 $input_um $run] [list via4 $input_um 1.2]]
        label $net metal5 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$bottom + 1.0}]
        lassign [port_centre $ports(bias) $net 0 $bias_block_x $bias_block_y] px py
        set lane [expr {$xe + $spine_um + 0.65 + $k * $line_pitch}]
        set feed_y [expr {$floor_y - 3.0 - $k * $line_pitch}]
        path $net metal3 0.3 [list $px $py $lane $py]
        via $net via2 $lane $py
        path $net metal2 $line_um [list $lane $py $lane $feed_y]
        via $net via2 $lane $feed_y
        path $net metal3 $line_um [list $lane $feed_y $x $feed_y]
        stack $net metal3 metal5 $x $feed_y
    }
    path vss metal1 1.0 [list $vss_x $floor_y [expr {$lx + 10.0}] $floor_y]
    via vss via1 $vss_x $floor_y 0.6 0.6

    # Bias block to the spines
    lassign [spine_taps $ports(bias) $bias_block_x $bias_block_y $plan] vdd_bottom bias_low

    # Output buffer above the filter: inputs from the filter's output
    # trunks, outputs to the top's IF ports
    foreach pin {in_p in_n} net {if_out_p if_out_n} {
        lassign [dict get $ports(if_polyphase) $net] layer x1 y1 x2 y2
        set x [expr {$shift + $x1 + 0.3}]
        lassign [port_centre $ports(output_buffer) $pin 0 $ob_x $ob_y] px py
        path $net metal2 0.6 [list $x $y1 $x $py]
        via $net via2 $x $py
        path $net metal3 0.3 [list $x $py $px $py]
    }
    foreach pin {out_p out_n} net {if_p if_n} {
        lassign [port_centre $ports(output_buffer) $pin 0 $ob_x $ob_y] px py
        set end [expr {$px - 2.0}]
        path $net metal3 0.3 [list $px $py $end $py]
        label $net metal3 $end [expr {$py - 0.15}] [expr {$end + 0.6}] [expr {$py + 0.15}]
    }
    lassign [spine_taps $ports(output_buffer) $ob_x $ob_y $plan 1.2] vdd_top bias_high vy

    # Spines along the left edge; the filter's vss trunk is joined to the
    # vss spine at the filter's foot, beside its inputs
    rect metal2 [expr {$xe + [lindex $spine_vss 0]}] $floor_y [expr {$xe + [lindex $spine_vss 1]}] \
        [expr {$vy + 0.3}]
    lassign [dict get $ports(if_polyphase) vss] layer vx1 vy1 vx2 vy2
    rect metal2 $xe $vy1 [expr {$shift + $vx2}] $vy2
    rect metal4 [expr {$xe + [lindex $spine_bias 0]}] [expr {$bias_low - 0.3}] \
        [expr {$xe + [lindex $spine_bias 1]}] [expr {$bias_high + 0.3}]
    rect metal5 [expr {$xe + [lindex $spine_vdd 0]}] [expr {$vdd_bottom - 0.3}] \
        [expr {$xe + [lindex $spine_vdd 1]}] [expr {$vdd_top + 0.3}]
    label vdd metal5 [expr {$xe + [lindex $spine_vdd 0]}] [expr {$vdd_bottom - 0.3}] \
        [expr {$xe + [lindex $spine_vdd 1]}] [expr {$vdd_bottom + 0.3}]
    label vss metal2 [expr {$xe + [lindex $spine_vss 0]}] $floor_y \
        [expr {$xe + [lindex $spine_vss 1]}] [expr {$floor_y + 0.6}]
    return $bottom
}

# ------------------------------------------------------------------------------
# Lines that end on an npn13G2
# ------------------------------------------------------------------------------

# Root (the end at the net's driver) or a tap (a pin whose npn13G2
# terminals other nodes match pattern) of a recorded line
proc spaq::top_tiling::line_end {net kind layer x y {pattern ""}} {
    variable line_ends
    dict lappend line_ends $net [list $kind $layer $x $y $pattern]
}

proc spaq::top_tiling::point_key {layer x y} {
    return [format "%s:%.3f:%.3f" $layer $x $y]
}

# Edges of a net's drawn paths and vias, each path segment cut at every
# vertex, via and end that lies on its centre line: {a b ohm length what}
proc spaq::top_tiling::net_edges {items ends} {

    # Points of each layer at which segments are cut
    set points [dict create]
    foreach item $items {
        switch -- [lindex $item 0] {
            path {
                lassign $item - layer width coordinates
                foreach {x y} $coordinates {
                    dict set points $layer [point_key $layer $x $y] [list $x $y]
                }
            }
            via {
                lassign $item - layer x y
                lassign [dict get $spaq::top_tiling::via_metals $layer] lower upper
                dict set points $lower [point_key $lower $x $y] [list $x $y]
                dict set points $upper [point_key $upper $x $y] [list $x $y]
            }
        }
    }
    foreach end $ends {
        lassign $end - layer x y
        dict set points $layer [point_key $layer $x $y] [list $x $y]
    }

    set edges {}
    foreach item $items {
        switch -- [lindex $item 0] {
            path {
                lassign $item - layer width coordinates
                set on [dict_get $points $layer {}]
                foreach {x1 y1} [lrange $coordinates 0 end-2] {x2 y2} [lrange $coordinates 2 end] {
                    set cuts {}
                    dict for {key xy} $on {
                        lassign $xy x y
                        if {abs(($x - $x1) * ($y2 - $y1) - ($y - $y1) * ($x2 - $x1)) > 1e-6} {
                            continue
                        }
                        if {$x < min($x1, $x2) - 1e-6 || $x > max($x1, $x2) + 1e-6
                            || $y < min($y1, $y2) - 1e-6 || $y > max($y1, $y2) + 1e-6} {
                            continue
                        }
                        lappend cuts [list [expr {abs($x - $x1) + abs($y - $y1)}] $key]
                    }
                    set cuts [lsort -real -index 0 -unique $cuts]
                    foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
                        set length [expr {[lindex $b 0] - [lindex $a 0]}]
                        if {$length <= 1e-6} {
                            continue
                        }
                        lappend edges [list [lindex $a 1] [lindex $b 1] \
                            [line_ohm [list [list $layer $width $length]]] $length $layer/[format %.2f $width]]
                    }
                }
            }
            via {
                lassign $item - layer x y w h
                lassign [dict get $spaq::top_tiling::via_metals $layer] lower upper
                lappend edges [list [point_key $lower $x $y] [point_key $upper $x $y] \
                    [line_ohm [list [list $layer $w $h]]] 0.0 ${layer}x[cuts $layer $w $h]]
            }
        }
    }
    return $edges
}

# Record of a net's line: a tree from root in sections of at most
# section_um, as the lines of lines.txt
proc spaq::top_tiling::line_record {net items ends section_um} {
    set edges [net_edges $items $ends]
    set roots [lsearch -all -inline -index 0 $ends root]
    if {[llength $roots] != 1} {
        fail "line $net has [llength $roots] roots"
    }
    lassign [lindex $roots 0] - layer x y
    set root [point_key $layer $x $y]

    # Tree from root; a loop or a part that root does not reach fails
    set neighbours [dict create]
    foreach edge $edges {
        lassign $edge a b
        dict lappend neighbours $a $edge
        dict lappend neighbours $b $edge
    }
    if {![dict exists $neighbours $root]} {
        fail "the root of line $net lies on none of its paths"
    }
    set parent [dict create $root {}]
    set order [list $root]
    set children [dict create]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set node [lindex $order $i]
        foreach edge [dict get $neighbours $node] {
            lassign $edge a b ohm length what
            set other [expr {$a eq $node ? $b : $a}]
            if {$other eq [lindex [dict get $parent $node] 0]} {
                continue
            }
            if {[dict exists $parent $other]} {
                fail "line $net closes a loop at $other"
            }
            dict set parent $other [list $node $ohm $length $what]
            dict lappend children $node $other
            lappend order $other
        }
    }
    if {[dict size $parent] != [dict size $neighbours]} {
        fail "line $net has parts that its root does not reach"
    }

    # Taps, and the nodes that a chain of sections must keep
    set taps [dict create]
    foreach end $ends {
        lassign $end kind layer x y pattern
        if {$kind ne "tap"} {
            continue
        }
        set key [point_key $layer $x $y]
        if {![dict exists $parent $key]} {
            fail "a tap of line $net at $x $y lies on none of its paths"
        }
        dict lappend taps $key $pattern
    }
    # A via stays a section of its own, between kept nodes
    set kept [dict create $root root]
    foreach node $order {
        set below [dict_get $children $node {}]
        set via_below [expr {[llength $below] == 1
            && [string match via* [lindex [dict get $parent [lindex $below 0]] 3]]}]
        set via_above [expr {$node ne $root && [string match via* [lindex [dict get $parent $node] 3]]}]
        if {[llength $below] != 1 || [dict exists $taps $node] || $via_below || $via_above} {
            dict set kept $node n[dict size $kept]
        }
    }
    dict set kept $root root

    # Chains between kept nodes, cut into sections of equal length
    set lines {}
    set index 0
    foreach node $order {
        if {$node eq $root || ![dict exists $kept $node]} {
            continue
        }
        set ohm 0.0
        set length 0.0
        set whats {}
        set walk $node
        while {1} {
            lassign [dict get $parent $walk] up r l what
            set ohm [expr {$ohm + $r}]
            set length [expr {$length + $l}]
            if {$what ni $whats} {
                lappend whats $what
            }
            set walk $up
            if {[dict exists $kept $walk]} {
                break
            }
        }
        set count [expr {max(1, int(ceil($length / $section_um - 1e-9)))}]
        set from [dict get $kept $walk]
        for {set k 1} {$k <= $count} {incr k} {
            set to [expr {$k == $count ? [dict get $kept $node] : "s[incr index]"}]
            lappend lines [format "edge  %-8s %-6s %-6s %10.5f %9.3f %s" $net $from $to \
                [expr {$ohm / $count}] [expr {$length / $count}] [join $whats +]]
            set from $to
        }
    }
    foreach {key patterns} $taps {
        foreach pattern $patterns {
            lappend lines [format "tap   %-8s %-6s %s" $net [dict get $kept $key] $pattern]
        }
    }
    # Capacitance of the drawn line to ground, area and fringe
    set farad 0.0
    foreach item $items {
        if {[lindex $item 0] eq "path"} {
            lassign $item - layer width coordinates
            foreach {x1 y1} [lrange $coordinates 0 end-2] {x2 y2} [lrange $coordinates 2 end] {
                set farad [expr {$farad + [spaq::if_estimate::ground_f $layer \
                    [expr {abs($x2 - $x1) + abs($y2 - $y1)}] $width]}]
            }
        }
    }
    lappend lines [format "cap   %-8s %.4e" $net $farad]

    set placed {}
    foreach end $ends {
        lassign $end kind layer x y
        set key [point_key $layer $x $y]
        if {$key in $placed} {
            continue
        }
        lappend placed $key
        lappend lines [format "point %-8s %-6s %s %.3f %.3f" $net [dict get $kept $key] $layer $x $y]
    }
    foreach item $items {
        if {[lindex $item 0] eq "path"} {
            lassign $item - layer width coordinates
            set half [expr {$width / 2.0}]
            foreach {x1 y1} [lrange $coordinates 0 end-2] {x2 y2} [lrange $coordinates 2 end] {
                lappend lines [format "rect  %-8s %s %.3f %.3f %.3f %.3f" $net $layer \
                    [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
            }
        } else {
            lassign $item - layer x y w h
            lassign [dict get $spaq::top_tiling::via_metals $layer] lower upper
            foreach metal [list $lower $upper] grow {0.05 0.05} {
                lappend lines [format "rect  %-8s %s %.3f %.3f %.3f %.3f" $net $metal \
                    [expr {$x - $w / 2.0 - $grow}] [expr {$y - $h / 2.0 - $grow}] \
                    [expr {$x + $w / 2.0 + $grow}] [expr {$y + $h / 2.0 + $grow}]]
            }
            lappend lines [format "rect  %-8s %s %.3f %.3f %.3f %.3f" $net $layer \
                [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
        }
    }
    return $lines
}

# Lines of the last tiling whose far ends are npn13G2 terminals: the
# phase lines and the load nodes
proc spaq::top_tiling::lines_file {{section_um 60.0}} {
    variable geometry
    variable line_ends
    set lines [list "# Lines that end on an npn13G2, written by spaq/top_tiling.tcl" \
        "# edge NET FROM TO OHM LENGTH_UM WHAT" "# tap NET NODE PATTERN" \
        "# point NET NODE LAYER X_UM Y_UM" "# rect NET LAYER X1_UM Y1_UM X2_UM Y2_UM" \
        "# cap NET FARAD, the line's own capacitance to ground"]
    foreach net [list {*}[phase_nets] mix_i_p mix_i_n mix_q_p mix_q_n] {
        lappend lines "" {*}[line_record $net [dict get $geometry $net] [dict get $line_ends $net] $section_um]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

# Phase lines of the LO and RF networks
proc spaq::top_tiling::phase_nets {} {
    variable phases
    set nets {}
    foreach kind {rf lo} {
        foreach phase $phases {
            lappend nets ${kind}_$phase
        }
    }
    return $nets
}

# Tiles the top twice: the first pass measures each phase line, the
# second pads every line to the longest plus base_pad_um
proc spaq::top_tiling::layout {blocks} {
    variable lengths
    variable base_pad_um
    variable outline
    variable drawn
    set pads [dict create]
    foreach net [phase_nets] {
        dict set pads $net 0.0
    }
    tile $blocks $pads
    foreach kind {rf lo} {
        set nets [lsearch -all -inline [phase_nets] ${kind}_*]
        set longest [tcl::mathfunc::max {*}[lmap net $nets {dict get $lengths $net}]]
        foreach net $nets {
            dict set pads $net [expr {$longest - [dict get $lengths $net] + $base_pad_um}]
        }
    }
    set plan [tile $blocks $pads]
    set bottom [finish $blocks $plan]
    variable if_segments
    variable input_segments
    set match [if_match $if_segments]
    set inputs [dict create]
    foreach net {rf_p rf_n lo_p lo_n} {
        dict set inputs $net [line_ohm [dict get $input_segments $net]]
    }

    # Outline of the blocks and the wiring
    set boxes {}
    foreach item $drawn {
        switch -- [lindex $item 0] {
            rect {
                lappend boxes [lrange $item 2 5]
            }
            place {
                lassign $item - cell name orientation X Y
                lappend boxes [box $orientation $X $Y [lindex [dict get $blocks $cell] 0]]
            }
        }
    }
    set outline [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
    return [dict create outline $outline pads $pads plan $plan if_match $match inputs $inputs]
}

# Predicted outline and area of the top from a sizing
proc spaq::top_tiling::predict {sizing} {
    set blocks [blocks $sizing]
    set result [layout $blocks]
    lassign [dict get $result outline] x1 y1 x2 y2
    set areas [dict create]
    dict for {name block} $blocks {
        lassign [lindex $block 0] bx1 by1 bx2 by2
        dict set areas $name [format %.0f [expr {($bx2 - $bx1) * ($by2 - $by1)}]]
    }
    set match [dict get $result if_match]
    set inputs [dict get $result inputs]
    return [dict create top_outline_um [lmap v [dict get $result outline] {format %.2f $v}] \
        top_area_pred_um2 [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] top_blocks_um2 $areas \
        top_if_line_ohm [lmap net {if_i_p if_q_p if_i_n if_q_n} {format %.4f [dict get $match ohms $net]}] \
        top_input_ohm [lmap net {rf_p rf_n lo_p lo_n} {format %.4f [dict get $inputs $net]}]]
}

# Length and vias of each phase line of the last tiling
proc spaq::top_tiling::phase_lines {} {
    variable lengths
    variable vias
    set lines [list "# Phase lines of the top's LO and RF nets, written by spaq/top_tiling.tcl" \
        "# net length_um vias"]
    foreach net [phase_nets] {
        set counts [dict create]
        foreach layer [dict get $vias $net] {
            dict incr counts $layer
        }
        set text [join [lmap layer [lsort [dict keys $counts]] {string cat $layer x [dict get $counts $layer]}] ,]
        lappend lines [format "%-8s %10.3f %s" $net [dict get $lengths $net] $text]
    }
    return $lines
}

# Magic script of the top cell
proc spaq::top_tiling::script {cells} {
    variable drawn
    variable labels
    set fmt spaq::if_tiling::fmt
    set out [list "# Generated by spaq/top_tiling.tcl from the design's sizing; not edited by hand" \
        "drc off" "gds readonly true" \
        "gds read \$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds" \
        "addpath $cells" "load downconverter -silent" "box 0 0 0 0"]
    foreach kind {place rect via} {
        foreach item $drawn {
            if {[lindex $item 0] ne $kind} {
                continue
            }
            switch -- $kind {
                place {
                    lassign $item - cell name orientation X Y
                    set command "getcell $cell"
                    if {$orientation ne "0"} {
                        append command " $orientation"
                    }
                    lappend out "$command child 0 0 parent [$fmt $X]um [$fmt $Y]um" "identify $name"
                }
                rect - via {
                    lassign $item - layer x1 y1 x2 y2
                    lappend out "box [$fmt $x1]um [$fmt $y1]um [$fmt $x2]um [$fmt $y2]um" "paint $layer"
                }
            }
        }
    }
    set index 0
    foreach net {rf_p rf_n lo_p lo_n if_p if_n vdd vss} {
        set found [lsearch -exact -index 0 $labels $net]
        if {$found < 0} {
            fail "no label for port $net of the top"
        }
        lassign [lindex $labels $found] - layer x1 y1 x2 y2
        lappend out {*}[spaq::cell_tiling::label $net $layer $x1 $y1 $x2 $y2 [incr index]]
    }
    lappend out "select top cell" "save downconverter" "quit -noprompt"
    return [join $out \n]\n
}

# Writes layout/downconverter.tcl and layout/phase_lines.txt in folder;
# returns the prediction
proc spaq::top_tiling::write {sizing folder} {
    set result [layout [blocks $sizing]]
    spaq::netlist::write_file [file join $folder downconverter.tcl] \
        [list [string trimright [script [spaq::cell_tiling::cells_path $folder]] \n]]
    spaq::netlist::write_file [file join $folder phase_lines.txt] [phase_lines]
    spaq::netlist::write_file [file join $folder lines.txt] [lines_file]
    return $result
}

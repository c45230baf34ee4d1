# ==============================================================================
# if_tiling.tcl   Magic script writer for the tiled IF polyphase filter
# ==============================================================================

namespace eval spaq::if_tiling {

    # Unit cells, from cells/unit_cmim.mag and cells/unit_rppd.mag
    variable cap_pitch_um      22.4
    variable cap_top_um        21.2
    variable cap_stub_um       3.0
    variable cap_bottom_x_um   {1.9 2.9}
    variable cap_top_x_um      {15.52 16.52}
    variable rppd_pitch_um     2.12
    variable rppd_low_um       -0.46
    variable rppd_high_um      4.44
    variable rppd_flip_um      3.98
    variable rppd_head_x_um    {0.63 1.49}
    variable rppd_head_a_um    {0.565 0.935}
    variable rppd_head_b_um    {3.045 3.415}

    # Channels and trunks
    variable bus_width_um      1.2
    variable shield_width_um   0.5
    variable track_space_um    0.5
    variable channel_margin_um 1.0
    variable row_gap_um        1.0
    variable trunk_pitch_um    4.2
    variable trunk_width_um    3.0
    variable via_inset_um      0.05

    # Rows
    variable caps_per_row      3
    variable rppd_row_um       300.0

    variable phases {i_p q_p i_n q_n}
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable lines {}
    variable vias {}

    # Wiring of the last script, for the estimate of its parasitics
    variable strings {}
    variable caps {}
    variable trunk_list {}
    variable bus_list {}
    variable outline {}
}

# ------------------------------------------------------------------------------
# Geometry output
# ------------------------------------------------------------------------------

# Empties the lines and vias that every tiler draws through this namespace
proc spaq::if_tiling::clear {} {
    variable lines
    variable vias
    set lines {}
    set vias {}
}

proc spaq::if_tiling::fmt {value} {
    return [format %.3f $value]
}

proc spaq::if_tiling::rect {layer x1 y1 x2 y2} {
    variable lines
    lappend lines "box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um" "paint $layer"
}

proc spaq::if_tiling::via {layer x1 y1 x2 y2} {
    variable vias
    lappend vias "box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um" "paint $layer"
}

proc spaq::if_tiling::place {cell name x y {orientation ""}} {
    variable lines
    set command "getcell $cell"
    if {$orientation ne ""} {
        append command " $orientation"
    }
    append command " child 0 0 parent [fmt $x]um [fmt $y]um"
    lappend lines $command "identify $name"
}

# Via where a vertical feeder crosses a horizontal bus, returned as
# {layer width height}
proc spaq::if_tiling::crossing {layer xrange yrange} {
    variable via_inset_um
    lassign $xrange x1 x2
    lassign $yrange y1 y2
    via $layer [expr {$x1 + $via_inset_um}] [expr {$y1 + $via_inset_um}] \
        [expr {$x2 - $via_inset_um}] [expr {$y2 - $via_inset_um}]
    return [list $layer [expr {$x2 - $x1 - 2 * $via_inset_um}] [expr {$y2 - $y1 - 2 * $via_inset_um}]]
}

# ------------------------------------------------------------------------------
# Common-centroid order
# ------------------------------------------------------------------------------

# Rows of phase indices: ABCD DCBA along a row, the next row reversed
proc spaq::if_tiling::centroid_rows {count per_row} {
    set rows {}
    set left $count
    set row 0
    while {$left > 0} {
        set here [expr {min($left, $per_row)}]
        set order {}
        for {set group 0} {$group < $here} {incr group} {
            if {$group % 2 == 0} {
                lappend order 0 1 2 3
            } else {
                lappend order 3 2 1 0
            }
        }
        if {$row % 2 == 1} {
            set order [lreverse $order]
        }
        lappend rows $order
        set left [expr {$left - $here}]
        incr row
    }
    return $rows
}

# Units of each phase in a row: the largest divisor of count up to limit, so
# that every row is full
proc spaq::if_tiling::row_length {count limit} {
    for {set length [expr {min($count, $limit)}]} {$length > 1} {incr length -1} {
        if {$count % $length == 0} {
            return $length
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

proc spaq::if_tiling::stage_nets {stage stages} {
    variable phases
    if {$stage == 0} {
        return [lmap phase $phases {string cat if_ $phase}]
    }
    if {$stage == $stages} {
        return {if_out_p if_out_p if_out_n if_out_n}
    }
    return [lmap phase $phases {string cat if $stage _ $phase}]
}

# Channel buses from the row downwards: vss, then the unique nets
proc spaq::if_tiling::channel_buses {inputs outputs} {
    set buses {vss}
    foreach net [concat $inputs $outputs] {
        if {$net ni $buses} {
            lappend buses $net
        }
    }
    return $buses
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Draws the buses of one channel whose top edge is top_um, and returns a dict
# of net to bus y range; the buses span x_left to x_right.
# A vss shield follows every signal bus, so that each phase's bus faces
# vss on both sides and the phases do not couple to one another.
proc spaq::if_tiling::channel {buses top_um x_left x_right} {
    variable channel_margin_um
    variable channel_y
    set ranges [dict create]
    set y [expr {$top_um - $channel_margin_um}]
    foreach {net width} [tracks $buses] {
        set y1 [expr {$y - $width}]
        rect metal3 $x_left $y1 $x_right $y
        if {![dict exists $ranges $net]} {
            dict set ranges $net [list $y1 $y]
        }
        lappend channel_y($net) [list $y1 $y]
        set y [expr {$y1 - $spaq::if_tiling::track_space_um}]
    }
    return $ranges
}

# Tracks of a channel from the top as net and width: the vss bus, then
# each signal bus with its shield
proc spaq::if_tiling::tracks {buses} {
    variable bus_width_um
    variable shield_width_um
    set result {}
    foreach net $buses {
        lappend result $net $bus_width_um
        if {$net ne "vss"} {
            lappend result vss $shield_width_um
        }
    }
    return $result
}

proc spaq::if_tiling::channel_height {buses} {
    variable channel_margin_um
    variable track_space_um
    return [stack_height [tracks $buses] $channel_margin_um $track_space_um]
}

# Height of tracks {net width ...} with a margin at each end and a space
# between neighbours
proc spaq::if_tiling::stack_height {tracks margin_um space_um} {
    set height [expr {2 * $margin_um - $space_um}]
    foreach {net width} $tracks {
        set height [expr {$height + $width + $space_um}]
    }
    return $height
}

# Vertical feeder from y_top down to the bus of net, with the via on it.
# Returns the attachment: net, bus y, feeder x, wire segments and vias.
proc spaq::if_tiling::feeder {layer via_layer xrange y_top ranges net} {
    lassign $xrange x1 x2
    lassign [dict get $ranges $net] y1 y2
    rect $layer $x1 $y1 $x2 $y_top
    set crossed [crossing $via_layer $xrange [list $y1 $y2]]
    return [attachment $net $xrange [list $y1 $y2] \
        [list [list $layer [expr {$y_top - ($y1 + $y2) / 2.0}] [expr {$x2 - $x1}]]] \
        [list $crossed]]
}

proc spaq::if_tiling::attachment {net xrange yrange segments vias} {
    lassign $xrange x1 x2
    lassign $yrange y1 y2
    return [dict create net $net x_um [expr {($x1 + $x2) / 2.0}] \
        bus_y_um [expr {($y1 + $y2) / 2.0}] bus_width_um [expr {$y2 - $y1}] \
        segments $segments vias $vias]
}

# ------------------------------------------------------------------------------
# Capacitor row
# ------------------------------------------------------------------------------

# Caps of one row and their feeders; a turned row lies below its channel
proc spaq::if_tiling::cap_units {stage order inputs outputs x_center y_cell flipped ranges} {
    variable cap_pitch_um
    variable cap_stub_um
    variable cap_top_um
    variable cap_bottom_x_um
    variable cap_top_x_um
    variable counter
    variable phases
    set units [expr {[llength $order] + 2}]
    set x [expr {$x_center - $units * $cap_pitch_um / 2.0}]
    foreach slot [concat dummy $order dummy] {
        if {$slot eq "dummy"} {
            set bottom_net vss
            set top_net vss
            set name "xc${stage}_dummy_[incr counter(dummy)]"
            set phase ""
            incr counter(cap_dummies)
        } else {
            set phase [lindex $phases $slot]
            set bottom_net [lindex $inputs [expr {($slot + 3) % 4}]]
            set top_net [lindex $outputs $slot]
            set name "xc${stage}_[lindex $phases $slot]_[incr counter(c$stage,$slot)]"
        }
        if {$flipped} {
            # Turned by 180 degrees, so that its stubs miss the row above
            set x_turn [expr {$x + $cap_top_um}]
            place unit_cmim $name $x_turn $y_cell 180
            set stub [expr {$y_cell + $cap_stub_um}]
            set bottom [rising_feeder [lreverse [lmap v $cap_bottom_x_um {expr {$x_turn - $v}}]] \
                $stub $ranges $bottom_net]
            set top [rising_feeder [lreverse [lmap v $cap_top_x_um {expr {$x_turn - $v}}]] \
                $stub $ranges $top_net]
        } else {
            place unit_cmim $name $x $y_cell
            set stub [expr {$y_cell - $cap_stub_um}]
            set bottom [feeder metal4 via3 [lmap v $cap_bottom_x_um {expr {$x + $v}}] $stub $ranges $bottom_net]
            set top [feeder metal4 via3 [lmap v $cap_top_x_um {expr {$x + $v}}] $stub $ranges $top_net]
        }
        if {$phase ne ""} {
            variable caps
            lappend caps [dict create stage $stage phase $phase bottom $bottom top $top]
        }
        set x [expr {$x + $cap_pitch_um}]
    }
    return [expr {$x_center + $units * $cap_pitch_um / 2.0}]
}

# Metal4 feeder from a flipped row's stub up to its bus
proc spaq::if_tiling::rising_feeder {xrange y_bottom ranges net} {
    lassign $xrange x1 x2
    lassign [dict get $ranges $net] y1 y2
    rect metal4 $x1 $y_bottom $x2 $y2
    set crossed [crossing via3 $xrange [list $y1 $y2]]
    return [attachment $net $xrange [list $y1 $y2] \
        [list [list metal4 [expr {($y1 + $y2) / 2.0 - $y_bottom}] [expr {$x2 - $x1}]]] \
        [list $crossed]]
}

# One or two rows of caps around a shared channel: the first row flipped
# below it, the second above it
proc spaq::if_tiling::cap_rows {stage orders inputs outputs y_um x_center trunk_right x_right} {
    variable cap_top_um
    variable cap_stub_um
    variable row_gap_um
    set buses [channel_buses $inputs $outputs]
    set height [channel_height $buses]
    if {[llength $orders] == 2} {
        set y_flip [expr {$y_um + $cap_top_um}]
        set channel_top [expr {$y_flip + $cap_stub_um + $height}]
        set ranges [channel $buses $channel_top $trunk_right $x_right]
        cap_units $stage [lindex $orders 0] $inputs $outputs $x_center $y_flip 1 $ranges
    } else {
        set channel_top [expr {$y_um + $height}]
        set ranges [channel $buses $channel_top $trunk_right $x_right]
    }
    set y_cell [expr {$channel_top + $cap_stub_um}]
    cap_units $stage [lindex $orders end] $inputs $outputs $x_center $y_cell 0 $ranges
    return [expr {$y_cell + $cap_top_um + $row_gap_um}]
}

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------

# One rppd unit; odd units of a string are flipped so that heads meet
proc spaq::if_tiling::rppd_unit {name x y flipped} {
    variable rppd_flip_um
    if {$flipped} {
        place unit_rppd $name $x [expr {$y + $rppd_flip_um}] v
    } else {
        place unit_rppd $name $x $y
    }
}

# Head of a placed unit: a or b, at the bottom or the top of the row
proc spaq::if_tiling::head_y {head flipped y} {
    variable rppd_head_a_um
    variable rppd_head_b_um
    variable rppd_flip_um
    set range [expr {$head eq "a" ? $rppd_head_a_um : $rppd_head_b_um}]
    if {$flipped} {
        set range [lreverse [lmap v $range {expr {$rppd_flip_um - $v}}]]
    }
    return [lmap v $range {expr {$y + $v}}]
}

# Feeder from a head to the channel below: Metal2 from a bottom head, and
# Metal4 through a Via2 and Via3 stack from a top head
proc spaq::if_tiling::head_feeder {x head_range y_row ranges net} {
    variable rppd_head_x_um
    set xrange [lmap v $rppd_head_x_um {expr {$x + $v}}]
    lassign $head_range h1 h2
    if {$h1 < $y_row + 2.0} {
        return [feeder metal2 via2 $xrange $h2 $ranges $net]
    }
    lassign $xrange x1 x2
    set top [expr {$h2 + 0.6}]
    rect metal2 $x1 $h1 $x2 $top
    rect metal3 $x1 $h1 $x2 $top
    via via2 [expr {$x1 + 0.1}] [expr {$h1 + 0.05}] [expr {$x2 - 0.1}] [expr {$h1 + 0.4}]
    via via3 [expr {$x1 + 0.1}] [expr {$top - 0.45}] [expr {$x2 - 0.1}] [expr {$top - 0.05}]
    set attached [feeder metal4 via3 $xrange $top $ranges $net]
    dict lappend attached vias [list via2 [expr {$x2 - $x1 - 0.2}] 0.35] \
        [list via3 [expr {$x2 - $x1 - 0.2}] 0.4]
    return $attached
}

proc spaq::if_tiling::rppd_row {stage order series inputs outputs y_um x_center trunk_right x_right} {
    variable rppd_pitch_um
    variable rppd_low_um
    variable rppd_high_um
    variable rppd_head_x_um
    variable row_gap_um
    variable counter
    variable phases

    set buses [channel_buses $inputs $outputs]
    set height [channel_height $buses]
    set units [expr {[llength $order] * $series + 2}]
    set x0 [expr {$x_center - $units * $rppd_pitch_um / 2.0}]
    set ranges [channel $buses [expr {$y_um + $height}] $trunk_right $x_right]
    set y_row [expr {$y_um + $height - $rppd_low_um + 0.5}]

    set x $x0
    set slots [concat dummy $order dummy]
    foreach slot $slots {
        if {$slot eq "dummy"} {
            rppd_unit "xr${stage}_dummy_[incr counter(dummy)]" $x $y_row 0
            dummy_ties $x $y_row $ranges
            set x [expr {$x + $rppd_pitch_um}]
            continue
        }
        set string [incr counter(r$stage,$slot)]
        set start_x $x
        for {set unit 1} {$unit <= $series} {incr unit} {
            set flipped [expr {($unit - 1) % 2}]
            rppd_unit "xr${stage}_[lindex $phases $slot]_${string}_$unit" $x $y_row $flipped
            if {$unit < $series} {
                # Series strap where this unit's b meets the next unit's a
                set strap [head_y b $flipped $y_row]
                set x1 [expr {$x + [lindex $rppd_head_x_um 0]}]
                set x2 [expr {$x + $rppd_pitch_um + [lindex $rppd_head_x_um 1]}]
                rect metal2 $x1 [lindex $strap 0] $x2 [lindex $strap 1]
            }
            set last_flipped $flipped
            set last_x $x
            set x [expr {$x + $rppd_pitch_um}]
        }
        set input [head_feeder $start_x [head_y a 0 $y_row] $y_row $ranges [lindex $inputs $slot]]
        set output [head_feeder $last_x [head_y b $last_flipped $y_row] $y_row $ranges \
            [lindex $outputs $slot]]
        variable strings
        lappend strings [dict create stage $stage phase [lindex $phases $slot] series $series \
            input $input output $output]
    }
    return [expr {$y_row + $rppd_high_um + $row_gap_um}]
}

# A dummy's heads and its ring tied to the vss bus
proc spaq::if_tiling::dummy_ties {x y_row ranges} {
    variable rppd_head_x_um
    lassign [lmap v $rppd_head_x_um {expr {$x + $v}}] x1 x2
    set top [lindex [head_y b 0 $y_row] 1]
    rect metal1 [expr {$x + 0.5}] [expr {$y_row - 0.2}] [expr {$x + 1.62}] [expr {$y_row + 0.2}]
    via via1 [expr {$x1 + 0.1}] [expr {$y_row - 0.15}] [expr {$x2 - 0.1}] [expr {$y_row + 0.15}]
    rect metal2 $x1 [expr {$y_row - 0.2}] $x2 $top
    feeder metal2 via2 [list $x1 $x2] $top $ranges vss
}

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

# Metal2 trunks left of the rows join each net's buses in every channel.
# Columns are counted leftwards from trunk_right.
proc spaq::if_tiling::trunks {trunk_right} {
    variable channel_y
    variable trunk_pitch_um
    variable trunk_width_um
    variable via_inset_um
    set columns {}
    set nets [lsort [array names channel_y]]
    set placed [dict create]
    foreach net $nets {
        set ys [lsort -real -index 0 $channel_y($net)]
        set low [lindex $ys 0 0]
        set high [lindex $ys end 1]
        # Greedy column: the first whose nets do not overlap this span
        set column 0
        while {1} {
            set free 1
            foreach span [dict get [dict merge [dict create $column {}] $placed] $column] {
                lassign $span a b
                if {!($high + 2.0 < $a || $low - 2.0 > $b)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr column
        }
        dict lappend placed $column [list $low $high]
        set x2 [expr {$trunk_right - 1.0 - $column * $trunk_pitch_um}]
        set x1 [expr {$x2 - $trunk_width_um}]
        rect metal2 $x1 $low $x2 $high
        set crossings {}
        foreach span $ys {
            lappend crossings [crossing via2 [list $x1 $x2] $span]
        }
        dict set columns $net [list $x1 $x2 $low $high]
        variable trunk_list
        lappend trunk_list [dict create net $net layer metal2 x1_um $x1 x2_um $x2 \
            y1_um $low y2_um $high via [lindex $crossings 0]]
    }
    return $columns
}

# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

# Writes the Magic script that tiles if_polyphase from the sizing in sizing
# (a dict of the names in build/NAME/sizing.tcl), and returns its text.
proc spaq::if_tiling::if_script {sizing mag_path} {
    variable lines {}
    variable vias {}
    variable counter
    variable channel_y
    variable caps_per_row
    variable rppd_row_um
    variable rppd_pitch_um
    variable cap_pitch_um
    variable bus_width_um
    variable strings {}
    variable caps {}
    variable trunk_list {}
    variable bus_list {}
    array unset counter
    array unset channel_y
    set counter(cap_dummies) 0

    set stages [dict get $sizing if_stages]
    set trunk_right 0.0
    set per_row $caps_per_row
    if {[dict exists $sizing if_caps_per_row]} {
        set per_row [dict get $sizing if_caps_per_row]
    }

    # Rows of each stage and the widest of them
    set plan {}
    set width 0.0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set series [lindex [dict get $sizing if_r_series] $stage-1]
        set parallel [lindex [dict get $sizing if_r_parallel] $stage-1]
        set cap_count [lindex [dict get $sizing if_c_units] $stage-1]
        set strings_per_row [expr {max(1, int($rppd_row_um / ($series * $rppd_pitch_um) / 4))}]
        set rppd_rows [centroid_rows $parallel $strings_per_row]
        set cap_rows [centroid_rows $cap_count [row_length $cap_count $per_row]]
        foreach order $rppd_rows {
            set width [expr {max($width, ([llength $order] * $series + 2) * $rppd_pitch_um)}]
        }
        foreach order $cap_rows {
            set width [expr {max($width, ([llength $order] + 2) * $cap_pitch_um)}]
        }
        lappend plan $stage $series $rppd_rows $cap_rows
    }
    set x_center [expr {$trunk_right + 2.0 + $width / 2.0}]
    set x_right [expr {$trunk_right + 2.0 + $width}]

    set y 0.0
    foreach {stage series rppd_rows cap_rows} $plan {
        set inputs [stage_nets [expr {$stage - 1}] $stages]
        set outputs [stage_nets $stage $stages]
        foreach order $rppd_rows {
            set y [rppd_row $stage $order $series $inputs $outputs $y $x_center $trunk_right $x_right]
        }
        for {set row 0} {$row < [llength $cap_rows]} {incr row 2} {
            set orders [lrange $cap_rows $row [expr {$row + 1}]]
            set y [cap_rows $stage $orders $inputs $outputs $y $x_center $trunk_right $x_right]
        }
    }
    set columns [trunks $trunk_right]
    # Channel buses start at trunk_right; extend them over the trunks
    variable outline
    set body $lines
    set lines {}
    foreach net [dict keys $columns] {
        foreach span $channel_y($net) {
            lassign $span y1 y2
            set x1 [lindex [dict get $columns $net] 0]
            rect metal3 $x1 $y1 $trunk_right $y2
            lappend bus_list [dict create net $net layer metal3 x1_um $x1 x2_um $x_right \
                y1_um $y1 y2_um $y2]
        }
    }
    set left $trunk_right
    foreach trunk $trunk_list {
        set left [expr {min($left, [dict get $trunk x1_um])}]
    }
    set outline [list $left 0.0 $x_right $y]
    set port_lines [ports $columns]

    set out {}
    lappend out "# Generated by spaq/if_tiling.tcl from the design's sizing; not edited by hand"
    lappend out "drc off"
    foreach folder $mag_path {
        lappend out "addpath $folder"
    }
    lappend out "load if_polyphase -silent" "box 0 0 0 0"
    lappend out {*}$body {*}$lines {*}$vias {*}$port_lines
    lappend out "select top cell" "save if_polyphase" "quit -noprompt"
    return [join $out \n]\n
}

# Port labels on each port's Metal3 bus, at the trunk end of its lowest channel
proc spaq::if_tiling::ports {columns} {
    variable channel_y
    set result {}
    set index 0
    foreach net {if_i_p if_q_p if_i_n if_q_n if_out_p if_out_n vss} {
        incr index
        lassign [lindex [lsort -real -index 0 $channel_y($net)] 0] y1 y2
        set x1 [lindex [dict get $columns $net] 0]
        set use [expr {$net eq "vss" ? "ground" : "signal"}]
        lappend result "box [fmt $x1]um [fmt $y1]um [fmt [expr {$x1 + 0.6}]]um [fmt $y2]um" \
            "label $net FreeSans 0.5um 0 0 0 c metal3" "port $net make $index" \
            "port $net class inout" "port $net use $use"
    }
    return $result
}

# Wiring of the last script written by if_script
proc spaq::if_tiling::record {} {
    variable strings
    variable caps
    variable trunk_list
    variable bus_list
    variable outline
    variable counter
    return [dict create strings $strings caps $caps trunks $trunk_list buses $bus_list \
        outline $outline cap_dummies $counter(cap_dummies)]
}

# Entry point from spaq generate: reads outdir/sizing.tcl, writes the script
proc spaq::if_tiling::write {name outdir} {
    variable root
    set sizing [spaq::sizing_file::load [file join $outdir sizing.tcl]]
    set layout [file join $outdir layout]
    file mkdir $layout

    # Cells folder relative to the layout folder, where Magic runs, because
    # Magic copies it into the use lines of the .mag. The outdir of generate
    # is a temporary sibling of the final folder, so the path holds after the
    # rename.
    set from [file split [file normalize $layout]]
    set to [file split [file normalize [file join $root cells]]]
    set common 0
    while {$common < min([llength $from], [llength $to])
           && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set cells [file join {*}[lrepeat [expr {[llength $from] - $common}] ..] \
        {*}[lrange $to $common end]]

    set script [if_script $sizing [list $cells]]
    set file [open [file join $layout if_polyphase.tcl] w]
    puts -nonewline $file $script
    close $file
    if {[dict exists $sizing rf_stages]} {
        spaq::network_tiling::write $sizing $cells $outdir
    }
}

# ==============================================================================
# network_tiling.tcl   Tiling of the RF and LO quadrature networks
# ==============================================================================

namespace eval spaq::network_tiling {
    variable phases         {i_p q_p i_n q_n}

    # Unit cells, from cells/unit_rppd.mag and cells/unit_cmim_rf.mag
    variable rppd_pitch_um  2.12
    variable rppd_low_um    -0.46
    variable rppd_head_x_um {0.63 1.49}
    variable rppd_head_a_um {0.565 0.935}
    variable rppd_head_b_um {3.045 3.415}
    variable cap_side_um    15.2
    variable cap_pitch_um   17.2
    variable cap_bottom_x_um {2.0 4.2}
    variable cap_top_x_um   {11.0 13.2}
    variable cap_bottom_um  -3.0
    variable cap_top_um     18.8
    variable cap_bottom_stub {{via4 2.0 1.0}}
    variable cap_bottom_wire {metal5 3.0 2.2}
    variable cap_top_stub   {{via4 2.0 1.0}}
    variable cap_top_cuts   2
    variable region_gap_um  3.0

    # Channels
    variable bus_width_um   10.0
    variable vss_width_um   1.0
    variable shield_width_um 0.5
    variable space_um       0.5
    variable margin_um      1.0
    variable strap_um       {-3.0 -1.0}

    # Last tiling
    variable units {}
    variable buses {}
    variable outline {}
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
# Channels
# ------------------------------------------------------------------------------

# Tracks from the top: a vss bus, then each net with a vss shield below it
proc spaq::network_tiling::tracks {nets} {
    variable bus_width_um
    variable vss_width_um
    variable shield_width_um
    set result [list vss $vss_width_um]
    foreach net $nets {
        lappend result $net $bus_width_um vss $shield_width_um
    }
    return $result
}

proc spaq::network_tiling::channel_height {nets} {
    variable margin_um
    variable space_um
    return [spaq::if_tiling::stack_height [tracks $nets] $margin_um $space_um]
}

# Draws a channel from its bottom edge; returns net -> list of {y1 y2},
# topmost first. Signal buses span 0 to width_um, vss tracks reach the
# strap on the left.
proc spaq::network_tiling::channel {nets bottom_um width_um} {
    variable margin_um
    variable space_um
    variable strap_um
    variable buses
    set ranges [dict create]
    set y [expr {$bottom_um + [channel_height $nets] - $margin_um}]
    foreach {net width} [tracks $nets] {
        set y1 [expr {$y - $width}]
        set x1 [expr {$net eq "vss" ? [lindex $strap_um 0] : 0.0}]
        spaq::if_tiling::rect metal3 $x1 $y1 $width_um $y
        if {$net eq "vss"} {
            spaq::if_tiling::crossing via2 $strap_um [list $y1 $y]
        }
        dict lappend ranges $net [list $y1 $y]
        lappend buses [dict create net $net layer metal3 x1_um $x1 x2_um $width_um \
            y1_um $y1 y2_um $y]
        set y [expr {$y1 - $space_um}]
    }
    return $ranges
}

# Feeder from y_from across every signal bus of the channel below (down)
# or above (up), with its via on the bus of net. Every feeder has the same
# length and crosses the same buses, so that the four phases see equal
# wiring. A vss feeder stops at its own track.
# Returns the attachment.
proc spaq::network_tiling::feeder {layer via_layer xrange y_from ranges net direction} {
    lassign $xrange x1 x2
    set edges {}
    dict for {name spans} $ranges {
        if {$name ne "vss"} {
            foreach span $spans {
                lappend edges {*}$span
            }
        }
    }
    set low [tcl::mathfunc::min {*}$edges]
    set high [tcl::mathfunc::max {*}$edges]
    if {$net eq "vss"} {
        set low [lindex [dict get $ranges vss] 0 0]
        set high [lindex [dict get $ranges vss] end 1]
    }
    if {$direction eq "down"} {
        lassign [lindex [dict get $ranges $net] 0] y1 y2
        spaq::if_tiling::rect $layer $x1 $low $x2 $y_from
        set length [expr {$y_from - $low}]
    } else {
        lassign [lindex [dict get $ranges $net] end] y1 y2
        spaq::if_tiling::rect $layer $x1 $y_from $x2 $high
        set length [expr {$high - $y_from}]
    }
    set crossed [spaq::if_tiling::crossing $via_layer $xrange [list $y1 $y2]]
    set attached [spaq::if_tiling::attachment $net $xrange [list $y1 $y2] \
        [list [list $layer $length [expr {$x2 - $x1}]]] [list $crossed]]
    dict set attached from_um $y_from
    dict set attached to_um [expr {$direction eq "down" ? $low : $high}]
    return $attached
}

# ------------------------------------------------------------------------------
# Stage row
# ------------------------------------------------------------------------------

# One row of rppd units and one of caps, each in common-centroid order with
# a dummy at each end. Inputs lie in the channel below, outputs above.
proc spaq::network_tiling::stage_row {stage parallel caps inputs outputs below above y_um r_end_um} {
    variable phases
    variable rppd_pitch_um
    variable rppd_low_um
    variable rppd_head_x_um
    variable rppd_head_a_um
    variable rppd_head_b_um
    variable cap_pitch_um
    variable cap_bottom_x_um
    variable cap_top_x_um
    variable cap_bottom_um
    variable cap_top_um
    variable region_gap_um
    variable units

    # Resistors
    set y_row [expr {$y_um - $rppd_low_um + 0.5}]
    set x [expr {$r_end_um - (4 * $parallel + 2) * $rppd_pitch_um}]
    set x_first $x
    set order [cyclic_order $parallel]
    set count [dict create]
    foreach slot [concat dummy $order dummy] {
        if {$slot eq "dummy"} {
            spaq::if_tiling::place unit_rppd "xr${stage}_dummy_[expr {$x == $x_first ? 1 : 2}]" $x $y_row
            spaq::if_tiling::dummy_ties $x $y_row [dict create vss [lindex [dict get $below vss] 0]]
        } else {
            set phase [lindex $phases $slot]
            dict incr count r$slot
            spaq::if_tiling::place unit_rppd "xr${stage}_${phase}_[dict get $count r$slot]" $x $y_row
            set xrange [lmap v $rppd_head_x_um {expr {$x + $v}}]
            set input [feeder metal2 via2 $xrange [expr {$y_row + [lindex $rppd_head_a_um 1]}] \
                $below [lindex $inputs $slot] down]
            set output [feeder metal2 via2 $xrange [expr {$y_row + [lindex $rppd_head_b_um 0]}] \
                $above [lindex $outputs $slot] up]
            lappend units [dict create stage $stage phase $slot kind r input $input output $output]
        }
        set x [expr {$x + $rppd_pitch_um}]
    }

    # Shields between neighbouring units' feeders, from the lowest vss track
    # below to the highest above. Without them a unit's feeders couple to its
    # neighbours', and D never lies beside A in a row.
    set low [lindex [dict get $below vss] end]
    set high [lindex [dict get $above vss] 0]
    for {set i 0} {$i <= 4 * $parallel} {incr i} {
        set x1 [expr {$x_first + ($i + 1) * $rppd_pitch_um - 0.15}]
        set x2 [expr {$x1 + 0.3}]
        spaq::if_tiling::rect metal2 $x1 [lindex $low 0] $x2 [lindex $high 1]
        spaq::if_tiling::crossing via2 [list $x1 $x2] $low
        spaq::if_tiling::crossing via2 [list $x1 $x2] $high
    }

    # Capacitors, bottom plate on input k - 1 and top plate on output k
    set x [expr {$r_end_um + $region_gap_um}]
    set y_cell [expr {$y_um - $cap_bottom_um}]
    set order [lindex [spaq::if_tiling::centroid_rows $caps $caps] 0]
    set index 0
    foreach slot [concat dummy $order dummy] {
        set bottom [lmap v $cap_bottom_x_um {expr {$x + $v}}]
        set top [lmap v $cap_top_x_um {expr {$x + $v}}]
        if {$slot eq "dummy"} {
            spaq::if_tiling::place unit_cmim_rf "xc${stage}_dummy_[incr index]" $x $y_cell
            feeder metal4 via3 $bottom [expr {$y_cell + $cap_bottom_um}] $below vss down
            feeder metal4 via3 $top [expr {$y_cell + $cap_top_um}] $above vss up
        } else {
            set phase [lindex $phases $slot]
            dict incr count c$slot
            spaq::if_tiling::place unit_cmim_rf "xc${stage}_${phase}_[dict get $count c$slot]" $x $y_cell
            set input [feeder metal4 via3 $bottom [expr {$y_cell + $cap_bottom_um}] \
                $below [lindex $inputs [expr {($slot + 3) % 4}]] down]
            set output [feeder metal4 via3 $top [expr {$y_cell + $cap_top_um}] \
                $above [lindex $outputs $slot] up]
            lappend units [dict create stage $stage phase $slot kind c input $input output $output]
        }
        set x [expr {$x + $cap_pitch_um}]
    }
    return [list [expr {$y_cell + $cap_top_um}] $x]
}

# Phases ABCD repeated. Neighbouring units of two phases couple, and in
# this order each of the four cyclic pairs is neighbours equally often, so
# the coupling acts alike on both sequences. The mirrored order of the IF
# filter never puts D beside A.
proc spaq::network_tiling::cyclic_order {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order 0 1 2 3
    }
    return $order
}

# Width of a stage row
proc spaq::network_tiling::row_width {parallel caps} {
    variable rppd_pitch_um
    variable cap_pitch_um
    variable region_gap_um
    return [expr {(4 * $parallel + 2) * $rppd_pitch_um + $region_gap_um \
        + (4 * $caps + 2) * $cap_pitch_um}]
}

# ------------------------------------------------------------------------------
# Network script
# ------------------------------------------------------------------------------

# Magic script that tiles the network of kind from its parallel strings and
# cap counts per stage, and returns its text
proc spaq::network_tiling::script {kind parallel caps mag_path} {
    variable units {}
    variable buses {}
    variable outline
    variable strap_um
    spaq::if_tiling::clear
    set stages [llength $parallel]
    set name [cell $kind]

    # Resistor regions end at one x and cap regions start at one x, so that
    # feeders of two rows meet only where they carry one net
    set r_end 0.0
    set cap_width 0.0
    foreach p $parallel n $caps {
        set r_end [expr {max($r_end, (4 * $p + 2) * $spaq::network_tiling::rppd_pitch_um)}]
        set cap_width [expr {max($cap_width, (4 * $n + 2) * $spaq::network_tiling::cap_pitch_um)}]
    }
    set width [expr {$r_end + $spaq::network_tiling::region_gap_um + $cap_width}]

    set inputs [list ${kind}_p ${kind}_n]
    set below [channel $inputs 0.0 $width]
    set first $below
    set y [channel_height $inputs]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set inputs [stage_nets $kind [expr {$stage - 1}] $stages]
        set outputs [stage_nets $kind $stage $stages]
        set row_top [expr {$y + [lindex [row_extent] 1]}]
        set above [channel $outputs $row_top $width]
        stage_row $stage [lindex $parallel $stage-1] [lindex $caps $stage-1] \
            $inputs $outputs $below $above $y $r_end
        set below $above
        set y [expr {$row_top + [channel_height $outputs]}]
    }
    spaq::if_tiling::rect metal2 {*}[lindex $strap_um 0] 0.0 [lindex $strap_um 1] $y
    set outline [list [lindex $strap_um 0] 0.0 $width $y]

    # Port labels at the right end of each port's bus
    set port_lines {}
    set index 0
    foreach net [ports $kind] {
        incr index
        set ranges [expr {$net in [stage_nets $kind 0 $stages] || $net eq "vss" ? $first : $below}]
        lassign [lindex [dict get $ranges $net] 0] y1 y2
        set use [expr {$net eq "vss" ? "ground" : "signal"}]
        lappend port_lines \
            "box [spaq::if_tiling::fmt [expr {$width - 0.6}]]um [spaq::if_tiling::fmt $y1]um [spaq::if_tiling::fmt $width]um [spaq::if_tiling::fmt $y2]um" \
            "label $net FreeSans 0.5um 0 0 0 c metal3" "port $net make $index" \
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

# Bottom and top of a stage row above its lower channel
proc spaq::network_tiling::row_extent {} {
    variable cap_bottom_um
    variable cap_top_um
    return [list 0.0 [expr {$cap_top_um - $cap_bottom_um}]]
}

# Wiring of the last script
proc spaq::network_tiling::record {} {
    variable units
    variable buses
    variable outline
    return [dict create units $units buses $buses outline $outline]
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

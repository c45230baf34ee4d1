# ==============================================================================
# networks.tcl   RF and LO quadrature networks: sizing, tiling, wiring
# ==============================================================================

namespace eval spaq::networks {
    variable kinds          {rf lo}
    variable phases         {i_p q_p i_n q_n}

    # Sizing
    variable src_ohm        25.0
    variable span_hz        50e6
    variable points         41
    variable cap_counts     {1 2 3}
    variable parallel_max   16
    variable margin_db      2.0
    variable wiring_passes  3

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

proc spaq::networks::fail {message} {
    return -code error -errorcode {SPAQ NETWORKS} $message
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Nets of the four phases after stage s of a network of kind rf or lo
proc spaq::networks::stage_nets {kind stage stages} {
    variable phases
    if {$stage == 0} {
        return [list ${kind}_p ${kind}_p ${kind}_n ${kind}_n]
    }
    if {$stage == $stages} {
        return [lmap phase $phases {string cat $kind _ $phase}]
    }
    return [lmap phase $phases {string cat $kind $stage _ $phase}]
}

proc spaq::networks::cell {kind} {
    return ${kind}_polyphase
}

proc spaq::networks::ports {kind} {
    return [list ${kind}_p ${kind}_n {*}[stage_nets $kind 1 1] vss]
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Tracks from the top: a vss bus, then each net with a vss shield below it
proc spaq::networks::tracks {nets} {
    variable bus_width_um
    variable vss_width_um
    variable shield_width_um
    set result [list vss $vss_width_um]
    foreach net $nets {
        lappend result $net $bus_width_um vss $shield_width_um
    }
    return $result
}

proc spaq::networks::channel_height {nets} {
    variable margin_um
    variable space_um
    return [spaq::tiling::stack_height [tracks $nets] $margin_um $space_um]
}

# Draws a channel from its bottom edge; returns net -> list of {y1 y2},
# topmost first. Signal buses span 0 to width_um, vss tracks reach the
# strap on the left.
proc spaq::networks::channel {nets bottom_um width_um} {
    variable margin_um
    variable space_um
    variable strap_um
    variable buses
    set ranges [dict create]
    set y [expr {$bottom_um + [channel_height $nets] - $margin_um}]
    foreach {net width} [tracks $nets] {
        set y1 [expr {$y - $width}]
        set x1 [expr {$net eq "vss" ? [lindex $strap_um 0] : 0.0}]
        spaq::tiling::rect metal3 $x1 $y1 $width_um $y
        if {$net eq "vss"} {
            spaq::tiling::crossing via2 $strap_um [list $y1 $y]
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
proc spaq::networks::feeder {layer via_layer xrange y_from ranges net direction} {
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
        spaq::tiling::rect $layer $x1 $low $x2 $y_from
        set length [expr {$y_from - $low}]
    } else {
        lassign [lindex [dict get $ranges $net] end] y1 y2
        spaq::tiling::rect $layer $x1 $y_from $x2 $high
        set length [expr {$high - $y_from}]
    }
    set crossed [spaq::tiling::crossing $via_layer $xrange [list $y1 $y2]]
    set attached [spaq::tiling::attachment $net $xrange [list $y1 $y2] \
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
proc spaq::networks::stage_row {stage parallel caps inputs outputs below above y_um r_end_um} {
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
            spaq::tiling::place unit_rppd "xr${stage}_dummy_[expr {$x == $x_first ? 1 : 2}]" $x $y_row
            spaq::tiling::dummy_ties $x $y_row [dict create vss [lindex [dict get $below vss] 0]]
        } else {
            set phase [lindex $phases $slot]
            dict incr count r$slot
            spaq::tiling::place unit_rppd "xr${stage}_${phase}_[dict get $count r$slot]" $x $y_row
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
        spaq::tiling::rect metal2 $x1 [lindex $low 0] $x2 [lindex $high 1]
        spaq::tiling::crossing via2 [list $x1 $x2] $low
        spaq::tiling::crossing via2 [list $x1 $x2] $high
    }

    # Capacitors, bottom plate on input k - 1 and top plate on output k
    set x [expr {$r_end_um + $region_gap_um}]
    set y_cell [expr {$y_um - $cap_bottom_um}]
    set order [lindex [spaq::tiling::centroid_rows $caps $caps] 0]
    set index 0
    foreach slot [concat dummy $order dummy] {
        set bottom [lmap v $cap_bottom_x_um {expr {$x + $v}}]
        set top [lmap v $cap_top_x_um {expr {$x + $v}}]
        if {$slot eq "dummy"} {
            spaq::tiling::place unit_cmim_rf "xc${stage}_dummy_[incr index]" $x $y_cell
            feeder metal4 via3 $bottom [expr {$y_cell + $cap_bottom_um}] $below vss down
            feeder metal4 via3 $top [expr {$y_cell + $cap_top_um}] $above vss up
        } else {
            set phase [lindex $phases $slot]
            dict incr count c$slot
            spaq::tiling::place unit_cmim_rf "xc${stage}_${phase}_[dict get $count c$slot]" $x $y_cell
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
proc spaq::networks::cyclic_order {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order 0 1 2 3
    }
    return $order
}

# Width of a stage row
proc spaq::networks::row_width {parallel caps} {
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
proc spaq::networks::script {kind parallel caps mag_path} {
    variable units {}
    variable buses {}
    variable outline
    variable strap_um
    set spaq::tiling::lines {}
    set spaq::tiling::vias {}
    set stages [llength $parallel]
    set name [cell $kind]

    # Resistor regions end at one x and cap regions start at one x, so that
    # feeders of two rows meet only where they carry one net
    set r_end 0.0
    set cap_width 0.0
    foreach p $parallel n $caps {
        set r_end [expr {max($r_end, (4 * $p + 2) * $spaq::networks::rppd_pitch_um)}]
        set cap_width [expr {max($cap_width, (4 * $n + 2) * $spaq::networks::cap_pitch_um)}]
    }
    set width [expr {$r_end + $spaq::networks::region_gap_um + $cap_width}]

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
    spaq::tiling::rect metal2 {*}[lindex $strap_um 0] 0.0 [lindex $strap_um 1] $y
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
            "box [spaq::tiling::fmt [expr {$width - 0.6}]]um [spaq::tiling::fmt $y1]um [spaq::tiling::fmt $width]um [spaq::tiling::fmt $y2]um" \
            "label $net FreeSans 0.5um 0 0 0 c metal3" "port $net make $index" \
            "port $net class inout" "port $net use $use"
    }

    set out [list "# Generated by spaq/networks.tcl from the design's sizing; not edited by hand" \
        "drc off"]
    foreach folder $mag_path {
        lappend out "addpath $folder"
    }
    lappend out "load $name -silent" "box 0 0 0 0"
    lappend out {*}$spaq::tiling::lines {*}$spaq::tiling::vias {*}$port_lines
    lappend out "select top cell" "save $name" "quit -noprompt"
    set spaq::tiling::lines {}
    set spaq::tiling::vias {}
    return [join $out \n]\n
}

# Bottom and top of a stage row above its lower channel
proc spaq::networks::row_extent {} {
    variable cap_bottom_um
    variable cap_top_um
    return [list 0.0 [expr {$cap_top_um - $cap_bottom_um}]]
}

# Wiring of the last script
proc spaq::networks::record {} {
    variable units
    variable buses
    variable outline
    return [dict create units $units buses $buses outline $outline]
}

# ------------------------------------------------------------------------------
# Wiring estimate
# ------------------------------------------------------------------------------

# Node {stage k} of a net, with stage 0 the inputs; "" for vss
proc spaq::networks::node {kind net stages} {
    if {$net eq "vss"} {
        return ""
    }
    for {set s 0} {$s <= $stages} {incr s} {
        set k [lsearch -exact [stage_nets $kind $s $stages] $net]
        if {$k >= 0} {
            return [list $s $k]
        }
    }
    fail "net $net is not a net of the $kind network"
}

# Shunts, couplings and per-branch series resistance of a tiled network.
# A unit's series resistance is its feeders, vias and the bus from its tap
# to the mean tap of the net; a branch of p units in parallel takes the
# mean over p. Capacitor stubs count on the capacitor branch.
proc spaq::networks::estimate {kind record stages} {
    variable cap_bottom_stub
    variable cap_bottom_wire
    variable cap_top_stub
    variable cap_top_cuts
    variable cap_side_um
    variable shield_width_um
    variable space_um

    # Mean tap of each net and its bus
    set taps [dict create]
    foreach unit [dict get $record units] {
        foreach end {input output} {
            set attached [dict get $unit $end]
            dict lappend taps [dict get $attached net] [dict get $attached x_um]
        }
    }
    set centre [dict create]
    dict for {net xs} $taps {
        dict set centre $net [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    }

    # Shunts: buses with their shields, feeders, crossings of vss
    set shunt [dict create]
    set couplings {}
    set signal_buses {}
    foreach bus [dict get $record buses] {
        set net [dict get $bus net]
        if {$net eq "vss"} {
            continue
        }
        lappend signal_buses $bus
        set length [expr {[dict get $bus x2_um] - [dict get $bus x1_um]}]
        set width [expr {[dict get $bus y2_um] - [dict get $bus y1_um]}]
        set farad [expr {[spaq::wiring::ground_f metal3 $length $width] \
            + 2.0 * [spaq::wiring::sidewall_f metal3 $length $space_um]}]
        dict set shunt $net [expr {[dict exists $shunt $net] ? [dict get $shunt $net] + $farad : $farad}]
    }
    set series [dict create]
    foreach unit [dict get $record units] {
        set s [dict get $unit stage]
        set k [dict get $unit phase]
        set kind_unit [dict get $unit kind]
        set ohm 0.0
        foreach end {input output} {
            set attached [dict get $unit $end]
            set net [dict get $attached net]
            lassign [lindex [dict get $attached segments] 0] layer length width
            set y_from [dict get $attached from_um]
            set y_to [dict get $attached to_um]
            set y_bus [dict get $attached bus_y_um]
            set farad [spaq::wiring::ground_f $layer $length $width]
            dict set shunt $net [expr {[dict exists $shunt $net] ? [dict get $shunt $net] + $farad : $farad}]
            set ohm [expr {$ohm + [spaq::wiring::wire_ohm $layer [expr {$y_bus - $y_from}] $width] \
                + [spaq::wiring::vias_ohm [dict get $attached vias]] \
                + [spaq::wiring::wire_ohm metal3 \
                    [expr {[dict get $attached x_um] - [dict get $centre $net]}] \
                    [dict get $attached bus_width_um]]}]

            # Crossings of the other signal buses
            set x [dict get $attached x_um]
            foreach bus $signal_buses {
                if {[dict get $bus net] eq $net} {
                    continue
                }
                set y_mid [expr {([dict get $bus y1_um] + [dict get $bus y2_um]) / 2.0}]
                if {$y_mid > min($y_to, $y_from) && $y_mid < max($y_to, $y_from)
                        && $x > [dict get $bus x1_um] && $x < [dict get $bus x2_um]} {
                    set area [expr {$width * ([dict get $bus y2_um] - [dict get $bus y1_um])}]
                    lappend couplings [list [node $kind $net $stages] \
                        [node $kind [dict get $bus net] $stages] \
                        [spaq::wiring::crossing_f $layer metal3 $area]]
                }
            }
        }
        if {$kind_unit eq "c"} {
            set ohm [expr {$ohm + [spaq::wiring::vias_ohm $cap_bottom_stub] \
                + [spaq::wiring::wire_ohm {*}$cap_bottom_wire] \
                + [spaq::wiring::vias_ohm $cap_top_stub] \
                + [spaq::wiring::via_ohm via5 0.62 0.62] / $cap_top_cuts}]
            # Bottom plate to the substrate, on the input net
            set net [dict get $unit input net]
            set farad [spaq::wiring::ground_f metal5 $cap_side_um $cap_side_um]
            dict set shunt $net [expr {[dict get $shunt $net] + $farad}]
        }
        dict lappend series $s,$k,$kind_unit $ohm
    }

    # Per-branch means and node shunts
    set wiring [dict create shunts {} couplings $couplings]
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            foreach {kind_unit key} {r series_ohm c cap_series_ohm} {
                set values [dict get $series $s,$k,$kind_unit]
                dict set wiring $key $s $k [expr {[tcl::mathop::+ {*}$values] \
                    / double([llength $values]) / [llength $values]}]
            }
            dict set wiring across_f $s $k 0.0
        }
    }
    dict for {net farad} $shunt {
        set node [node $kind $net $stages]
        if {$node ne ""} {
            dict lappend wiring shunts [list $node $farad]
        }
    }
    return $wiring
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Carrier and AC band of a network. The RF band holds the wanted and the
# image band and at least the carrier plus and minus span_hz.
proc spaq::networks::carrier {kind design} {
    variable span_hz
    set lo_hz [dict get $design lo_hz]
    lassign [dict get $design if_band_hz] if_low_hz if_high_hz
    if {$kind eq "lo"} {
        return [list $lo_hz [list [expr {$lo_hz - $span_hz}] [expr {$lo_hz + $span_hz}]]]
    }
    set centre_hz [expr {$lo_hz + ($if_low_hz + $if_high_hz) / 2.0}]
    return [list $centre_hz [list [expr {min($lo_hz - $if_high_hz, $centre_hz - $span_hz)}] \
        [expr {max($lo_hz + $if_high_hz, $centre_hz + $span_hz)}]]]
}

# Poles spread geometrically from carrier / sqrt(1 + spread) to carrier *
# sqrt(1 + spread); one stage sits on the carrier
proc spaq::networks::place_poles {carrier_hz stages spread} {
    if {$stages == 1} {
        return [list $carrier_hz]
    }
    set low [expr {$carrier_hz / sqrt(1.0 + $spread)}]
    set ratio [expr {(1.0 + $spread) ** (1.0 / ($stages - 1))}]
    set poles {}
    for {set s 0} {$s < $stages} {incr s} {
        lappend poles [expr {$low * $ratio ** $s}]
    }
    return $poles
}

# Parallel units and cap count of one stage whose RC, with the wiring in
# series with its resistor, lies nearest its pole; fewer units on a tie
proc spaq::networks::snap_stage {pole_hz unit_ohm unit_f wire_ohm} {
    return [lindex [stage_options $pole_hz $unit_ohm $unit_f $wire_ohm] 0]
}

# Choices of one stage, {parallel caps}, whose RC with the wiring in series
# lies within 15 percent of the pole, the four nearest, fewer units first on
# a tie
proc spaq::networks::stage_options {pole_hz unit_ohm unit_f wire_ohm} {
    variable cap_counts
    variable parallel_max
    set options {}
    foreach caps $cap_counts {
        for {set p 1} {$p <= $parallel_max} {incr p} {
            set rc [expr {($unit_ohm / $p + $wire_ohm) * $caps * $unit_f}]
            set error [expr {2.0 * acos(-1) * $pole_hz * $rc - 1.0}]
            if {abs($error) <= 0.15} {
                lappend options [list [format %.9f [expr {abs($error)}]] [expr {$p + $caps}] $p $caps]
            }
        }
    }
    if {[llength $options] == 0} {
        fail [format "no rppd and unit_cmim_rf choice comes within 15 percent of a %.4g GHz pole" \
            [expr {$pole_hz / 1e9}]]
    }
    set options [lsort -real -index 0 [lsort -integer -index 1 $options]]
    return [lmap option [lrange $options 0 3] {lrange $option 2 3}]
}

# Every combination of one choice per stage
proc spaq::networks::combinations {options} {
    set result {{}}
    foreach choices $options {
        set next {}
        foreach partial $result {
            foreach choice $choices {
                lappend next [concat $partial [list $choice]]
            }
        }
        set result $next
    }
    return $result
}

# Network of a sizing at one corner, with wiring and base load
proc spaq::networks::network {sizing kind corner} {
    variable src_ohm
    set values [dict get $sizing corners $corner]
    set head_ohm [dict get $sizing ${kind}_rppd_head_ohm]
    set wiring [dict get $sizing ${kind}_wiring]
    set r {}
    set c {}
    foreach p [dict get $sizing ${kind}_r_parallel] n [dict get $sizing ${kind}_c_units] {
        lappend r [expr {([dict get $values rppd_ohm] + $head_ohm) / $p}]
        lappend c [expr {$n * [dict get $values cmim_rf_f]}]
    }
    set load {}
    foreach point [dict get $sizing ${kind}_load $corner] {
        lassign $point f g cap
        lappend load [list $f [expr {$g * [dict get $sizing ${kind}_bases]}] \
            [expr {$cap * [dict get $sizing ${kind}_bases]}]]
    }
    set network [spaq::quadrature::network $r $c $src_ohm $load]
    set branches [dict get $network branches]
    dict for {s row} [dict get $wiring series_ohm] {
        dict for {k ohm} $row {
            dict set branches $s $k r [expr {[dict get $branches $s $k r] + $ohm}]
            dict set branches $s $k rc [dict get $wiring cap_series_ohm $s $k]
        }
    }
    dict set network branches $branches
    dict set network shunts [dict get $wiring shunts]
    dict set network couplings [dict get $wiring couplings]
    return $network
}

proc spaq::networks::tile {kind parallel caps} {
    script $kind $parallel $caps {}
    return [record]
}

# Mean wiring resistance in series with a stage's resistor branches
proc spaq::networks::stage_wire {wiring stage} {
    set total 0.0
    for {set k 0} {$k < 4} {incr k} {
        set total [expr {$total + [dict get $wiring series_ohm $stage $k]}]
    }
    return [expr {$total / 4.0}]
}

# Sizes the network of kind for a design point. loads is the base
# admittance, corner -> list of {g_s c_f} per frequency of frequencies_hz.
proc spaq::networks::size_kind {kind design units loads frequencies_hz bases} {
    variable wiring_passes
    variable margin_db
    variable points
    set stages [dict get $design ${kind}_stages]
    lassign [carrier $kind $design] carrier_hz band_hz
    set poles [place_poles $carrier_hz $stages [dict get $design rc_spread]]
    set corners [dict get $units corners]
    set head_ohm [spaq::wiring::rppd_head_excess_ohm [dict get $units parameters rppd_rqrc]]
    set unit_ohm [expr {[dict get $corners typical rppd_ohm] + $head_ohm}]
    set unit_f [dict get $corners typical cmim_rf_f]

    # Snap, tile and estimate until the choice holds
    set wire [lrepeat $stages 0.0]
    set choice {}
    for {set pass 0} {$pass < $wiring_passes} {incr pass} {
        set next {}
        foreach pole_hz $poles ohm $wire {
            lappend next [snap_stage $pole_hz $unit_ohm $unit_f $ohm]
        }
        set record [tile $kind [lmap stage $next {lindex $stage 0}] [lmap stage $next {lindex $stage 1}]]
        set wiring [estimate $kind $record $stages]
        set wire {}
        for {set s 1} {$s <= $stages} {incr s} {
            lappend wire [stage_wire $wiring $s]
        }
        if {$next eq $choice} {
            break
        }
        set choice $next
    }

    set load [dict create]
    dict for {corner values} $loads {
        dict set load $corner [lmap f $frequencies_hz point $values {list $f {*}$point}]
    }
    set base [dict create corners $corners \
        ${kind}_stages $stages ${kind}_carrier_hz $carrier_hz ${kind}_band_hz $band_hz \
        ${kind}_ideal_pole_hz $poles ${kind}_rppd_head_ohm $head_ohm ${kind}_load $load \
        ${kind}_bases $bases ${kind}_row_db [dict get $units ${kind}_row_db]]

    # Whole units put each RC product some percent off its pole, and the
    # corners move it by about 20 percent. Of the choices near each pole,
    # the set whose predicted floor over the corners is highest wins.
    set options {}
    foreach pole_hz $poles ohm $wire {
        lappend options [stage_options $pole_hz $unit_ohm $unit_f $ohm]
    }
    set coarse [spaq::polyphase::linear_points 11 {*}$band_hz]
    set best {}
    foreach combination [combinations $options] {
        set parallel [lmap stage $combination {lindex $stage 0}]
        set caps [lmap stage $combination {lindex $stage 1}]
        set record [tile $kind $parallel $caps]
        set trial [dict merge $base [dict create ${kind}_r_parallel $parallel ${kind}_c_units $caps \
            ${kind}_wiring [estimate $kind $record $stages]]]
        set floor Inf
        foreach corner {typical slow_hot fast_cold} {
            set floor [expr {min($floor, [dict get [spaq::quadrature::sweep \
                [network $trial $kind $corner] $coarse] seq_rej_min_db])}]
        }
        set count [expr {[tcl::mathop::+ {*}$parallel] + [tcl::mathop::+ {*}$caps]}]
        if {$best eq "" || $floor > [lindex $best 0] + 0.01
                || (abs($floor - [lindex $best 0]) <= 0.01 && $count < [lindex $best 1])} {
            set best [list $floor $count $trial $record]
        }
    }
    lassign $best - - sizing record
    set parallel [dict get $sizing ${kind}_r_parallel]
    set caps [dict get $sizing ${kind}_c_units]
    set wiring [dict get $sizing ${kind}_wiring]

    # Poles as built, wiring included, at the typical corner
    set built {}
    for {set s 1} {$s <= $stages} {incr s} {
        set p [lindex $parallel $s-1]
        set rc [expr {($unit_ohm / $p + [stage_wire $wiring $s]) * [lindex $caps $s-1] * $unit_f}]
        lappend built [expr {1.0 / (2.0 * acos(-1) * $rc)}]
    }
    dict set sizing ${kind}_pole_hz $built
    set outline [dict get $record outline]
    dict set sizing ${kind}_area_um2 [expr {([lindex $outline 2] - [lindex $outline 0]) \
        * ([lindex $outline 3] - [lindex $outline 1])}]

    # Prediction at every corner
    set sweep [spaq::polyphase::linear_points $points {*}$band_hz]
    set predicted {}
    set misses {}
    foreach corner {typical slow_hot fast_cold} {
        set figures [spaq::quadrature::sweep [network $sizing $kind $corner] $sweep]
        lappend predicted [dict get $figures seq_rej_min_db]
        dict set sizing ${kind}_figures $corner $figures
        set floor [expr {[dict get $units ${kind}_row_db] + $margin_db}]
        if {[dict get $figures seq_rej_min_db] < $floor} {
            lappend misses [format "%s %.2f dB" $corner [dict get $figures seq_rej_min_db]]
        }
    }
    dict set sizing ${kind}_seq_pred_db $predicted
    if {[llength $misses] > 0} {
        fail [format "the %s network keeps under %.1f dB of sequence rejection (row %.1f dB and %.1f dB margin): %s" \
            $kind [expr {[dict get $units ${kind}_row_db] + $margin_db}] \
            [dict get $units ${kind}_row_db] $margin_db [join $misses ", "]]
    }
    return $sizing
}

# Both networks. The base load is simulated once per corner at the sweep
# points of each network, in folder.
proc spaq::networks::size {design units folder} {
    variable points
    set corners [dict create]
    dict for {name values} [dict get $units corners] {
        dict set corners $name [dict create hbt [dict get $values hbt] temp_c [dict get $values temp_c]]
    }
    set sizing [dict create]
    foreach kind {rf lo} {
        lassign [carrier $kind $design] - band_hz
        set frequencies [spaq::polyphase::linear_points $points {*}$band_hz]
        set loads [spaq::bases::admittance $kind $corners $frequencies [file join $folder $kind]]
        set bases [dict get $spaq::bases::devices $kind bases_per_net]
        set sizing [dict merge $sizing [size_kind $kind $design $units $loads $frequencies $bases]]
    }
    dict set sizing sign_rule [sign_rule $sizing $design]
    return $sizing
}

# ------------------------------------------------------------------------------
# Sign rule on the sized networks
# ------------------------------------------------------------------------------

# Sign rule figures at each corner, worst over seven IF offsets across the
# band: the largest wanted error, the highest image and the crossed-LO case
proc spaq::networks::sign_rule {sizing design} {
    set lo_hz [dict get $design lo_hz]
    lassign [dict get $design if_band_hz] low_hz high_hz
    set result [dict create]
    foreach corner {typical slow_hot fast_cold} {
        set rf [network $sizing rf $corner]
        set lo_network [network $sizing lo $corner]
        set lo [spaq::quadrature::iq $lo_network $lo_hz]
        set crossed [list [lindex $lo 1] [lindex $lo 0]]
        set wanted 0.0
        set image -Inf
        set crossed_gain -Inf
        set crossed_irr {}
        foreach offset_hz [spaq::polyphase::linear_points 7 $low_hz $high_hz] {
            set upper [spaq::quadrature::iq $rf [expr {$lo_hz + $offset_hz}]]
            set lower [spaq::quadrature::iq $rf [expr {$lo_hz - $offset_hz}]]
            set figures [spaq::quadrature::rule $upper $lower $lo]
            if {abs([dict get $figures wanted_db]) > abs($wanted)} {
                set wanted [dict get $figures wanted_db]
            }
            set image [expr {max($image, [dict get $figures image_db])}]
            set swapped [spaq::quadrature::rule $upper $lower $crossed]
            set crossed_gain [expr {max($crossed_gain, [dict get $swapped wanted_db])}]
            lappend crossed_irr [dict get $swapped irr_db]
        }
        dict set result $corner [dict create wanted_db $wanted image_db $image \
            crossed_gain_db $crossed_gain crossed_irr_db $crossed_irr]
    }
    return $result
}

# ------------------------------------------------------------------------------
# sizing.tcl rows
# ------------------------------------------------------------------------------

# Rows of the networks for spaq::sizing::write, lists with stage 1 or the
# typical corner first
proc spaq::networks::rows {sizing} {
    set rows {}
    foreach kind {rf lo} title {"RF quadrature network" "LO quadrature network"} {
        set stages [dict get $sizing ${kind}_stages]
        set wiring [dict get $sizing ${kind}_wiring]
        set carrier_hz [dict get $sizing ${kind}_carrier_hz]
        set loads {}
        foreach corner {typical slow_hot fast_cold} {
            set points [dict get $sizing ${kind}_load $corner]
            set middle [lindex $points [expr {[llength $points] / 2}]]
            lappend loads [lrange $middle 1 2]
        }
        set figures [dict create]
        foreach corner {typical slow_hot fast_cold} {
            dict for {key value} [dict get $sizing ${kind}_figures $corner] {
                dict lappend figures $key $value
            }
        }
        lappend rows \
            title  $title \
            value  [list ${kind}_stages          $stages] \
            value  [list ${kind}_carrier_hz      $carrier_hz] \
            value  [list ${kind}_band_hz         [dict get $sizing ${kind}_band_hz]] \
            value  [list ${kind}_ideal_pole_hz   [dict get $sizing ${kind}_ideal_pole_hz]] \
            note   "Poles as built, wiring in series with the resistors included" \
            value  [list ${kind}_pole_hz         [dict get $sizing ${kind}_pole_hz]] \
            value  [list ${kind}_r_parallel      [dict get $sizing ${kind}_r_parallel]] \
            value  [list ${kind}_c_units         [dict get $sizing ${kind}_c_units]] \
            value  [list ${kind}_area_um2        [dict get $sizing ${kind}_area_um2]] \
            note   "Per stage, phases i_p q_p i_n q_n" \
            nested [list ${kind}_wire_series_ohm [spaq::sizing::wiring_rows $wiring series_ohm $stages]] \
            nested [list ${kind}_wire_cap_ohm    [spaq::sizing::wiring_rows $wiring cap_series_ohm $stages]] \
            note   "One base, {g_s c_f} at the band centre, [dict get $sizing ${kind}_bases] on each phase net" \
            nested [list ${kind}_base_load       $loads] \
            value  [list ${kind}_row_db          [dict get $sizing ${kind}_row_db]] \
            value  [list ${kind}_seq_pred_db     [dict get $figures seq_rej_min_db]] \
            value  [list ${kind}_phase_pred_deg  [dict get $figures phase_qi_deg]] \
            value  [list ${kind}_phase_error_pred_deg [dict get $figures phase_error_max_deg]] \
            value  [list ${kind}_amplitude_pred_db [dict get $figures amplitude_error_max_db]] \
            value  [list ${kind}_gain_pred_db    [dict get $figures gain_db]]
    }
    set rule [dict get $sizing sign_rule]
    lappend rows title "Sign rule of the complex mixer" \
        note "Worst of seven IF offsets, against twice the mix_ii product" \
        value [list sign_wanted_db       [lmap corner {typical slow_hot fast_cold} {dict get $rule $corner wanted_db}]] \
        value [list sign_image_db        [lmap corner {typical slow_hot fast_cold} {dict get $rule $corner image_db}]] \
        note "LO I and Q crossed" \
        value [list sign_crossed_gain_db [lmap corner {typical slow_hot fast_cold} {dict get $rule $corner crossed_gain_db}]]
    return $rows
}

# ------------------------------------------------------------------------------
# Layout scripts
# ------------------------------------------------------------------------------

# Writes layout/rf_polyphase.tcl and layout/lo_polyphase.tcl under outdir,
# with the cells folder relative to the layout folder
proc spaq::networks::write {sizing cells outdir} {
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

# ==============================================================================
# network_estimate.tcl   Wiring estimate of the RF and LO networks
# ==============================================================================

namespace eval spaq::network_estimate {}

proc spaq::network_estimate::fail {message} {
    return -code error -errorcode {SPAQ NETWORKS} $message
}

# ------------------------------------------------------------------------------
# Wiring estimate
# ------------------------------------------------------------------------------

# Node {stage k} of a net, with stage 0 the inputs; "" for vss
proc spaq::network_estimate::node {kind net stages} {
    if {$net eq "vss"} {
        return ""
    }
    for {set s 0} {$s <= $stages} {incr s} {
        set k [lsearch -exact [spaq::network_tiling::stage_nets $kind $s $stages] $net]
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
proc spaq::network_estimate::estimate {kind record stages} {
    namespace upvar ::spaq::network_tiling cap_bottom_stub cap_bottom_stub cap_bottom_wire cap_bottom_wire \
        cap_top_stub cap_top_stub cap_top_cuts cap_top_cuts cap_side_um cap_side_um \
        shield_width_um shield_width_um space_um space_um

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
        set farad [expr {[spaq::if_estimate::ground_f metal3 $length $width] \
            + 2.0 * [spaq::if_estimate::sidewall_f metal3 $length $space_um]}]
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
            set farad [spaq::if_estimate::ground_f $layer $length $width]
            dict set shunt $net [expr {[dict exists $shunt $net] ? [dict get $shunt $net] + $farad : $farad}]
            set ohm [expr {$ohm + [spaq::if_estimate::wire_ohm $layer [expr {$y_bus - $y_from}] $width] \
                + [spaq::if_estimate::vias_ohm [dict get $attached vias]] \
                + [spaq::if_estimate::wire_ohm metal3 \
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
                        [spaq::if_estimate::crossing_f $layer metal3 $area]]
                }
            }
        }
        if {$kind_unit eq "c"} {
            set ohm [expr {$ohm + [spaq::if_estimate::vias_ohm $cap_bottom_stub] \
                + [spaq::if_estimate::wire_ohm {*}$cap_bottom_wire] \
                + [spaq::if_estimate::vias_ohm $cap_top_stub] \
                + [spaq::if_estimate::via_ohm via5 0.62 0.62] / $cap_top_cuts}]
            # Bottom plate to the substrate, on the input net
            set net [dict get $unit input net]
            set farad [spaq::if_estimate::ground_f metal5 $cap_side_um $cap_side_um]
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


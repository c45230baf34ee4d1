# ==============================================================================
# network_estimate.tcl   Wiring estimate of the RF and LO networks
# ==============================================================================

namespace eval spaq::network_estimate {}

# ------------------------------------------------------------------------------
# Wiring estimate
# ------------------------------------------------------------------------------

# Shunts and per-branch series resistance of a tiled network. The record
# holds one quadrant, and every phase has its wiring by the quarter turn.
# A bar that feeds p units from one end acts as a third of its resistance.
# Couplings between phases are cyclic and equal, and act alike on both
# sequences, so none is listed.
proc spaq::network_estimate::estimate {record stages} {
    namespace upvar ::spaq::network_tiling cap_bottom_stub cap_bottom_stub cap_bottom_wire cap_bottom_wire \
        cap_top_stub cap_top_stub cap_top_cuts cap_top_cuts cap_side_um cap_side_um wire_um wire_um

    # Shunts of each net of the quadrant
    set shunt [dict create]
    foreach segment [dict get $record segments] {
        lassign $segment net layer length width
        dict set shunt $net [expr {([dict exists $shunt $net] ? [dict get $shunt $net] : 0.0) \
            + [spaq::if_estimate::ground_f $layer $length $width]}]
    }

    # Series resistance of each stage's branches
    set series [dict create]
    foreach unit [dict get $record units] {
        set s [dict get $unit stage]
        if {[dict get $unit kind] eq "r"} {
            set bar [spaq::if_estimate::wire_ohm metal2 [dict get $unit bar_um] [dict get $unit height_um]]
            set ohm [expr {2.0 * $bar / 3.0 + 2.0 * [spaq::if_estimate::via_ohm via2 0.66 0.7]}]
            if {$s == 1} {
                foreach segment [dict get $record segments] {
                    lassign $segment net layer length width
                    if {$net eq {0 0} && $layer in {metal2 metal3} && $width >= $wire_um - 1e-9} {
                        set ohm [expr {$ohm + [spaq::if_estimate::wire_ohm $layer $length $width]}]
                    }
                }
                set ohm [expr {$ohm + [spaq::if_estimate::via_ohm via2 0.6 1.3] \
                    + [spaq::if_estimate::via_ohm via3 0.6 1.3]}]
            }
            dict set series $s r $ohm
        } else {
            set caps [dict get $unit caps]
            set ohm [expr {[spaq::if_estimate::wire_ohm metal4 [dict get $unit stub_um] 2.2] \
                + [spaq::if_estimate::vias_ohm $cap_bottom_stub] \
                + [spaq::if_estimate::wire_ohm {*}$cap_bottom_wire] \
                + ([spaq::if_estimate::wire_ohm metal3 [dict get $unit riser_um] 1.4] \
                    + [spaq::if_estimate::via_ohm via3 1.2 1.0] \
                    + [spaq::if_estimate::vias_ohm $cap_top_stub] \
                    + [spaq::if_estimate::via_ohm via5 0.62 0.62] / $cap_top_cuts) / $caps}]
            dict set series $s c $ohm

            # Bottom plates to the substrate, on the input before
            set net [list [expr {$s - 1}] -1]
            dict set shunt $net [expr {([dict exists $shunt $net] ? [dict get $shunt $net] : 0.0) \
                + $caps * [spaq::if_estimate::ground_f metal5 $cap_side_um $cap_side_um]}]
        }
    }

    # Every phase by the quarter turn
    set wiring [dict create shunts {} couplings {}]
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            dict set wiring series_ohm $s $k [dict get $series $s r]
            dict set wiring cap_series_ohm $s $k [dict get $series $s c]
            dict set wiring across_f $s $k 0.0
        }
    }
    dict for {name farad} $shunt {
        lassign $name stage offset
        for {set k 0} {$k < 4} {incr k} {
            dict lappend wiring shunts [list [list $stage [expr {($k + $offset + 4) % 4}]] $farad]
        }
    }
    return $wiring
}

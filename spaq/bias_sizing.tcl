# ==============================================================================
# bias_sizing.tcl   Bias network and buffer collector resistors
# ==============================================================================

namespace eval spaq::bias_sizing {
    # Unit current and counts of spaq::multiplier_sizing
    namespace upvar ::spaq::multiplier_sizing \
        unit_a            unit_a \
        ref_units         ref_units \
        buffer_sink_units buffer_sink_units \
        ob_cells          ob_cells \
        load_series       load_series \
        load_parallel     load_parallel

    # Levels aimed at, typical corner
    variable tail_target_v   0.63
    variable quad_vce_v      1.20
    variable fb_vce_v        1.10
    variable ob_vce_v        1.00
    variable cm_current_a    1.0e-4
}

proc spaq::bias_sizing::nearest_count {value} {
    return [expr {max(1, int(round($value)))}]
}

# String of whole units for a resistance, as {series parallel}: the fewest
# units within 5 percent of it, else the nearest, with at most four
# strings in parallel
proc spaq::bias_sizing::string_for {target_ohm unit_ohm} {
    set best {}
    for {set parallel 1} {$parallel <= 4} {incr parallel} {
        set series [nearest_count [expr {$target_ohm * $parallel / $unit_ohm}]]
        set error [expr {abs($unit_ohm * $series / $parallel / $target_ohm - 1.0)}]
        set key [list [expr {$error > 0.05}] [expr {$error > 0.05 ? $error : $series * $parallel}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 2 0]
                || ([lindex $key 0] == [lindex $best 2 0] && [lindex $key 1] < [lindex $best 2 1])} {
            set best [list $series $parallel $key]
        }
    }
    return [lrange $best 0 1]
}

proc spaq::bias_sizing::bias_network {sizing table unit_ohm vdd} {
    variable unit_a
    variable ref_units
    variable tail_target_v
    variable quad_vce_v
    variable fb_vce_v
    variable ob_vce_v
    variable cm_current_a
    variable buffer_sink_units
    variable ob_cells
    variable load_series
    variable load_parallel
    set tail_a [expr {[dict get $sizing mult_tail_units] * $unit_a}]
    set degeneration_ohm [spaq::headroom::degeneration_ohm $sizing $unit_ohm]

    # Reference string for ref_units diodes at the unit current
    set vgs [spaq::devices::diode_vgs $table $unit_a]
    set ref_series [nearest_count [expr {($vdd - $vgs) / ($ref_units * $unit_a * $unit_ohm)}]]

    # RF common mode: one Vbe of the pair and its degeneration above the
    # tail level aimed at
    set pair_vbe [spaq::devices::vbe $table [expr {$tail_a / 4.0}]]
    set rf_cm_v [expr {$tail_target_v + $pair_vbe + $tail_a / 2.0 * $degeneration_ohm}]
    set diode_vbe [spaq::devices::vbe $table [expr {$cm_current_a / 2.0}]]
    set bottom [nearest_count [expr {($rf_cm_v - $diode_vbe) / ($cm_current_a * $unit_ohm)}]]
    set top [nearest_count [expr {($vdd - $rf_cm_v) / ($cm_current_a * $unit_ohm)}]]

    # LO common mode: quad Vce aimed at below the loaded collector, then
    # the follower's Vbe up to the replica node
    set load_ohm [expr {$unit_ohm * $load_series / $load_parallel}]
    set load_v [expr {$vdd - $tail_a * $load_ohm}]
    set quad_vbe [spaq::devices::vbe $table [expr {$tail_a / 4.0}]]
    set lo_cm_v [expr {$load_v - $quad_vce_v + $quad_vbe}]
    set follower_vbe [spaq::devices::vbe $table [expr {$unit_a / 2.0}]]
    set rep_series [nearest_count [expr {($vdd - $lo_cm_v - $follower_vbe) / ($unit_a * $unit_ohm)}]]

    # Feeds of at least feed_min_ohm at the lowest rppd corner, set later
    # Collector resistors of the buffers
    set fb_a [expr {$buffer_sink_units * $unit_a}]
    set fb_emitter_v [expr {$load_v - [spaq::devices::vbe $table $fb_a]}]
    lassign [string_for [expr {($vdd - $fb_emitter_v - $fb_vce_v) / $fb_a}] $unit_ohm] fb_series fb_parallel
    set ob_side_a [expr {$ob_cells * $fb_a}]
    set ob_emitter_v [expr {$fb_emitter_v - [spaq::devices::vbe $table $fb_a]}]
    lassign [string_for [expr {($vdd - $ob_emitter_v - $ob_vce_v) / $ob_side_a}] $unit_ohm] ob_series ob_parallel

    return [dict create \
        bias_ref_series $ref_series bias_ref_units $ref_units \
        bias_cm_top_series $top bias_cm_bottom_series $bottom \
        bias_rep_series $rep_series bias_rep_units 1 bias_lo_units 1 \
        load_series $load_series load_parallel $load_parallel \
        buffer_sink_units $buffer_sink_units ob_cells $ob_cells \
        fb_collector_series $fb_series fb_collector_parallel $fb_parallel \
        ob_collector_series $ob_series ob_collector_parallel $ob_parallel]
}

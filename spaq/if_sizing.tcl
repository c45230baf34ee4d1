# ==============================================================================
# if_sizing.tcl   IF filter pole placement and unit snapping
# ==============================================================================

namespace eval spaq::if_sizing {
    # Pole search
    variable band_points      121
    variable search_steps     24
    variable search_step      0.1

    # Stage counts tried for the remedy of a refused floor
    variable stages_max       12

    # Snapping and impedance level
    variable r_first_ohm      1000.0
    variable r_growth         1.5
    variable level_step       1.5
    variable level_count      7
    variable string_units_max 48

    # Strings are polished towards half this RC error. The error is printed
    # but gates no level, because the predicted floor already holds it.
    variable rc_tolerance     0.02
    variable snap_window      0.01
    variable cap_steps        0.15
    variable wiring_passes    4

    # Share of the chip's MIM limit (rule MIM.gR) held for the IF filter;
    # the rest is for the 5 GHz networks and the LNA's coupling caps
    variable mim_limit_um2    174800.0
    variable mim_share_um2    160000.0
    variable mim_unit_um2     400.0
    variable margin_db        2.0

    # Capacitor units of one phase per row, the filter's arrangements that
    # the floorplan compares
    variable arrangements     {2 3 4 5}

    # Buffers around the filter
    variable beta             200.0
    variable thermal_v        0.025865
    variable first_buffer_a   0.4e-3
    variable gilbert_load_ohm 600.0
    variable output_buffer_a  0.75e-3
    variable output_side_ohm  500.0
    variable output_buffer_f  100e-15

    variable pi               3.14159265358979323846
}

# ------------------------------------------------------------------------------
# Ideal filter
# ------------------------------------------------------------------------------

# Unloaded product formula at one frequency, poles summed in ascending order
# so that the result does not depend on the order of the list
proc spaq::if_sizing::product_irr_db {poles_hz frequency_hz} {
    set total 0.0
    foreach pole_hz [lsort -real $poles_hz] {
        set x [expr {$frequency_hz / $pole_hz}]
        set below [expr {abs(1.0 - $x)}]
        if {$below < 1e-12} {
            return 400.0
        }
        set total [expr {$total + 20.0 * log10((1.0 + $x) / $below)}]
    }
    return $total
}

# RC product scales that the pole placement covers
proc spaq::if_sizing::spread_scales {spread} {
    return [list [expr {1.0 - $spread}] 1.0 [expr {1.0 + $spread}]]
}

# Lowest product-formula image rejection across the band at each RC scale.
# A scale a moves every pole to pole/a, which is the same as moving the
# frequency to a f. shares gives, for each pole from the lowest, the parts
# of its R and C that follow the corner; the wiring's part does not.
proc spaq::if_sizing::ideal_floor_db {poles_hz band_hz spread {shares {}}} {
    variable band_points
    lassign $band_hz lower_hz upper_hz
    set sorted [lsort -real $poles_hz]
    set floor Inf
    foreach scale [spread_scales $spread] {
        set root [expr {sqrt($scale)}]
        set stage_scales {}
        for {set k 0} {$k < [llength $sorted]} {incr k} {
            if {[llength $shares] > $k} {
                lassign [lindex $shares $k] r_share c_share
                lappend stage_scales [expr {(1.0 + ($root - 1.0) * $r_share) \
                    * (1.0 + ($root - 1.0) * $c_share)}]
            } else {
                lappend stage_scales $scale
            }
        }
        for {set i 0} {$i < $band_points} {incr i} {
            set frequency_hz [expr {$lower_hz + ($upper_hz - $lower_hz) * $i / ($band_points - 1.0)}]
            set total 0.0
            foreach pole_hz $sorted stage_scale $stage_scales {
                set x [expr {$frequency_hz * $stage_scale / $pole_hz}]
                set below [expr {abs(1.0 - $x)}]
                if {$below < 1e-12} {
                    set total [expr {$total + 400.0}]
                } else {
                    set total [expr {$total + 20.0 * log10((1.0 + $x) / $below)}]
                }
            }
            if {$total < $floor} {
                set floor $total
            }
        }
    }
    return $floor
}

# ------------------------------------------------------------------------------
# Pole placement
# ------------------------------------------------------------------------------

# Geometric placement across the band widened by the RC spread
proc spaq::if_sizing::place_poles {band_hz stages spread} {
    lassign $band_hz lower_hz upper_hz
    set low_hz  [expr {$lower_hz * (1.0 - $spread)}]
    set high_hz [expr {$upper_hz * (1.0 + $spread)}]
    if {$stages == 1} {
        return [list [expr {sqrt($low_hz * $high_hz)}]]
    }
    set poles {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend poles [expr {$low_hz * pow($high_hz / $low_hz, double($k) / ($stages - 1))}]
    }
    return $poles
}

# Candidate moves of the search: each pole alone, all poles together, and
# the spread of the poles about their geometric centre
proc spaq::if_sizing::candidates {poles step} {
    set count [llength $poles]
    set moves {}
    foreach direction {-1 1} {
        set factor [expr {exp($direction * $step)}]
        for {set k 0} {$k < $count} {incr k} {
            set moved $poles
            lset moved $k [expr {[lindex $poles $k] * $factor}]
            lappend moves [lsort -real $moved]
        }
        set moved {}
        foreach pole_hz $poles {
            lappend moved [expr {$pole_hz * $factor}]
        }
        lappend moves [lsort -real $moved]
        if {$count > 1} {
            set centre 0.0
            foreach pole_hz $poles {
                set centre [expr {$centre + log($pole_hz) / $count}]
            }
            set moved {}
            foreach pole_hz $poles {
                lappend moved [expr {exp($centre + (log($pole_hz) - $centre) * $factor)}]
            }
            lappend moves [lsort -real $moved]
        }
    }
    return $moves
}

# Ordering of candidate lists on a tie, element by element
proc spaq::if_sizing::compare_lists {first second} {
    foreach a $first b $second {
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

# Bounded pattern search that maximises the ideal floor. Each step takes the
# best of every candidate move, or halves the step when none improves. The
# candidates are visited from the low or the high end, and a tie goes to the
# lower list, so the result does not depend on either order.
proc spaq::if_sizing::refine_poles {poles_hz band_hz spread {from low} {shares {}}} {
    variable search_steps
    variable search_step
    set current [lsort -real $poles_hz]
    set value [ideal_floor_db $current $band_hz $spread $shares]
    set step $search_step
    for {set i 0} {$i < $search_steps} {incr i} {
        set moves [candidates $current $step]
        if {$from eq "high"} {
            set moves [lreverse $moves]
        }
        set best ""
        set best_value $value
        foreach move $moves {
            set candidate [ideal_floor_db $move $band_hz $spread $shares]
            if {$candidate > $best_value ||
                ($best ne "" && $candidate == $best_value && [compare_lists $move $best] < 0)} {
                set best $move
                set best_value $candidate
            }
        }
        if {$best eq ""} {
            set step [expr {$step / 2.0}]
        } else {
            set current $best
            set value $best_value
        }
    }
    return $current
}

# Fewest stages from first up whose searched ideal poles reach floor_db,
# or none up to stages_max
proc spaq::if_sizing::stages_reaching {band_hz spread floor_db first {from low}} {
    variable stages_max
    for {set stages $first} {$stages <= $stages_max} {incr stages} {
        set start [place_poles $band_hz $stages $spread]
        if {$from eq "high"} {
            set start [lreverse $start]
        }
        set poles [refine_poles $start $band_hz $spread $from]
        if {[ideal_floor_db $poles $band_hz $spread] >= $floor_db} {
            return $stages
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Snapping
# ------------------------------------------------------------------------------

# Strings of p parallel by s series units, s p no more than the unit limit
proc spaq::if_sizing::string_choices {} {
    variable string_units_max
    set choices {}
    for {set series 1} {$series <= $string_units_max} {incr series} {
        for {set parallel 1} {$series * $parallel <= $string_units_max} {incr parallel} {
            lappend choices [list $series $parallel]
        }
    }
    return $choices
}

# Capacitor count and string of one stage as {units series parallel}.
# Every count near the nominal one is tried with every string, and its RC
# product taken with the capacitance across the branch and the wiring of
# one string, which the strings in parallel share. Among the pairs within
# the snap window the count nearest the nominal wins, then the string of
# fewest units; else the least RC error. Ties go the same way whatever the
# order of the choices.
proc spaq::if_sizing::snap_stage {pole_hz nominal unit_ohm unit_f across_f string_ohm \
        {parallel_only 0} {choices {}} {per_row ""}} {
    variable pi
    variable cap_steps
    variable snap_window
    if {[llength $choices] == 0} {
        set choices [string_choices]
    }
    if {$per_row eq ""} {
        set per_row $spaq::if_tiling::caps_per_row
    }
    set best ""
    set steps [expr {max(2, round($cap_steps * $nominal))}]
    for {set units [expr {max(1, $nominal - $steps)}]} {$units <= $nominal + $steps} {incr units} {
        # A prime count of eight or more would tile one group a row
        if {$units >= 8 && [spaq::if_tiling::row_length $units $per_row] == 1} {
            continue
        }
        set c [expr {$units * $unit_f + $across_f}]
        foreach string $choices {
            lassign $string series parallel
            if {$parallel_only && $parallel != $parallel_only} {
                continue
            }
            set r [expr {($unit_ohm * $series + $string_ohm) / $parallel}]
            set error [expr {abs(log(2.0 * $pi * $pole_hz * $r * $c))}]
            set size [list [expr {abs($units - $nominal)}] [expr {$series * $parallel}]]
            if {$error <= $snap_window} {
                set key [list 0 {*}$size $error $units $series]
            } else {
                set key [list 1 $error {*}$size $units $series]
            }
            if {$best eq "" || [compare_lists $key $best_key] < 0} {
                set best [list $units $series $parallel]
                set best_key $key
            }
        }
    }
    if {$best eq ""} {
        fail "no string of [llength $choices] choices serves a pole of $pole_hz Hz"
    }
    return $best
}

# Whole number of unit capacitors, at least one
proc spaq::if_sizing::snap_capacitor {target_f unit_f} {
    set units [expr {round($target_f / $unit_f)}]
    if {$units < 1} {
        set units 1
    }
    return $units
}

# ------------------------------------------------------------------------------
# Source and load of the filter
# ------------------------------------------------------------------------------

# First buffer output. The emitter follower at 0.4 mA gives Vt/Ic = 64.7 ohm
# and reflects the 600 ohm Gilbert load over beta + 1 (3.0 ohm), 67.6 ohm.
proc spaq::if_sizing::source_ohm {} {
    variable beta
    variable thermal_v
    variable first_buffer_a
    variable gilbert_load_ohm
    return [expr {$thermal_v / $first_buffer_a + $gilbert_load_ohm / ($beta + 1.0)}]
}

# Output buffer input. The follower at 0.75 mA into 500 ohm per side shows
# (beta + 1)(Vt/Ic + 500 ohm), 107 kohm. Its base-collector and bootstrapped
# base-emitter capacitance with the joined output bus are taken as 100 fF.
proc spaq::if_sizing::load_ohm {} {
    variable beta
    variable thermal_v
    variable output_buffer_a
    variable output_side_ohm
    return [expr {($beta + 1.0) * ($thermal_v / $output_buffer_a + $output_side_ohm)}]
}

proc spaq::if_sizing::load_f {} {
    variable output_buffer_f
    return $output_buffer_f
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Nodal network of a sizing at one corner's unit values, with the wiring
# estimate where the sizing has one. Wire resistance and the capacitance
# of wires do not follow the corner.
proc spaq::if_sizing::network {sizing corner {errors {}}} {
    set unit_ohm [dict get $sizing corners $corner rppd_ohm]
    if {[dict exists $sizing if_rppd_head_ohm]} {
        set unit_ohm [expr {$unit_ohm + [dict get $sizing if_rppd_head_ohm]}]
    }
    set unit_f [dict get $sizing corners $corner cmim_f]
    set r_ohm {}
    set c_f {}
    foreach series [dict get $sizing if_r_series] parallel [dict get $sizing if_r_parallel] \
            units [dict get $sizing if_c_units] {
        lappend r_ohm [expr {$unit_ohm * $series / $parallel}]
        lappend c_f [expr {$unit_f * $units}]
    }
    set network [spaq::polyphase::network $r_ohm $c_f [dict get $sizing if_src_ohm] \
        [dict get $sizing if_load_ohm] [dict get $sizing if_load_f] $errors]
    if {[dict exists $sizing top_if_line_ohm]} {
        dict set network src_extra_ohm [dict get $sizing top_if_line_ohm]
    }
    if {[dict exists $sizing if_wiring] && [dict size [dict get $sizing if_wiring]] > 0} {
        set wiring [dict get $sizing if_wiring]
        set branches [dict get $network branches]
        dict for {s phases} $branches {
            dict for {k values} $phases {
                dict set branches $s $k r [expr {[dict get $values r] \
                    + [dict get $wiring series_ohm $s $k]}]
                dict set branches $s $k c [expr {[dict get $values c] \
                    + [dict get $wiring across_f $s $k]}]
                dict set branches $s $k rc [dict get $wiring cap_series_ohm $s $k]
            }
        }
        dict set network branches $branches
        set network [spaq::polyphase::with_parasitics $network \
            [dict get $wiring shunts] [dict get $wiring couplings]]
    }
    return $network
}

# Lowest predicted image rejection over the band at each corner
proc spaq::if_sizing::predicted_floors {sizing} {
    set band [spaq::polyphase::linear_points 61 {*}[dict get $sizing if_band_hz]]
    return [lmap corner {typical slow_hot fast_cold} {
        lindex [spaq::polyphase::irr_min [network $sizing $corner] $band] 0
    }]
}

proc spaq::if_sizing::fail {message} {
    return -code error -errorcode {SPAQ SIZING} $message
}

# Mean over the four phases of a per-branch wiring figure of one stage
proc spaq::if_sizing::stage_mean {wiring key stage} {
    if {$wiring eq ""} {
        return 0.0
    }
    set total 0.0
    for {set k 0} {$k < 4} {incr k} {
        set total [expr {$total + [dict get $wiring $key $stage $k]}]
    }
    return [expr {$total / 4.0}]
}

# Units and strings of every stage at one impedance level. Each capacitor is
# snapped to whole units, then each resistor string is chosen for the rest
# of the pole's R once the wire resistance in series with it is taken off.
proc spaq::if_sizing::snap {poles_hz r_first unit_ohm unit_f wiring {previous {}} {keep_parallel 0} \
        {per_row ""}} {
    variable pi
    variable r_growth
    set stages {}
    set stage_ohm $r_first
    set stage 1
    foreach pole_hz $poles_hz {
        set nominal [snap_capacitor [expr {1.0 / (2.0 * $pi * $pole_hz * $stage_ohm)}] $unit_f]
        set across [stage_mean $wiring across_f $stage]

        # The wiring of one string, shared by the strings in parallel
        set string_ohm 0.0
        if {[llength $previous] >= $stage} {
            set string_ohm [expr {[stage_mean $wiring series_ohm $stage] \
                * [lindex $previous $stage-1 2]}]
        }

        set parallel_only 0
        if {$keep_parallel} {
            set parallel_only [lindex $previous $stage-1 2]
        }
        set best [snap_stage $pole_hz $nominal $unit_ohm $unit_f $across $string_ohm $parallel_only {} \
            $per_row]
        lappend stages $best
        set stage_ohm [expr {$stage_ohm * $r_growth}]
        incr stage
    }
    return $stages
}

# Sizing dict of snapped stages, before wiring
proc spaq::if_sizing::assemble {base stages unit_ohm unit_f} {
    variable pi
    set sizing $base
    foreach key {if_pole_hz if_c_units if_r_series if_r_parallel if_r_ohm if_c_f} {
        dict set sizing $key {}
    }
    foreach stage $stages {
        lassign $stage units series parallel
        set r [expr {$unit_ohm * $series / $parallel}]
        set c [expr {$units * $unit_f}]
        dict lappend sizing if_c_units $units
        dict lappend sizing if_r_series $series
        dict lappend sizing if_r_parallel $parallel
        dict lappend sizing if_r_ohm $r
        dict lappend sizing if_c_f $c
    }
    return $sizing
}

# Tiles a sizing and estimates its wiring. Returns {wiring record}.
proc spaq::if_sizing::tile {sizing units} {
    spaq::if_tiling::if_script $sizing {cells}
    set record [spaq::if_tiling::record]
    set wiring [spaq::if_estimate::estimate $record [dict get $sizing if_stages] \
        [expr {[dict get $units corners typical rppd_ohm] + [dict get $sizing if_rppd_head_ohm]}]]
    return [list $wiring $record]
}

# Filter figures of a tiled sizing: MIM area with dummies, layout area and
# the snapped poles with wiring
proc spaq::if_sizing::figures {sizing record wiring unit_ohm unit_f} {
    variable pi
    variable mim_unit_um2
    set cells [llength [dict get $record caps]]
    set dummies 0
    foreach count [dict get $record cap_dummies] {
        incr dummies $count
    }
    lassign [dict get $record outline] x1 y1 x2 y2
    return [dict create if_mim_um2 [expr {($cells + $dummies) * $mim_unit_um2}] \
        if_area_um2 [expr {($x2 - $x1) * ($y2 - $y1)}] \
        if_pole_hz [figures_poles $sizing $wiring $unit_ohm $unit_f]]
}

# Poles of the snapped stages with the wiring's mean over the phases
proc spaq::if_sizing::figures_poles {sizing wiring unit_ohm unit_f} {
    variable pi
    set poles {}
    set stage 1
    foreach series [dict get $sizing if_r_series] parallel [dict get $sizing if_r_parallel] \
            units [dict get $sizing if_c_units] {
        set r [expr {$unit_ohm * $series / $parallel + [stage_mean $wiring series_ohm $stage]}]
        set c [expr {$unit_f * $units + [stage_mean $wiring across_f $stage]}]
        lappend poles [expr {1.0 / (2.0 * $pi * $r * $c)}]
        incr stage
    }
    return $poles
}

# Size the IF filter of a design point with the unit values of each corner.
# The impedance level is raised from r_first_ohm in steps of level_step,
# from level first, until the filter fits its MIM share and the predicted
# floor clears the row by margin_db at every corner. Each row of capacitors
# holds per_row units of a phase, or the tiler's default.
proc spaq::if_sizing::size {design units {from low} {first 0} {per_row ""}} {
    variable r_first_ohm
    variable level_step
    variable level_count
    variable wiring_passes
    variable mim_share_um2
    variable rc_tolerance
    variable margin_db
    variable stages_max
    if {$per_row eq ""} {
        set per_row $spaq::if_tiling::caps_per_row
    }
    set band [dict get $design if_band_hz]
    set stages [dict get $design if_stages]
    set spread [dict get $design rc_spread]
    set corners [dict get $units corners]
    foreach corner {typical slow_hot fast_cold} {
        if {![dict exists $corners $corner]} {
            error "unit values have no corner $corner"
        }
    }
    set row_db [dict get $units if_row_db]

    # The extracted rppd unit carries its head contacts, less the share
    # that the kit's model drops under postsim
    set head_ohm [spaq::if_estimate::rppd_head_excess_ohm [dict get $units parameters rppd_rqrc]]
    set unit_ohm [expr {[dict get $corners typical rppd_ohm] + $head_ohm}]
    set unit_f [dict get $corners typical cmim_f]

    # Ideal poles
    set start [place_poles $band $stages $spread]
    if {$from eq "high"} {
        set start [lreverse $start]
    }
    set ideal [refine_poles $start $band $spread $from]
    set base [dict create corners $corners if_stages $stages if_band_hz $band \
        if_src_ohm [source_ohm] if_load_ohm [load_ohm] if_load_f [load_f] if_row_db $row_db \
        if_rppd_head_ohm $head_ohm if_caps_per_row $per_row]

    set shortfalls {}
    for {set level $first} {$level < $level_count} {incr level} {
        set r_first [expr {$r_first_ohm * pow($level_step, $level)}]

        # Snap, tile and estimate until the strings no longer change. The
        # poles are searched again with the parts of R and C that the
        # wiring keeps fixed over the corners.
        set stages_list [snap $ideal $r_first $unit_ohm $unit_f "" {} 0 $per_row]
        set sizing [assemble $base $stages_list $unit_ohm $unit_f]
        lassign [tile $sizing $units] wiring record
        set shares [wiring_shares $sizing $wiring $unit_ohm $unit_f]
        set poles [refine_poles $ideal $band $spread $from $shares]

        # A string choice changes its own wiring, so the passes may cycle.
        # Of the tiled candidates, the one whose own wiring leaves the
        # least RC error wins.
        set candidates {}
        set tried {}
        for {set pass 0} {$pass < $wiring_passes} {incr pass} {
            set stages_list [snap $poles $r_first $unit_ohm $unit_f $wiring $stages_list 0 $per_row]
            if {$stages_list in $tried} {
                break
            }
            lappend tried $stages_list
            set sizing [assemble $base $stages_list $unit_ohm $unit_f]
            lassign [tile $sizing $units] wiring record
            set error [rc_error $sizing $wiring $poles $unit_ohm $unit_f]
            lappend candidates [list $error $pass $sizing $wiring $record]
        }
        lassign [lindex [lsort -real -index 0 $candidates] 0] error pass sizing wiring record

        # Polish with the strings in parallel kept, which keeps their wiring
        for {set pass 0} {$pass < $wiring_passes && $error > $rc_tolerance / 2.0} {incr pass} {
            set stages_list [lmap count [dict get $sizing if_c_units] series [dict get $sizing if_r_series] \
                parallel [dict get $sizing if_r_parallel] {list $count $series $parallel}]
            set next [snap $poles $r_first $unit_ohm $unit_f $wiring $stages_list 1 $per_row]
            if {$next eq $stages_list} {
                break
            }
            set trial [assemble $base $next $unit_ohm $unit_f]
            lassign [tile $trial $units] trial_wiring trial_record
            set trial_error [rc_error $trial $trial_wiring $poles $unit_ohm $unit_f]
            if {$trial_error >= $error} {
                break
            }
            set sizing $trial
            set wiring $trial_wiring
            set record $trial_record
            set error $trial_error
        }
        dict set sizing if_ideal_pole_hz $poles
        dict set sizing if_ideal_floor_db [ideal_floor_db $poles $band $spread \
            [wiring_shares $sizing $wiring $unit_ohm $unit_f]]
        dict set sizing if_wiring $wiring
        dict set sizing if_level $level
        dict set sizing if_buses [bus_table $record]
        set sizing [dict merge $sizing [figures $sizing $record $wiring $unit_ohm $unit_f]]

        # Checks of this level
        set misses {}
        set mim [dict get $sizing if_mim_um2]
        if {$mim > $mim_share_um2} {
            lappend misses [format "MIM area %.0f um2 over its share of %.0f um2" $mim $mim_share_um2]
        }
        set predicted [predicted_floors $sizing]
        dict set sizing if_irr_pred_db $predicted
        set floor [tcl::mathfunc::min {*}$predicted]
        if {$floor < $row_db + $margin_db} {
            lappend misses [format "predicted floor %.2f dB under %.1f dB (row %.1f dB and %.1f dB margin)" \
                $floor [expr {$row_db + $margin_db}] $row_db $margin_db]
        }
        if {[llength $misses] == 0} {
            dict set sizing if_lower_levels $shortfalls
            return $sizing
        }
        lappend shortfalls [format "level %d (%.0f ohm): %s" $level $r_first [join $misses ", "]]
    }
    set message "no impedance level of the IF filter serves: [join $shortfalls {; }]"

    # Stage count that bounds the floor
    set asked_db [expr {$row_db + $margin_db}]
    set ideal_db [ideal_floor_db $ideal $band $spread]
    if {$ideal_db < $asked_db} {
        set reaching [stages_reaching $band $spread $asked_db [expr {$stages + 1}] $from]
        if {$reaching eq ""} {
            set remedy "no count up to $stages_max stages would reach"
        } else {
            set remedy "$reaching stages would reach"
        }
        append message [format ". The stage count bounds the floor, as the ideal poles of if_stages %d\
            over the band widened by rc_spread %.2f reach %.2f dB, and %s %.1f dB" \
            $stages $spread $ideal_db $remedy $asked_db]
    }
    fail $message
}

# RC error of each stage, wiring included: the built RC product over the
# searched pole's, less one
proc spaq::if_sizing::stage_errors {sizing} {
    return [lmap pole_hz [dict get $sizing if_pole_hz] target_hz [dict get $sizing if_ideal_pole_hz] {
        expr {$target_hz / $pole_hz - 1.0}
    }]
}

# Largest error of a stage's RC product, wiring included, against its pole
proc spaq::if_sizing::rc_error {sizing wiring poles_hz unit_ohm unit_f} {
    set worst 0.0
    foreach pole_hz [figures_poles $sizing $wiring $unit_ohm $unit_f] target_hz $poles_hz {
        set worst [expr {max($worst, abs($target_hz / $pole_hz - 1.0))}]
    }
    return $worst
}

# Parts of each stage's R and C, lowest pole first, that follow the corner
proc spaq::if_sizing::wiring_shares {sizing wiring unit_ohm unit_f} {
    set shares {}
    set stage 1
    foreach series [dict get $sizing if_r_series] parallel [dict get $sizing if_r_parallel] \
            units [dict get $sizing if_c_units] {
        set r [expr {$unit_ohm * $series / $parallel}]
        set c [expr {$unit_f * $units}]
        lappend shares [list [expr {$r / ($r + [stage_mean $wiring series_ohm $stage])}] \
            [expr {$c / ($c + [stage_mean $wiring across_f $stage])}]]
        incr stage
    }
    return $shares
}

# Buses of a tiled filter as {net layer width_um length_um}, one per bus,
# with each net's trunk last
proc spaq::if_sizing::bus_table {record} {
    set table {}
    foreach bus [dict get $record buses] {
        if {[dict get $bus net] eq "vss"} {
            continue
        }
        lappend table [list [dict get $bus net] [dict get $bus layer] \
            [expr {[dict get $bus y2_um] - [dict get $bus y1_um]}] \
            [expr {[dict get $bus x2_um] - [dict get $bus x1_um]}]]
    }
    foreach trunk [dict get $record trunks] {
        lappend table [list [dict get $trunk net] [dict get $trunk layer] \
            [expr {[dict get $trunk x2_um] - [dict get $trunk x1_um]}] \
            [expr {[dict get $trunk y2_um] - [dict get $trunk y1_um]}]]
    }
    return $table
}

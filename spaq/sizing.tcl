# ==============================================================================
# sizing.tcl   IF filter pole placement and unit snapping
# ==============================================================================

namespace eval spaq::sizing {
    # Pole search
    variable band_points      121
    variable search_steps     24
    variable search_step      0.1

    # Snapping
    variable r_first_ohm      1000.0
    variable r_growth         1.5
    variable string_units_max 24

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
proc spaq::sizing::product_irr_db {poles_hz frequency_hz} {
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
proc spaq::sizing::spread_scales {spread} {
    return [list [expr {1.0 - $spread}] 1.0 [expr {1.0 + $spread}]]
}

# Lowest product-formula image rejection across the band at each RC scale.
# A scale a moves every pole to pole/a, which is the same as moving the
# frequency to a f.
proc spaq::sizing::ideal_floor_db {poles_hz band_hz spread} {
    variable band_points
    lassign $band_hz lower_hz upper_hz
    set sorted [lsort -real $poles_hz]
    set floor Inf
    foreach scale [spread_scales $spread] {
        for {set i 0} {$i < $band_points} {incr i} {
            set frequency_hz [expr {($lower_hz + ($upper_hz - $lower_hz) * $i / ($band_points - 1.0)) \
                * $scale}]
            set total 0.0
            foreach pole_hz $sorted {
                set x [expr {$frequency_hz / $pole_hz}]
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
proc spaq::sizing::place_poles {band_hz stages spread} {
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
proc spaq::sizing::candidates {poles step} {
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
proc spaq::sizing::compare_lists {first second} {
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
proc spaq::sizing::refine_poles {poles_hz band_hz spread {from low}} {
    variable search_steps
    variable search_step
    set current [lsort -real $poles_hz]
    set value [ideal_floor_db $current $band_hz $spread]
    set step $search_step
    for {set i 0} {$i < $search_steps} {incr i} {
        set moves [candidates $current $step]
        if {$from eq "high"} {
            set moves [lreverse $moves]
        }
        set best ""
        set best_value $value
        foreach move $moves {
            set candidate [ideal_floor_db $move $band_hz $spread]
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

# ------------------------------------------------------------------------------
# Snapping
# ------------------------------------------------------------------------------

# Strings of p parallel by s series units, s p no more than the unit limit
proc spaq::sizing::string_choices {} {
    variable string_units_max
    set choices {}
    for {set series 1} {$series <= $string_units_max} {incr series} {
        for {set parallel 1} {$series * $parallel <= $string_units_max} {incr parallel} {
            lappend choices [list $series $parallel]
        }
    }
    return $choices
}

# Nearest string to a target on a log scale. On a tie the string of fewer
# units wins, then the one of fewer series units, whatever the order of
# the choices.
proc spaq::sizing::snap_resistor {target_ohm unit_ohm {choices {}}} {
    if {[llength $choices] == 0} {
        set choices [string_choices]
    }
    set best ""
    foreach choice $choices {
        lassign $choice series parallel
        set distance [expr {abs(log($unit_ohm * $series / $parallel / $target_ohm))}]
        set key [list $distance [expr {$series * $parallel}] $series]
        if {$best eq "" || [compare_lists $key $best_key] < 0} {
            set best $choice
            set best_key $key
        }
    }
    return $best
}

# Whole number of unit capacitors, at least one
proc spaq::sizing::snap_capacitor {target_f unit_f} {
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
proc spaq::sizing::source_ohm {} {
    variable beta
    variable thermal_v
    variable first_buffer_a
    variable gilbert_load_ohm
    return [expr {$thermal_v / $first_buffer_a + $gilbert_load_ohm / ($beta + 1.0)}]
}

# Output buffer input. The follower at 0.75 mA into 500 ohm per side shows
# (beta + 1)(Vt/Ic + 500 ohm), 107 kohm. Its base-collector and bootstrapped
# base-emitter capacitance with the joined output bus are taken as 100 fF.
proc spaq::sizing::load_ohm {} {
    variable beta
    variable thermal_v
    variable output_buffer_a
    variable output_side_ohm
    return [expr {($beta + 1.0) * ($thermal_v / $output_buffer_a + $output_side_ohm)}]
}

proc spaq::sizing::load_f {} {
    variable output_buffer_f
    return $output_buffer_f
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Nodal network of a sizing at one corner's unit values
proc spaq::sizing::network {sizing corner {errors {}}} {
    set unit_ohm [dict get $sizing corners $corner rppd_ohm]
    set unit_f [dict get $sizing corners $corner cmim_f]
    set r_ohm {}
    set c_f {}
    foreach series [dict get $sizing if_r_series] parallel [dict get $sizing if_r_parallel] \
            units [dict get $sizing if_c_units] {
        lappend r_ohm [expr {$unit_ohm * $series / $parallel}]
        lappend c_f [expr {$unit_f * $units}]
    }
    return [spaq::polyphase::network $r_ohm $c_f [dict get $sizing if_src_ohm] \
        [dict get $sizing if_load_ohm] [dict get $sizing if_load_f] $errors]
}

# Size the IF filter of a design point with the unit values of each corner
proc spaq::sizing::size {design units {from low}} {
    variable pi
    variable r_first_ohm
    variable r_growth
    set band [dict get $design if_band_hz]
    set stages [dict get $design if_stages]
    set spread [dict get $design rc_spread]
    set corners [dict get $units corners]
    foreach corner {typical slow_hot fast_cold} {
        if {![dict exists $corners $corner]} {
            error "unit values have no corner $corner"
        }
    }
    set unit_ohm [dict get $corners typical rppd_ohm]
    set unit_f [dict get $corners typical cmim_f]

    # Ideal poles
    set start [place_poles $band $stages $spread]
    if {$from eq "high"} {
        set start [lreverse $start]
    }
    set ideal [refine_poles $start $band $spread $from]

    # Snapped stages, lowest pole first
    set sizing [dict create corners $corners if_stages $stages if_band_hz $band \
        if_ideal_pole_hz $ideal if_ideal_floor_db [ideal_floor_db $ideal $band $spread]]
    foreach key {if_pole_hz if_c_units if_r_series if_r_parallel if_r_ohm if_c_f} {
        dict set sizing $key {}
    }
    set stage_ohm $r_first_ohm
    foreach pole_hz $ideal {
        set units [snap_capacitor [expr {1.0 / (2.0 * $pi * $pole_hz * $stage_ohm)}] $unit_f]
        set c [expr {$units * $unit_f}]
        lassign [snap_resistor [expr {1.0 / (2.0 * $pi * $pole_hz * $c)}] $unit_ohm] series parallel
        set r [expr {$unit_ohm * $series / $parallel}]
        dict lappend sizing if_c_units $units
        dict lappend sizing if_r_series $series
        dict lappend sizing if_r_parallel $parallel
        dict lappend sizing if_r_ohm $r
        dict lappend sizing if_c_f $c
        dict lappend sizing if_pole_hz [expr {1.0 / (2.0 * $pi * $r * $c)}]
        set stage_ohm [expr {$stage_ohm * $r_growth}]
    }
    dict set sizing if_src_ohm [source_ohm]
    dict set sizing if_load_ohm [load_ohm]
    dict set sizing if_load_f [load_f]

    # Predictions at the bench points
    set points [spaq::polyphase::linear_points 61 {*}$band]
    set predicted {}
    foreach corner {typical slow_hot fast_cold} {
        lappend predicted [lindex [spaq::polyphase::irr_min [network $sizing $corner] $points] 0]
    }
    dict set sizing if_irr_pred_db $predicted
    return $sizing
}

# ------------------------------------------------------------------------------
# sizing.tcl
# ------------------------------------------------------------------------------

proc spaq::sizing::format_values {values} {
    set words {}
    foreach value $values {
        if {[string is integer -strict $value]} {
            lappend words $value
        } else {
            lappend words [spaq::units::plain $value]
        }
    }
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return "{[join $words]}"
}

# Write the sizing as set commands, lists with stage 1 or the typical
# corner first. A row is a ruled title, a note or a value.
proc spaq::sizing::write {sizing name file} {
    set corners [dict get $sizing corners]
    set rc_scale {}
    foreach corner {typical slow_hot fast_cold} {
        lappend rc_scale [dict get $corners $corner rc_scale]
    }
    set rows [list \
        title "Unit values" \
        value [list unit_rppd_ohm  [dict get $corners typical rppd_ohm]] \
        value [list unit_cmim_f    [dict get $corners typical cmim_f]] \
        value [list rc_scale       $rc_scale] \
        title "IF filter" \
        value [list if_stages      [dict get $sizing if_stages]] \
        value [list if_band_hz     [dict get $sizing if_band_hz]] \
        value [list if_pole_hz     [dict get $sizing if_pole_hz]] \
        value [list if_c_units     [dict get $sizing if_c_units]] \
        value [list if_r_series    [dict get $sizing if_r_series]] \
        value [list if_r_parallel  [dict get $sizing if_r_parallel]] \
        value [list if_r_ohm       [dict get $sizing if_r_ohm]] \
        value [list if_c_f         [dict get $sizing if_c_f]] \
        title "Source and load" \
        note  "First buffer, Vt/0.4 mA plus 600 ohm over beta + 1" \
        value [list if_src_ohm     [dict get $sizing if_src_ohm]] \
        note  "Output buffer, (beta + 1)(Vt/0.75 mA + 500 ohm) and 100 fF" \
        value [list if_load_ohm    [dict get $sizing if_load_ohm]] \
        value [list if_load_f      [dict get $sizing if_load_f]] \
        title "Prediction" \
        value [list if_irr_pred_db [dict get $sizing if_irr_pred_db]] \
    ]
    set rule [string repeat - 78]
    set lines [list "# [string repeat = 78]" \
        "# sizing.tcl   Sizing of $name, generated by spaq generate" \
        "# [string repeat = 78]"]
    foreach {kind row} $rows {
        switch -- $kind {
            title {
                lappend lines "" "# $rule" "# $row" "# $rule" ""
            }
            note {
                lappend lines "# $row"
            }
            value {
                lassign $row key value
                lappend lines [format "set %-15s %s" $key [format_values $value]]
            }
        }
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a sizing.tcl back as a dict, in the same restricted reader as the
# design points
proc spaq::sizing::load {file} {
    if {![file readable $file]} {
        return -code error -errorcode {SPAQ SIZING} "sizing $file not found, run spaq generate first"
    }
    set values [spaq::design::evaluate $file]
    foreach key {unit_rppd_ohm unit_cmim_f rc_scale if_stages if_band_hz if_pole_hz
                 if_c_units if_r_series if_r_parallel if_r_ohm if_c_f if_src_ohm
                 if_load_ohm if_load_f if_irr_pred_db} {
        if {![dict exists $values $key]} {
            return -code error -errorcode {SPAQ SIZING} "$file has no $key"
        }
    }
    return $values
}

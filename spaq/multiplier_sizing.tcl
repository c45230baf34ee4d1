# ==============================================================================
# multiplier_sizing.tcl   Multiplier and headroom sizing, gain estimates
# ==============================================================================

namespace eval spaq::multiplier_sizing {
    # Unit currents and fixed counts of the leaf cells
    variable unit_a          1.0e-4
    variable ref_units       3
    variable pair_devices    2
    variable emitter_max_a   0.5e-3
    variable buffer_sink_units 4
    variable ob_cells        2
    variable load_series     2
    variable load_parallel   2
    variable deg_parallel_max 16
    variable tail_units_max  40
    variable feed_min_ohm    2000.0

    # Budget margins, dB
    variable margin_db       3.0

    # Drive and port values of the specification's definitions
    variable lo_available_v  0.316228
    variable source_ohm      50.0
    variable if_load_ohm     1000.0
    variable boltzmann_over_q 8.617333e-5
    variable corners_order   {typical slow_hot fast_cold}
}

proc spaq::multiplier_sizing::fail {message} {
    return -code error -errorcode {SPAQ MULTIPLIER} $message
}

proc spaq::multiplier_sizing::thermal_v {temp_c} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp_c + 273.15)}]
}

proc spaq::multiplier_sizing::dbm {peak_v} {
    variable source_ohm
    return [expr {10.0 * log10($peak_v * $peak_v / (2.0 * $source_ohm) / 1e-3)}]
}

# ------------------------------------------------------------------------------
# Gain and linearity estimates
# ------------------------------------------------------------------------------

# Conversion factor of a commutating pair driven by x cos(wt) in units of
# 2 Vt: half the fundamental of tanh(x cos), 2/pi for a square wave
proc spaq::multiplier_sizing::switching {x} {
    set points 720
    set sum 0.0
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i < $points} {incr i} {
        set angle [expr {2.0 * $pi * ($i + 0.5) / $points}]
        set sum [expr {$sum + tanh($x * cos($angle)) * cos($angle)}]
    }
    return [expr {$sum / $points}]
}

# Lowest wanted gain of the IF filter over its band, joined output against
# one phase's amplitude
proc spaq::multiplier_sizing::if_gain {sizing corner} {
    set network [spaq::if_sizing::network $sizing $corner]
    set lowest Inf
    foreach frequency_hz [spaq::polyphase::linear_points 31 {*}[dict get $sizing if_band_hz]] {
        lassign [lindex [spaq::polyphase::response $network $frequency_hz] 0] re im
        set lowest [expr {min($lowest, hypot($re, $im))}]
    }
    return $lowest
}

# Estimates at the typical corner for a tail current and a degeneration.
# The RF network gives each pair a base voltage of rf_gain times the
# available voltage, the LO network sets the quad's drive.
proc spaq::multiplier_sizing::estimates {context tail_a degeneration_ohm} {
    variable lo_available_v
    variable if_load_ohm
    set vt [dict get $context vt]
    set tail_a [expr {$tail_a * [dict get $context scale]}]
    set degeneration_ohm [expr {$degeneration_ohm * [dict get $context load_ohm] \
        / [dict get $context typical_load_ohm]}]
    set rf_gain [dict get $context rf_gain]
    set load_ohm [dict get $context load_ohm]

    # Emitter resistance of a pair side and the switching voltage of a
    # quad device, from the kit's Vbe table where the context holds it:
    # the model's series resistances add about a third to Vt/Ic
    set intrinsic_re [expr {$vt / ($tail_a / 2.0)}]
    set side_re $intrinsic_re
    set switch_v $vt
    if {[dict exists $context table]} {
        set device_a [expr {$tail_a / 4.0}]
        set device_re [spaq::devices::slope [dict get $context table] $device_a]
        set side_re [expr {$device_re / 2.0}]
        set switch_v [expr {$device_re * $device_a}]
    }

    set x [expr {[dict get $context lo_gain] * $lo_available_v / (2.0 * $switch_v)}]
    set factor [switching $x]
    set multiplier [expr {$factor * $load_ohm / ($side_re + $degeneration_ohm)}]

    # Output buffer into half the load, each side at its sink current
    set ob_re [expr {$vt / [dict get $context ob_side_a]}]
    set buffer [expr {$if_load_ohm / 2.0 / ($if_load_ohm / 2.0 + $ob_re)}]
    set gain [expr {$rf_gain * $multiplier * [dict get $context if_gain] * $buffer}]

    # Pair cubic with its degeneration, then the first buffer's cut-off at
    # its sink current into about half the filter's first resistor
    set loop [expr {($degeneration_ohm + $side_re - $intrinsic_re) / $intrinsic_re}]
    set iip3_v [expr {4.0 * $vt * pow(1.0 + $loop, 1.5) / $rf_gain}]
    set pair_p1db_v [expr {$iip3_v * pow(10.0, -9.64 / 20.0)}]
    set cutoff_v [expr {[dict get $context fb_sink_a] * [dict get $context if_input_ohm] \
        / ($multiplier * $rf_gain)}]
    return [dict create \
        gain_db        [expr {20.0 * log10($gain)}] \
        iip3_dbm       [dbm $iip3_v] \
        pair_p1db_dbm  [dbm $pair_p1db_v] \
        cutoff_p1db_dbm [dbm $cutoff_v] \
        p1db_dbm       [dbm [expr {min($pair_p1db_v, $cutoff_v)}]] \
        switching      $factor \
        multiplier_gain_db [expr {20.0 * log10(2.0 * $multiplier)}]]
}

# ------------------------------------------------------------------------------
# Step 4: tail current and degeneration
# ------------------------------------------------------------------------------

# Smallest tail (in hv_mirror units) that meets the gain target, with the
# smallest degeneration that meets the IIP3 target, both with their margin.
# The current of the rest of the chip is fixed_a.
proc spaq::multiplier_sizing::choose_tail {design contexts unit_ohm fixed_a} {
    variable unit_a
    variable margin_db
    variable deg_parallel_max
    variable tail_units_max
    set gain_target [expr {[dict get $design gain_db] + $margin_db}]
    set iip3_target [expr {[dict get $design iip3_dbm] + $margin_db}]
    set budget_a [expr {[dict get $design current_ma] * 1e-3}]

    set last {}
    for {set units 1} {$units <= $tail_units_max} {incr units} {
        set tail_a [expr {$units * $unit_a}]
        if {$fixed_a + 4.0 * $tail_a > $budget_a} {
            break
        }
        set chosen {}
        foreach parallel [degeneration_options] {
            set ohm [expr {$parallel == 0 ? 0.0 : $unit_ohm / $parallel}]
            set worst [worst $contexts $tail_a $ohm]
            set chosen [list $parallel $worst]
            if {[dict get $worst iip3_dbm] >= $iip3_target} {
                break
            }
        }
        lassign $chosen parallel worst
        set last [list $units $parallel $worst]
        if {[dict get $worst iip3_dbm] >= $iip3_target && [dict get $worst gain_db] >= $gain_target} {
            return [dict create mult_tail_units $units mult_deg_parallel $parallel worst $worst]
        }
    }
    if {$last eq ""} {
        fail [format "the current budget of %.3g mA leaves no tail current" [dict get $design current_ma]]
    }
    lassign $last units parallel figures

    # Every target missed at the last tail, with the figure reached
    set misses {}
    foreach {key name unit} {gain_db gain dB iip3_dbm IIP3 dBm} {
        set asked [expr {[dict get $design $key] + $margin_db}]
        set reached [dict get $figures $key]
        if {$reached < $asked} {
            lappend misses [format "%s %.2f %s reached at %s against %.2f %s asked (%.1f %s and %.0f dB margin)" \
                $name $reached $unit [dict get $figures ${key}_corner] $asked $unit [dict get $design $key] \
                $unit $margin_db]
        }
    }
    set degeneration [expr {$parallel == 0 ? "no degeneration"
        : [format "%.1f ohm degeneration" [expr {$unit_ohm / $parallel}]]}]
    fail [format "within %.3g mA the multiplier does not meet its targets at its largest tail of %.2f mA with %s: %s" \
        [dict get $design current_ma] [expr {$units * $unit_a * 1e3}] $degeneration [join $misses " and "]]
}

# Degeneration choices from the least resistance up: none, then strings of
# one unit each in parallel
proc spaq::multiplier_sizing::degeneration_options {} {
    variable deg_parallel_max
    set options {0}
    for {set parallel $deg_parallel_max} {$parallel >= 1} {incr parallel -1} {
        lappend options $parallel
    }
    return $options
}

# Lowest of each estimate over the corners' contexts, with its corner
proc spaq::multiplier_sizing::worst {contexts tail_a degeneration_ohm} {
    set worst [dict create]
    dict for {corner context} $contexts {
        dict for {key value} [estimates $context $tail_a $degeneration_ohm] {
            if {![dict exists $worst $key] || $value < [dict get $worst $key]} {
                dict set worst $key $value
                dict set worst ${key}_corner $corner
            }
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Steps 4 to 7
# ------------------------------------------------------------------------------

# Context of the estimates at one corner: network gains, loads, the
# filter's gain and the corner's unit current against the typical one
proc spaq::multiplier_sizing::context {sizing units tables corner vdd} {
    variable load_series
    variable load_parallel
    variable buffer_sink_units
    variable ob_cells
    variable unit_a
    set corners [dict get $units corners]
    set unit_ohm [dict get $corners $corner rppd_ohm]
    set rf [dict get $sizing rf_figures $corner gain_db]
    set lo [dict get $sizing lo_figures $corner gain_db]
    set scale [expr {[reference_a $tables $corners $corner $vdd] \
        / [reference_a $tables $corners typical $vdd]}]
    return [dict create \
        table         [dict get $tables $corner] \
        vt            [thermal_v [dict get $corners $corner temp_c]] \
        scale         $scale \
        rf_gain       [expr {pow(10.0, $rf / 20.0)}] \
        lo_gain       [expr {pow(10.0, $lo / 20.0)}] \
        load_ohm      [expr {$unit_ohm * $load_series / $load_parallel}] \
        if_gain       [if_gain $sizing $corner] \
        if_input_ohm  [expr {[lindex [dict get $sizing if_r_ohm] 0] / 2.0 \
            * $unit_ohm / [dict get $corners typical rppd_ohm]}] \
        fb_sink_a     [expr {$buffer_sink_units * $unit_a * $scale}] \
        ob_side_a     [expr {$ob_cells * $buffer_sink_units * $unit_a * $scale}]]
}

# Reference current at a corner, for a reference string sized at the
# typical corner: vdd less one diode's Vgs across the string
proc spaq::multiplier_sizing::reference_a {tables corners corner vdd} {
    variable unit_a
    variable ref_units
    set typical [dict get $tables typical]
    set ohm [expr {($vdd - [spaq::devices::diode_vgs $typical $unit_a]) / ($ref_units * $unit_a)}]
    set ohm [expr {$ohm * [dict get $corners $corner rppd_ohm] / [dict get $corners typical rppd_ohm]}]
    set vgs [spaq::headroom::bisect [list spaq::headroom::reference_gap [dict get $tables $corner] \
        $ref_units $ohm $vdd] 0.6 1.55 "the reference"]
    return [expr {($vdd - $vgs) / $ohm}]
}

# Steps 5 to 7 for a tail: devices, bias and the levels at every corner.
# Returns the result and the headroom's failures.
proc spaq::multiplier_sizing::operate {design units result tables} {
    variable unit_a
    variable pair_devices
    variable emitter_max_a
    variable feed_min_ohm
    variable corners_order
    set corners [dict get $units corners]
    set vdd [dict get $design vdd]
    set unit_ohm [dict get $corners typical rppd_ohm]
    set table [dict get $tables typical]

    # Step 5: devices per pair side and per quad device
    set tail_a [expr {[dict get $result mult_tail_units] * $unit_a}]
    set needed [expr {int(ceil($tail_a / 2.0 / $emitter_max_a - 1e-9))}]
    if {$needed > $pair_devices} {
        fail [format "a pair side of %.2f mA needs %d npn13G2 at %.1f mA per emitter, hbt_pair holds %d" \
            [expr {$tail_a / 2e-3}] $needed [expr {$emitter_max_a * 1e3}] $pair_devices]
    }
    if {$tail_a / 4.0 > $emitter_max_a} {
        fail [format "a quad device carries %.2f mA at balance, over %.1f mA per emitter" \
            [expr {$tail_a / 4e-3}] [expr {$emitter_max_a * 1e3}]]
    }
    dict set result mult_pair_devices $pair_devices

    # Step 6
    set result [dict merge $result [spaq::bias_sizing::bias_network $result $table $unit_ohm $vdd]]
    set lowest_ohm Inf
    foreach corner $corners_order {
        set lowest_ohm [expr {min($lowest_ohm, [dict get $corners $corner rppd_ohm])}]
    }
    dict set result bias_feed_series [expr {int(ceil($feed_min_ohm / $lowest_ohm))}]

    # Step 7
    set messages {}
    set points [dict create]
    foreach corner $corners_order {
        set point [spaq::headroom::levels $result [dict get $tables $corner] \
            [dict get $corners $corner rppd_ohm] $vdd]
        dict set points $corner $point
        lappend messages {*}[spaq::headroom::failures $corner $point]
        set idd_ma [expr {[dict get $point currents idd] * 1e3}]
        if {$idd_ma > [dict get $design current_ma]} {
            lappend messages [format "supply current %.2f mA at %s, over %.3g mA" \
                $idd_ma $corner [dict get $design current_ma]]
        }
    }
    dict set result levels $points
    return [list $result $messages]
}

# Sizing steps 4 to 7 on a sizing that holds the IF filter and both
# networks. tables maps each corner to its device tables.
proc spaq::multiplier_sizing::size {design units sizing tables} {
    variable unit_a
    variable corners_order
    variable buffer_sink_units
    set corners [dict get $units corners]
    set vdd [dict get $design vdd]
    set unit_ohm [dict get $corners typical rppd_ohm]
    set contexts [dict create]
    foreach corner $corners_order {
        set context [context $sizing $units $tables $corner $vdd]
        dict set context typical_load_ohm [expr {$unit_ohm * $spaq::multiplier_sizing::load_series \
            / $spaq::multiplier_sizing::load_parallel}]
        dict set contexts $corner $context
    }

    # Step 4, with the rest of the chip at its typical share: bias about
    # five units, replica and follower one each, buffers their sinks
    set fixed_a [expr {(5 + 2 + 4 * $buffer_sink_units + 2 * $spaq::multiplier_sizing::ob_cells \
        * $buffer_sink_units) * $unit_a}]
    set step4 [choose_tail $design $contexts $unit_ohm $fixed_a]

    # Steps 5 to 7 from the tail of step 4 up. A smaller tail leaves a
    # smaller load drop, which raises the LO quad's Vce, so the first tail
    # whose levels hold wins.
    set tried {}
    set messages [list "no tail within [dict get $design current_ma] mA"]
    for {set tail_units [dict get $step4 mult_tail_units]} {$tail_units <= $spaq::multiplier_sizing::tail_units_max} \
            {incr tail_units} {
        if {$fixed_a + 4.0 * $tail_units * $unit_a > [dict get $design current_ma] * 1e-3} {
            break
        }
        set result [dict create mult_tail_units $tail_units \
            mult_deg_parallel [dict get $step4 mult_deg_parallel] \
            if_chain_ohm [tcl::mathop::+ {*}[dict get $sizing if_r_ohm]]]

        # A level that no operating point reaches ends the search
        if {[catch {operate $design $units $result $tables} outcome options]} {
            if {[llength $tried] == 0 || [lindex [dict get $options -errorcode] 0] ne "SPAQ"} {
                return -options $options $outcome
            }
            break
        }
        lassign $outcome result messages
        if {[llength $messages] == 0} {
            break
        }
        lappend tried [format "%d tail units: %s" $tail_units [join $messages {; }]]
    }
    if {[llength $messages] > 0} {
        if {[llength $tried] == 0} {
            set tried $messages
        }
        if {[llength $tried] > 2} {
            set tried [list [lindex $tried 0] [lindex $tried end]]
        }
        fail "headroom: [join $tried {. }]"
    }
    set tail_a [expr {[dict get $result mult_tail_units] * $unit_a}]
    set degeneration_ohm [spaq::headroom::degeneration_ohm $result $unit_ohm]
    dict for {corner context} $contexts {
        dict set result estimates $corner [estimates $context $tail_a $degeneration_ohm]
    }
    return $result
}

# ------------------------------------------------------------------------------
# sizing.tcl rows
# ------------------------------------------------------------------------------

proc spaq::multiplier_sizing::per_corner {sizing path} {
    variable corners_order
    return [lmap corner $corners_order {dict get $sizing levels $corner {*}$path}]
}

proc spaq::multiplier_sizing::estimate_list {sizing key} {
    variable corners_order
    return [lmap corner $corners_order {dict get $sizing estimates $corner $key}]
}

# Counts of the sizing.tcl rows, by title
variable spaq::multiplier_sizing::count_rows {
    Multiplier {mult_tail_units mult_deg_parallel mult_pair_devices load_series load_parallel}
    Buffers    {buffer_sink_units ob_cells fb_collector_series fb_collector_parallel
                ob_collector_series ob_collector_parallel if_chain_ohm}
    Bias       {bias_ref_series bias_ref_units bias_cm_top_series bias_cm_bottom_series
                bias_rep_series bias_rep_units bias_lo_units bias_feed_series}
}

# Estimates as row and key of one corner's estimates
variable spaq::multiplier_sizing::estimate_rows {
    gain_pred_db gain_db iip3_pred_dbm iip3_dbm p1db_pred_dbm p1db_dbm
    pair_p1db_pred_dbm pair_p1db_dbm cutoff_p1db_pred_dbm cutoff_p1db_dbm
    switching_factor switching multiplier_gain_pred_db multiplier_gain_db
}

proc spaq::multiplier_sizing::rows {sizing} {
    variable count_rows
    variable estimate_rows
    set rows {}
    dict for {title keys} $count_rows {
        lappend rows title $title
        foreach key $keys {
            lappend rows value [list $key [dict get $sizing $key]]
        }
    }
    lappend rows title "Estimates, typical slow_hot fast_cold"
    foreach {row key} $estimate_rows {
        lappend rows value [list $row [estimate_list $sizing $key]]
    }
    lappend rows title "Levels, typical slow_hot fast_cold" \
        value [list tail_pred_ma [lmap a [per_corner $sizing {currents tail}] {expr {$a * 1e3}}]] \
        value [list idd_pred_ma [lmap a [per_corner $sizing {currents idd}] {expr {$a * 1e3}}]] \
        value [list tail_margin_v [per_corner $sizing margin_v]]
    foreach node {bias rf_cm tail lo_cm quad_emitter load fb_emitter fb_collector ob_emitter ob_collector} {
        lappend rows value [list ${node}_v [per_corner $sizing [list nodes $node]]]
    }
    foreach group [dict keys $spaq::headroom::groups] {
        lappend rows value [list vce_${group}_v [per_corner $sizing [list vce $group]]]
    }
    return $rows
}

# Largest Vce of any group at each corner, from the rows of sizing.tcl
proc spaq::multiplier_sizing::largest_vce {sizing} {
    set largest {}
    foreach index {0 1 2} {
        set value 0.0
        foreach group [dict keys $spaq::headroom::groups] {
            set value [expr {max($value, [lindex [dict get $sizing vce_${group}_v] $index])}]
        }
        lappend largest $value
    }
    return $largest
}

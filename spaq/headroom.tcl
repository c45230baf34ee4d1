# ==============================================================================
# headroom.tcl   Node levels, currents and Vce of the downconverter
# ==============================================================================

namespace eval spaq::headroom {
    # Window of every npn13G2 and the tail sources, V
    variable vce_low_v     0.5
    variable vce_high_v    1.5
    variable margin_v      0.2

    # Devices per group, as the schematic repeats them
    variable groups {
        lo_quad      {count 16 where "LO quad"}
        rf_pair      {count 16 where "RF pair"}
        first_buffer {count 4  where "first buffer"}
        output_buffer {count 4 where "output buffer"}
        lo_follower  {count 2  where "LO common-mode follower"}
        rf_diode     {count 2  where "RF common-mode diode"}
    }
    variable steps 40
}

proc spaq::headroom::fail {message} {
    return -code error -errorcode {SPAQ HEADROOM} $message
}

# ------------------------------------------------------------------------------
# Solving
# ------------------------------------------------------------------------------

# Root of a rising or falling function between low and high, by a fixed
# number of halvings. The function is a command prefix taking one value.
# Where high is set below vdd, a root past high is refused as the supply's.
# Without a root in the range, the function is nearer zero at the end that
# faces its root.
proc spaq::headroom::bisect {function low high what {vdd ""}} {
    variable steps
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low * $f_high > 0} {
        set range "between [spaq::units::plain $low 4] and [spaq::units::plain $high 4] V"
        if {$vdd ne "" && abs($f_high) < abs($f_low)} {
            fail "the supply vdd of [spaq::units::plain $vdd 4] V leaves no operating point of $what $range"
        }
        fail "no operating point of $what $range"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set f_middle [{*}$function $middle]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc spaq::headroom::count {sizing key {least 1}} {
    if {![dict exists $sizing $key]} {
        fail "sizing has no $key"
    }
    set value [dict get $sizing $key]
    if {![string is integer -strict $value] || $value < $least} {
        fail "sizing gives $key as \"$value\", not a count of [expr {$least ? "one or more" : "zero or more"}]"
    }
    return $value
}

# Degeneration of one pair side, zero where the sizing takes none
proc spaq::headroom::degeneration_ohm {sizing unit_ohm} {
    set parallel [count $sizing mult_deg_parallel 0]
    return [expr {$parallel == 0 ? 0.0 : $unit_ohm / $parallel}]
}

# Emitter current of a group of n devices in parallel at a base-emitter
# voltage, through an emitter resistance: ie with vbe(ic / n) + ie r = v
proc spaq::headroom::emitter_current {table devices volts resistance_ohm} {
    if {$volts <= [lindex [dict get $table npn vbe] 0]} {
        return 0.0
    }
    set low 0.0
    set high [expr {[lindex [dict get $table npn ic] end] * $devices}]
    if {$resistance_ohm > 0} {
        set high [expr {min($high, $volts / $resistance_ohm)}]
    }
    for {set step 0} {$step < 40} {incr step} {
        set ie [expr {($low + $high) / 2.0}]
        set ic [expr {$ie / $devices}]
        if {$ic < [lindex [dict get $table npn ic] 0]} {
            set drop [lindex [dict get $table npn vbe] 0]
        } else {
            set drop [spaq::devices::vbe $table $ic]
        }
        if {$drop + $ie * $resistance_ohm < $volts} {
            set low $ie
        } else {
            set high $ie
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc spaq::headroom::alpha {table ic_a} {
    set beta [spaq::devices::beta $table $ic_a]
    return [expr {$beta / ($beta + 1.0)}]
}

# Reference branch: vdd through the reference string into the diode units
proc spaq::headroom::reference_gap {table units ohm vdd vgs} {
    return [expr {($vdd - $vgs) / $ohm - $units * [spaq::devices::unit_id $table $vgs $vgs]}]
}

# RF common mode: top string into the diode pair, bottom string to ground.
# The RF bases draw their current from the top node.
proc spaq::headroom::rf_gap {table top_ohm bottom_ohm base_a vdd v} {
    set diode [emitter_current $table 2 $v $bottom_ohm]
    return [expr {($vdd - $v) / $top_ohm - $base_a - $diode}]
}

# Tail node of one multiplier: sources against both pair sides
proc spaq::headroom::tail_gap {table units vgs base_v degeneration_ohm v} {
    set side [emitter_current $table 2 [expr {$base_v - $v}] $degeneration_ohm]
    return [expr {$units * [spaq::devices::unit_id $table $vgs $v] - 2.0 * $side}]
}

# LO follower: emitter node against its sink and the quad base current
proc spaq::headroom::follower_gap {table units vgs base_v base_a v} {
    set ie [emitter_current $table 2 [expr {$base_v - $v}] 0.0]
    return [expr {$ie - $units * [spaq::devices::unit_id $table $vgs $v] - $base_a}]
}

# Replica node: vdd less the string drop of the replica sink and the
# follower's base current
proc spaq::headroom::replica_gap {table sizing vgs unit_ohm vdd quad_base_a v} {
    set units [count $sizing bias_lo_units]
    set lo_v [bisect [list [namespace current]::follower_gap $table $units $vgs $v $quad_base_a] \
        0.25 [expr {$v - 0.5}] "the LO common-mode follower"]
    set ie [emitter_current $table 2 [expr {$v - $lo_v}] 0.0]
    set follower_base [expr {$ie / ([spaq::devices::beta $table [expr {$ie / 2.0}]] + 1.0)}]
    set sink [expr {[count $sizing bias_rep_units] * [spaq::devices::unit_id $table $vgs $v]}]
    set ohm [expr {$unit_ohm * [count $sizing bias_rep_series]}]
    return [expr {($vdd - $v) / $ohm - $sink - $follower_base}]
}

# Emitter of a follower group of n devices, sunk by units hv_mirror units
proc spaq::headroom::buffer_gap {table devices units vgs base_v v} {
    set ie [emitter_current $table $devices [expr {$base_v - $v}] 0.0]
    return [expr {$ie - $units * [spaq::devices::unit_id $table $vgs $v]}]
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# Every level, current and Vce at one corner. table is the corner's device
# table, unit_ohm its rppd unit. Options: collector_resistor 0 takes the
# first buffer's collector to vdd, lo_fixed_v V holds the LO common mode at
# a level referred to ground instead of the replica.
proc spaq::headroom::levels {sizing table unit_ohm vdd {options {}}} {
    set collector_resistor 1
    set lo_fixed_v ""
    dict with options {}

    # Reference
    set ref_units [count $sizing bias_ref_units]
    set ref_ohm [expr {$unit_ohm * [count $sizing bias_ref_series]}]
    set vgs [bisect [list [namespace current]::reference_gap $table $ref_units $ref_ohm $vdd] \
        0.6 1.55 "the reference"]
    set reference_a [expr {($vdd - $vgs) / $ref_ohm}]

    # Multiplier currents, first from the tail with the bases at a guess,
    # then again with the RF base current known
    set tail_units [count $sizing mult_tail_units]
    set degeneration_ohm [degeneration_ohm $sizing $unit_ohm]
    set top_ohm [expr {$unit_ohm * [count $sizing bias_cm_top_series]}]
    set bottom_ohm [expr {$unit_ohm * [count $sizing bias_cm_bottom_series]}]
    set feed_ohm [expr {$unit_ohm * [count $sizing bias_feed_series]}]
    set rf_base_a 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set rf_cm_v [bisect [list [namespace current]::rf_gap $table $top_ohm $bottom_ohm $rf_base_a $vdd] \
            0.5 [expr {$vdd - 0.05}] "the RF common mode" $vdd]
        set rf_base_v [expr {$rf_cm_v - $rf_base_a / 2.0 * $feed_ohm}]
        set tail_v [bisect [list [namespace current]::tail_gap $table $tail_units $vgs $rf_base_v \
            $degeneration_ohm] 0.05 [expr {$vdd - 1.0}] "the multiplier tail" $vdd]
        set tail_a [expr {$tail_units * [spaq::devices::unit_id $table $vgs $tail_v]}]
        set pair_ie [expr {$tail_a / 4.0}]
        set pair_ic [expr {$pair_ie * [alpha $table $pair_ie]}]
        set rf_base_a [expr {16.0 * ($pair_ie - $pair_ic)}]
    }
    set degeneration_v [expr {$tail_v + 2.0 * $pair_ie * $degeneration_ohm}]
    set pair_emitter_v $degeneration_v
    set rf_cm_a [expr {($vdd - $rf_cm_v) / $top_ohm}]

    # Quad: each device carries half of a pair side at balance
    set quad_ie [expr {$pair_ic}]
    set quad_ic [expr {$quad_ie * [alpha $table $quad_ie]}]
    set quad_base_a [expr {16.0 * ($quad_ie - $quad_ic)}]
    set quad_vbe [spaq::devices::vbe $table $quad_ic]

    # LO common mode
    if {$lo_fixed_v eq ""} {
        set replica_v [bisect [list [namespace current]::replica_gap $table $sizing $vgs $unit_ohm $vdd \
            $quad_base_a] 1.6 [expr {$vdd - 0.01}] "the LO replica" $vdd]
        set lo_cm_v [bisect [list [namespace current]::follower_gap $table [count $sizing bias_lo_units] \
            $vgs $replica_v $quad_base_a] 0.25 [expr {$replica_v - 0.5}] "the LO common-mode follower"]
        set follower_a [emitter_current $table 2 [expr {$replica_v - $lo_cm_v}] 0.0]
        set replica_a [expr {($vdd - $replica_v) / ($unit_ohm * [count $sizing bias_rep_series])}]
    } else {
        set replica_v $vdd
        set lo_cm_v $lo_fixed_v
        set follower_a 0.0
        set replica_a 0.0
    }
    set lo_base_v [expr {$lo_cm_v - $quad_base_a / 2.0 * $feed_ohm}]
    set quad_emitter_v [expr {$lo_base_v - $quad_vbe}]

    # Shared loads and first buffers
    set load_ohm [expr {$unit_ohm * [count $sizing load_series] / [count $sizing load_parallel]}]
    set fb_units [count $sizing buffer_sink_units]
    set load_v [expr {$vdd - 4.0 * $quad_ic * $load_ohm}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set fb_emitter_v [bisect [list [namespace current]::buffer_gap $table 1 $fb_units $vgs $load_v] \
            0.2 [expr {$load_v - 0.3}] "the first buffer"]
        set fb_ie [emitter_current $table 1 [expr {$load_v - $fb_emitter_v}] 0.0]
        set fb_ic [expr {$fb_ie * [alpha $table $fb_ie]}]
        set load_v [expr {$vdd - (4.0 * $quad_ic + $fb_ie - $fb_ic) * $load_ohm}]
    }
    set fb_collector_ohm [expr {$unit_ohm * [count $sizing fb_collector_series] \
        / [count $sizing fb_collector_parallel]}]
    if {$collector_resistor} {
        set fb_collector_v [expr {$vdd - $fb_ic * $fb_collector_ohm}]
    } else {
        set fb_collector_v $vdd
    }

    # IF filter and output buffer: two followers per side, each with its
    # sink; their base current crosses the filter's two joined chains
    set ob_devices [count $sizing ob_cells]
    set ob_units [expr {$fb_units * [count $sizing ob_cells]}]
    set chain_ohm [dict get $sizing if_chain_ohm]
    set ob_base_v $fb_emitter_v
    for {set pass 0} {$pass < 3} {incr pass} {
        set ob_emitter_v [bisect [list [namespace current]::buffer_gap $table $ob_devices $ob_units $vgs \
            $ob_base_v] 0.2 [expr {$ob_base_v - 0.3}] "the output buffer"]
        set ob_ie [emitter_current $table $ob_devices [expr {$ob_base_v - $ob_emitter_v}] 0.0]
        set ob_ic [expr {$ob_ie * [alpha $table [expr {$ob_ie / $ob_devices}]]}]
        set ob_base_v [expr {$fb_emitter_v - ($ob_ie - $ob_ic) * $chain_ohm / 2.0}]
    }
    set ob_collector_ohm [expr {$unit_ohm * [count $sizing ob_collector_series] \
        / [count $sizing ob_collector_parallel]}]
    set ob_collector_v [expr {$vdd - $ob_ic * $ob_collector_ohm}]

    # Tail saturation margin
    set margin_v [expr {$tail_v - [spaq::devices::unit_vdss $table $vgs $tail_v]}]

    # Supply: every sink and the RF common-mode string end on vss
    set sinks_a [expr {$ref_units * [spaq::devices::unit_id $table $vgs $vgs] + 4.0 * $tail_a \
        + 4.0 * $fb_units * [spaq::devices::unit_id $table $vgs $fb_emitter_v] \
        + 2.0 * $ob_units * [spaq::devices::unit_id $table $vgs $ob_emitter_v]}]
    if {$lo_fixed_v eq ""} {
        set sinks_a [expr {$sinks_a \
            + [count $sizing bias_rep_units] * [spaq::devices::unit_id $table $vgs $replica_v] \
            + [count $sizing bias_lo_units] * [spaq::devices::unit_id $table $vgs $lo_cm_v]}]
    }
    set cm_diode_a [expr {$rf_cm_a - $rf_base_a}]
    set idd_a [expr {$sinks_a + $cm_diode_a}]

    set vce [dict create \
        lo_quad       [expr {$load_v - $quad_emitter_v}] \
        rf_pair       [expr {$quad_emitter_v - $pair_emitter_v}] \
        first_buffer  [expr {$fb_collector_v - $fb_emitter_v}] \
        output_buffer [expr {$ob_collector_v - $ob_emitter_v}] \
        lo_follower   [expr {$lo_fixed_v eq "" ? $vdd - $lo_cm_v : 0.0}] \
        rf_diode      [expr {$rf_cm_v - $cm_diode_a * $bottom_ohm}]]
    if {$lo_fixed_v ne ""} {
        dict unset vce lo_follower
    }
    set nodes [dict create \
        bias $vgs rf_cm $rf_cm_v rf_base $rf_base_v tail $tail_v degeneration $degeneration_v \
        replica $replica_v lo_cm $lo_cm_v lo_base $lo_base_v quad_emitter $quad_emitter_v \
        load $load_v fb_emitter $fb_emitter_v fb_collector $fb_collector_v \
        ob_base $ob_base_v ob_emitter $ob_emitter_v ob_collector $ob_collector_v]
    set currents [dict create \
        reference $reference_a rf_cm $rf_cm_a tail $tail_a replica $replica_a lo_follower $follower_a \
        first_buffer $fb_ie output_buffer_side $ob_ie idd $idd_a]
    return [dict create nodes $nodes currents $currents vce $vce margin_v $margin_v]
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Messages for every Vce out of the window and a tail margin under its
# bound, at one corner
proc spaq::headroom::failures {corner point} {
    variable vce_low_v
    variable vce_high_v
    variable margin_v
    variable groups
    set messages {}
    dict for {group value} [dict get $point vce] {
        set where [dict get $groups $group where]
        if {$value < $vce_low_v || $value > $vce_high_v} {
            lappend messages [format "%s Vce %.3f V at %s, outside %.1f to %.1f V" \
                $where $value $corner $vce_low_v $vce_high_v]
        }
    }
    set margin [dict get $point margin_v]
    if {$margin < $margin_v} {
        lappend messages [format "tail source margin %.3f V at %s, under %.1f V" $margin $corner $margin_v]
    }
    return $messages
}

# Largest and smallest Vce of a point, as {group value}
proc spaq::headroom::extremes {point} {
    set largest {}
    set smallest {}
    dict for {group value} [dict get $point vce] {
        if {$largest eq "" || $value > [lindex $largest 1]} {
            set largest [list $group $value]
        }
        if {$smallest eq "" || $value < [lindex $smallest 1]} {
            set smallest [list $group $value]
        }
    }
    return [list $largest $smallest]
}

# ------------------------------------------------------------------------------
# Supply current by the mirror ratios
# ------------------------------------------------------------------------------

# Supply current with every sink at its mirror ratio of the reference, as
# a designer adds it up. It holds where the levels collapse (a missized
# reference), which the operating point above does not solve.
proc spaq::headroom::supply_estimate {sizing table unit_ohm vdd} {
    set ref_units [count $sizing bias_ref_units]
    set ref_ohm [expr {$unit_ohm * [count $sizing bias_ref_series]}]
    set vgs [bisect [list [namespace current]::reference_gap $table $ref_units $ref_ohm $vdd] \
        0.6 1.55 "the reference"]
    set reference_a [expr {($vdd - $vgs) / $ref_ohm}]
    set unit_a [expr {$reference_a / $ref_units}]

    set top_ohm [expr {$unit_ohm * [count $sizing bias_cm_top_series]}]
    set bottom_ohm [expr {$unit_ohm * [count $sizing bias_cm_bottom_series]}]
    set rf_cm_v [bisect [list [namespace current]::rf_gap $table $top_ohm $bottom_ohm 0.0 $vdd] \
        0.5 [expr {$vdd - 0.05}] "the RF common mode" $vdd]

    set sink_units [expr {4 * [count $sizing mult_tail_units] + 4 * [count $sizing buffer_sink_units] \
        + 2 * [count $sizing buffer_sink_units] * [count $sizing ob_cells] \
        + [count $sizing bias_rep_units] + [count $sizing bias_lo_units]}]
    return [expr {$reference_a + $sink_units * $unit_a + ($vdd - $rf_cm_v) / $top_ohm}]
}

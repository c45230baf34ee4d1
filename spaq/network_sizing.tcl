# ==============================================================================
# network_sizing.tcl   Sizing of the RF and LO quadrature networks
# ==============================================================================

namespace eval spaq::network_sizing {
    # Sizing
    variable src_ohm        25.0
    variable span_hz        50e6
    variable points         41
    variable cap_counts     {1 2 3}
    variable parallel_max   16
    variable margin_db      2.0
    variable gain_tolerance_db 1.0

    # The wire in series with a branch does not follow the corners, and its
    # estimate reads about twice the extracted one, so a floor is taken
    # with none and half of the estimated wire as well
    variable wire_scales    {0.0 0.5 1.0}

    # Each multiplier takes its input pair on two Metal3 tracks of hbt_pair
    # or hbt_quad, 0.3 um wide, which couple the p and n phase nets
    variable multipliers_per_net 2
    variable input_track_um 0.3
    variable wiring_passes  3
}

proc spaq::network_sizing::fail {message} {
    return -code error -errorcode {SPAQ NETWORKS} $message
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Carrier and AC band of a network. The RF band holds the wanted and the
# image band and at least the carrier plus and minus span_hz.
proc spaq::network_sizing::carrier {kind design} {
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
proc spaq::network_sizing::place_poles {carrier_hz stages spread} {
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
proc spaq::network_sizing::snap_stage {pole_hz unit_ohm unit_f wire_ohm} {
    return [lindex [stage_options $pole_hz $unit_ohm $unit_f $wire_ohm] 0]
}

# Choices of one stage, {parallel caps}, whose RC with the wiring in series
# lies within 15 percent of the pole, the four nearest, fewer units first on
# a tie
proc spaq::network_sizing::stage_options {pole_hz unit_ohm unit_f wire_ohm} {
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

# Choice among candidates {floor gain units sizing record}: of those whose
# floor reaches wanted_db, the ones within gain_tolerance_db of the best
# gain, then the highest floor by more than 0.01 dB, then fewer units.
# Without a floor that reaches wanted_db, the highest floor.
proc spaq::network_sizing::choose {candidates wanted_db} {
    variable gain_tolerance_db
    if {[llength $candidates] == 0} {
        fail "no unit set to choose from"
    }
    set kept {}
    set best_gain -Inf
    foreach candidate $candidates {
        if {[lindex $candidate 0] >= $wanted_db} {
            set best_gain [expr {max($best_gain, [lindex $candidate 1])}]
        }
    }
    foreach candidate $candidates {
        if {[lindex $candidate 0] >= $wanted_db && [lindex $candidate 1] >= $best_gain - $gain_tolerance_db} {
            lappend kept $candidate
        }
    }
    if {[llength $kept] == 0} {
        set kept $candidates
    }
    set best {}
    foreach candidate $kept {
        lassign $candidate floor - count
        if {$best eq "" || $floor > [lindex $best 0] + 0.01
                || (abs($floor - [lindex $best 0]) <= 0.01 && $count < [lindex $best 2])} {
            set best $candidate
        }
    }
    return [lrange $best 3 4]
}

# Every combination of one choice per stage
proc spaq::network_sizing::combinations {options} {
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

# Coupling of one multiplier's input tracks, over their run in the cell
proc spaq::network_sizing::input_coupling_f {} {
    variable input_track_um
    lassign $spaq::cell_tiling::hbt_track_x_um x1 x2
    set tracks $spaq::cell_tiling::pair_tracks
    set pitch [expr {abs([dict get $tracks rf_p] - [dict get $tracks rf_n])}]
    return [spaq::if_estimate::sidewall_f metal3 [expr {$x2 - $x1}] [expr {$pitch - $input_track_um}]]
}

# Network of a sizing at one corner, with wiring and base load
proc spaq::network_sizing::network {sizing kind corner {wire_scale 1.0}} {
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
    set network [spaq::quadrature::network $r $c [expr {$src_ohm + [input_ohm $sizing $kind]}] $load]
    set branches [dict get $network branches]
    dict for {s row} [dict get $wiring series_ohm] {
        dict for {k ohm} $row {
            dict set branches $s $k r [expr {[dict get $branches $s $k r] + $wire_scale * $ohm}]
            dict set branches $s $k rc [expr {$wire_scale * [dict get $wiring cap_series_ohm $s $k]}]
        }
    }
    dict set network branches $branches
    dict set network shunts [dict get $wiring shunts]

    # Input tracks of the multipliers between opposite phases
    set last [llength [dict get $sizing ${kind}_r_parallel]]
    set pair_f [dict get $sizing ${kind}_input_f]
    dict set network couplings [concat [dict get $wiring couplings] \
        [list [list [list $last 0] [list $last 2] $pair_f] [list [list $last 1] [list $last 3] $pair_f]]]
    return $network
}

# Mean wiring resistance in series with a stage's resistor branches
proc spaq::network_sizing::stage_wire {wiring stage} {
    set total 0.0
    for {set k 0} {$k < 4} {incr k} {
        set total [expr {$total + [dict get $wiring series_ohm $stage $k]}]
    }
    return [expr {$total / 4.0}]
}

# Sizes the network of kind for a design point. loads is the base
# admittance, corner -> list of {g_s c_f} per frequency of frequencies_hz.
proc spaq::network_sizing::size_kind {kind design units loads frequencies_hz bases} {
    variable multipliers_per_net
    variable wire_scales
    variable wiring_passes
    variable margin_db
    variable points
    set stages [dict get $design ${kind}_stages]
    lassign [carrier $kind $design] carrier_hz band_hz
    set poles [place_poles $carrier_hz $stages [dict get $design rc_spread]]
    set corners [dict get $units corners]
    set head_ohm [spaq::if_estimate::rppd_head_excess_ohm [dict get $units parameters rppd_rqrc]]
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
        set record [spaq::network_tiling::tile $kind [lmap stage $next {lindex $stage 0}] [lmap stage $next {lindex $stage 1}]]
        set wiring [spaq::network_estimate::estimate $record $stages]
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
        ${kind}_input_f [expr {$multipliers_per_net * [input_coupling_f]}] \
        ${kind}_stages $stages ${kind}_carrier_hz $carrier_hz ${kind}_band_hz $band_hz \
        ${kind}_ideal_pole_hz $poles ${kind}_rppd_head_ohm $head_ohm ${kind}_load $load \
        ${kind}_bases $bases ${kind}_row_db [dict get $units ${kind}_row_db]]

    # Whole units put each RC product some percent off its pole, and the
    # corners move it by about 20 percent. Each stage may take the choices
    # near any pole, since the order of the poles changes the loss more
    # than the rejection. Of the sets whose predicted floor over the corners
    # clears the row by the margin, those within gain_tolerance_db of the
    # least loss at the worst corner are kept, and the highest floor of
    # these wins. Without such a set, the highest floor.
    set options {}
    for {set s 0} {$s < $stages} {incr s} {
        set choices {}
        foreach pole_hz $poles {
            foreach choice [stage_options $pole_hz $unit_ohm $unit_f [lindex $wire $s]] {
                if {$choice ni $choices} {
                    lappend choices $choice
                }
            }
        }
        lappend options $choices
    }
    set coarse [spaq::polyphase::linear_points 11 {*}$band_hz]
    set wanted [expr {[dict get $units ${kind}_row_db] + $margin_db}]
    set candidates {}
    foreach combination [combinations $options] {
        set parallel [lmap stage $combination {lindex $stage 0}]
        set caps [lmap stage $combination {lindex $stage 1}]
        set record [spaq::network_tiling::tile $kind $parallel $caps]
        set trial [dict merge $base [dict create ${kind}_r_parallel $parallel ${kind}_c_units $caps \
            ${kind}_wiring [spaq::network_estimate::estimate $record $stages]]]
        set floor Inf
        set gain Inf
        foreach corner {typical slow_hot fast_cold} {
            foreach scale $wire_scales {
                set figures [spaq::quadrature::sweep [network $trial $kind $corner $scale] $coarse]
                set floor [expr {min($floor, [dict get $figures seq_rej_min_db])}]
                if {$scale == 1.0} {
                    set gain [expr {min($gain, [dict get $figures gain_db])}]
                }
            }
        }
        set count [expr {[tcl::mathop::+ {*}$parallel] + [tcl::mathop::+ {*}$caps]}]
        lappend candidates [list $floor $gain $count $trial $record]
    }
    lassign [choose $candidates $wanted] sizing record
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

    return [predict $sizing $kind $units]
}

# Prediction of a sized network at every corner, with the top's input line
# in series with the source where the sizing has it
proc spaq::network_sizing::predict {sizing kind units} {
    variable margin_db
    variable points
    set sweep [spaq::polyphase::linear_points $points {*}[dict get $sizing ${kind}_band_hz]]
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

# Mean resistance of a network's two input lines in the top
proc spaq::network_sizing::input_ohm {sizing kind} {
    if {![dict exists $sizing top_input_ohm]} {
        return 0.0
    }
    lassign [dict get $sizing top_input_ohm] rf_p rf_n lo_p lo_n
    return [expr {$kind eq "rf" ? ($rf_p + $rf_n) / 2.0 : ($lo_p + $lo_n) / 2.0}]
}

# Both networks. The base load is simulated once per corner at the sweep
# points of each network, in folder.
proc spaq::network_sizing::size {design units folder} {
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
proc spaq::network_sizing::sign_rule {sizing design} {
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

# Rows of the networks for spaq::sizing_file::write, lists with stage 1 or the
# typical corner first
proc spaq::network_sizing::rows {sizing} {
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
            nested [list ${kind}_wire_series_ohm [spaq::sizing_file::wiring_rows $wiring series_ohm $stages]] \
            nested [list ${kind}_wire_cap_ohm    [spaq::sizing_file::wiring_rows $wiring cap_series_ohm $stages]] \
            note   "One base, {g_s c_f} at the band centre, [dict get $sizing ${kind}_bases] on each phase net" \
            nested [list ${kind}_base_load       $loads] \
            note   "Multipliers' input tracks between opposite output phases" \
            value  [list ${kind}_input_f         [dict get $sizing ${kind}_input_f]] \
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


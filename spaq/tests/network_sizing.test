# ==============================================================================
# network_sizing.test   Tests of the RF and LO networks' sizing
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set reference [spaq::design::parse [file join $repo designs reference.tcl]]

# Sizing of one network with a fixed base load, {g_s c_f} at every point
proc sized {kind {design ""} {load {4e-4 30e-15}}} {
    if {$design eq ""} {
        set design $::reference
    }
    lassign [spaq::network_sizing::carrier $kind $design] - band_hz
    set frequencies [spaq::polyphase::linear_points 5 {*}$band_hz]
    set loads [dict create]
    foreach corner {typical slow_hot fast_cold} {
        dict set loads $corner [lrepeat 5 $load]
    }
    return [spaq::network_sizing::size_kind $kind $design [reference_units] $loads $frequencies 2]
}

test network_sizing-1.2 {two poles at the carrier over and times sqrt(1 + spread)} -body {
    lassign [spaq::network_sizing::place_poles 5.2e9 2 0.21] low high
    list [within $low [expr {5.2e9 / 1.1}] 1.0] [within $high [expr {5.2e9 * 1.1}] 1.0] \
        [spaq::network_sizing::place_poles 5.2e9 1 0.21]
} -result {1 1 5.2e9}

test network_sizing-1.3 {the RF band holds the wanted and the image band} -body {
    lassign [spaq::network_sizing::carrier rf $reference] rf_hz rf_band
    lassign [spaq::network_sizing::carrier lo $reference] lo_hz lo_band
    list $rf_hz $rf_band $lo_hz $lo_band
} -result {5200000000.0 {5125000000.0 5250000000.0} 5170000000.0 {5120000000.0 5220000000.0}}

test network_sizing-1.5 {a pole that no unit choice reaches fails with its frequency} -body {
    spaq::network_sizing::stage_options 1e12 583.8 2.96e-13 0.0
} -returnCodes error -match glob -result {no rppd and unit_cmim_rf choice comes within 15 percent of a 1000 GHz pole}

test network_sizing-1.6 {the stage snapping takes the nearest RC, fewer units on a tie} -body {
    set pi [expr {acos(-1)}]
    set pole [expr {1.0 / (2 * $pi * 100.0 * 300e-15)}]
    list [spaq::network_sizing::snap_stage $pole 500.0 300e-15 0.0] \
        [spaq::network_sizing::snap_stage $pole 480.0 300e-15 4.0]
} -result {{5 1} {5 1}}

test network_sizing-3.1 {the reference networks clear the rows by the margin at every corner} -body {
    set results {}
    foreach kind {rf lo} {
        set sizing [sized $kind]
        foreach value [dict get $sizing ${kind}_seq_pred_db] {
            lappend results [expr {$value >= 33.0 + 2.0}]
        }
    }
    set results
} -result {1 1 1 1 1 1}

# Review finding R17: the base load stays in the prediction and is not
# taken off the branch capacitors
test network_sizing-3.2 {a larger base load changes neither the units nor the poles} -body {
    set light [sized rf "" {4e-4 10e-15}]
    set heavy [sized rf "" {4e-4 60e-15}]
    list [expr {[dict get $light rf_c_units] eq [dict get $heavy rf_c_units]}] \
        [expr {[dict get $light rf_r_parallel] eq [dict get $heavy rf_r_parallel]}] \
        [expr {[dict get $light rf_pole_hz] eq [dict get $heavy rf_pole_hz]}]
} -result {1 1 1}

test network_sizing-3.3 {one stage cannot hold the row, and sizing names each corner} -body {
    set design [dict replace $reference rf_stages 1]
    sized rf $design
} -returnCodes error -match glob -result {the rf network keeps under 35.0 dB of sequence rejection (row 33.0 dB and 2.0 dB margin): typical *, slow_hot *, fast_cold *}

# Review findings R1 and R3 on the networks as sized. With the compact
# networks the crossed LO leaves the wanted band 38 dB down at slow_hot.
listed_miss network_sizing-4.1 {the sized networks hold the sign rule, and crossing LO I and Q cancels both bands} {
    set sizing [dict merge [sized rf] [sized lo]]
    set rule [spaq::network_sizing::sign_rule $sizing $::reference]
    set results {}
    foreach corner {typical slow_hot fast_cold} {
        set figures [dict get $rule $corner]
        lappend results [expr {abs([dict get $figures wanted_db]) <= 0.5}] \
            [expr {[dict get $figures image_db] <= -40}] \
            [expr {[dict get $figures crossed_gain_db] <= -40}] \
            [expr {[tcl::mathfunc::max {*}[lmap v [dict get $figures crossed_irr_db] {expr {abs($v)}}]] <= 10}]
    }
    lsort -unique $results
} 1

test network_sizing-4.2 {the sized networks add the wanted band and cancel the image at every corner} -body {
    set sizing [dict merge [sized rf] [sized lo]]
    set rule [spaq::network_sizing::sign_rule $sizing $reference]
    set results {}
    foreach corner {typical slow_hot fast_cold} {
        set figures [dict get $rule $corner]
        lappend results [expr {abs([dict get $figures wanted_db]) <= 0.5}] \
            [expr {[dict get $figures image_db] <= -40}]
    }
    lsort -unique $results
} -result 1

# ------------------------------------------------------------------------------
# Choice among unit sets
# ------------------------------------------------------------------------------

# Candidates as {floor gain units sizing record}
proc candidate {floor gain units name} {
    return [list $floor $gain $units $name record_$name]
}

test network_sizing-5.1 {of two sets within the gain tolerance the higher floor wins, in both orders} -body {
    set a [candidate 40.0 -2.0 14 a]
    set b [candidate 38.0 -1.5 14 b]
    list [spaq::network_sizing::choose [list $a $b] 35.0] [spaq::network_sizing::choose [list $b $a] 35.0]
} -result {{a record_a} {a record_a}}

test network_sizing-5.2 {a set past the gain tolerance loses to a lower floor, in both orders} -body {
    set a [candidate 44.0 -2.51 14 a]
    set b [candidate 38.0 -1.5 14 b]
    list [spaq::network_sizing::choose [list $a $b] 35.0] [spaq::network_sizing::choose [list $b $a] 35.0]
} -result {{b record_b} {b record_b}}

test network_sizing-5.3 {a floor just under the row and margin is not admissible} -body {
    set a [candidate 34.99 -0.5 14 a]
    set b [candidate 35.0 -3.0 14 b]
    list [spaq::network_sizing::choose [list $a $b] 35.0] [spaq::network_sizing::choose [list $b $a] 35.0]
} -result {{b record_b} {b record_b}}

test network_sizing-5.4 {without an admissible set the highest floor wins, fewer units on a tie} -body {
    set a [candidate 30.0 -1.0 14 a]
    set b [candidate 32.0 -4.0 20 b]
    set c [candidate 32.005 -4.0 16 c]
    list [spaq::network_sizing::choose [list $a $b] 35.0] [spaq::network_sizing::choose [list $b $a] 35.0] \
        [spaq::network_sizing::choose [list $b $c $a] 35.0]
} -result {{b record_b} {b record_b} {c record_c}}

test network_sizing-5.5 {no candidate fails} -body {
    spaq::network_sizing::choose {} 35.0
} -returnCodes error -result {no unit set to choose from}

test network_sizing-5.6 {the reference takes one cap per stage and loses under 3 dB at every corner} -body {
    set sizing [sized rf]
    list [dict get $sizing rf_c_units] [lsort -unique [lmap corner {typical slow_hot fast_cold} {
        expr {[dict get $sizing rf_figures $corner gain_db] > -3.0}}]]
} -result {{1 1} 1}

test network_sizing-5.7 {the multipliers' input tracks couple 2.75 fF each, which costs gain and no rejection} -body {
    # Hand value: 37.679 aF/um of Metal3 sidewall over 18.6 um at 0.3 um,
    # less the 0.045 um offset of the kit's table
    set hand_f [expr {37.679e-18 * 18.6 / (0.3 - 0.045)}]
    set sizing [sized rf]
    set without [dict replace $sizing rf_input_f 0.0]
    set band [spaq::polyphase::linear_points 11 {*}[dict get $sizing rf_band_hz]]
    set with_figures [spaq::quadrature::sweep [spaq::network_sizing::network $sizing rf typical] $band]
    set without_figures [spaq::quadrature::sweep [spaq::network_sizing::network $without rf typical] $band]
    list [expr {abs([spaq::network_sizing::input_coupling_f] / $hand_f - 1.0) < 1e-3}] \
        [expr {abs([dict get $sizing rf_input_f] - 2.0 * $hand_f) < 1e-18}] \
        [expr {abs([dict get $with_figures seq_rej_min_db] - [dict get $without_figures seq_rej_min_db]) < 1e-6}] \
        [expr {[dict get $with_figures gain_db] < [dict get $without_figures gain_db] - 0.01}]
} -result {1 1 1 1}

cleanupTests

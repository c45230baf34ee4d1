# ==============================================================================
# quadrature.test   Quadrature network solver and the mixer sign rule
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1)}]

# Two-stage network with poles at 5.2 GHz / 1.1 and * 1.1 and 300 fF caps
proc two_stage {{load_f 40e-15} {errors {}}} {
    set pi [expr {acos(-1)}]
    set r1 [expr {1.0 / (2 * $pi * 5.2e9 / 1.1 * 300e-15)}]
    set r2 [expr {1.0 / (2 * $pi * 5.2e9 * 1.1 * 300e-15)}]
    return [spaq::quadrature::network [list $r1 $r2] {300e-15 300e-15} 25 \
        [list [list 5e9 0 $load_f]] $errors]
}

# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

test quadrature-1.1 {one stage from ideal sources matches the product formula} -body {
    set network [spaq::quadrature::network {100.0} {300e-15} 0 {{1e9 0 0}}]
    set x [expr {2 * $pi * 5e9 * 100 * 300e-15}]
    set hand [expr {20 * log10(abs((1 + $x) / (1 - $x)))}]
    set figures [spaq::quadrature::figures [spaq::quadrature::iq $network 5e9]]
    list [within [dict get $figures seq_rej_db] $hand 1e-6] \
        [expr {[dict get $figures phase_qi_deg] > 0}]
} -result {1 1}

test quadrature-1.2 {Q leads I below, at and above the poles} -body {
    set network [two_stage]
    lmap frequency_hz {2e9 5.2e9 8e9} {
        expr {[dict get [spaq::quadrature::figures [spaq::quadrature::iq $network $frequency_hz]] \
            phase_qi_deg] > 0}
    }
} -result {1 1 1}

test quadrature-1.3 {two stages with source and load agree with ngspice} -body {
    set network [two_stage]
    set r1 [dict get $network branches 1 0 r]
    set r2 [dict get $network branches 2 0 r]
    set folder [run_folder quadrature_ngspice]
    set lines [list "quadrature network against the solver" \
        "vp sp 0 dc 0 ac 0.5 0" "vn sn 0 dc 0 ac 0.5 180" "rp sp in_p 25" "rn sn in_n 25"]
    set nets [list {in_p in_p in_n in_n} {a_i_p a_q_p a_i_n a_q_n} {o_i_p o_q_p o_i_n o_q_n}]
    foreach s {1 2} r [list $r1 $r2] {
        for {set k 0} {$k < 4} {incr k} {
            set input [lindex $nets $s-1 $k]
            set before [lindex $nets $s-1 [expr {($k + 3) % 4}]]
            set output [lindex $nets $s $k]
            lappend lines "r${s}_$k $input $output $r" "c${s}_$k $before $output 300f"
        }
    }
    foreach net [lindex $nets 2] {
        lappend lines "cl_$net $net 0 40f"
    }
    lappend lines ".control" "ac lin 3 5.1e9 5.3e9" \
        "let vi = v(o_i_p) - v(o_i_n)" "let vq = v(o_q_p) - v(o_q_n)" \
        "let sr = db(vi - j(vq)) - db(vi + j(vq))" \
        "let ph = 180 / pi * cph(vq / vi)" \
        "let s1 = sr\[1\]" "let p1 = ph\[1\]" \
        "echo \"seq_db = \$&s1\"" "echo \"phase_deg = \$&p1\"" ".endc" ".end"
    set values [figures [run_ngspice $folder [join $lines \n]]]
    set figures [spaq::quadrature::figures [spaq::quadrature::iq $network 5.2e9]]
    list [within [dict get $figures seq_rej_db] [figure $values seq_db] 0.05] \
        [within [dict get $figures phase_qi_deg] [figure $values phase_deg] 0.01]
} -result {1 1}

# Review finding R17
test quadrature-1.4 {an equal load on all four outputs leaves the sequence rejection} -body {
    set values {}
    foreach load_f {0 40e-15 80e-15} {
        lappend values [dict get [spaq::quadrature::figures \
            [spaq::quadrature::iq [two_stage $load_f] 5.2e9]] seq_rej_db]
    }
    list [within [lindex $values 1] [lindex $values 0] 0.01] \
        [within [lindex $values 2] [lindex $values 0] 0.01]
} -result {1 1}

test quadrature-1.5 {subtracting that load from the branch capacitors detunes the network} -body {
    # At the fast corner's RC product of 0.82
    set fast [spaq::polyphase::rc_scaled [two_stage 30e-15] 0.82]
    set plain [dict get [spaq::quadrature::figures [spaq::quadrature::iq $fast 5.2e9]] seq_rej_db]
    set less [expr {270.0 / 300.0}]
    set detuned [dict get [spaq::quadrature::figures [spaq::quadrature::iq \
        [spaq::polyphase::scaled $fast 1.0 $less] 5.2e9]] seq_rej_db]
    expr {$plain - $detuned > 3.0}
} -result 1

test quadrature-1.6 {a branch error breaks the rejection} -body {
    set clean [dict get [spaq::quadrature::figures [spaq::quadrature::iq [two_stage] 5.2e9]] seq_rej_db]
    set faulted [dict get [spaq::quadrature::figures [spaq::quadrature::iq \
        [two_stage 40e-15 {{2 i_p r 2.0}}] 5.2e9]] seq_rej_db]
    expr {$clean > 45 && $faulted < 25}
} -result 1

test quadrature-1.7 {a garbled load or source fails} -body {
    set messages {}
    foreach {src load} {-1 {{1e9 0 0}} 25 {} 25 {{1e9 0}} 25 {{1e9 x 0}} 25 {{1e9 0 -1e-15}}} {
        lappend messages [catch {spaq::quadrature::network {100} {300e-15} $src $load}]
    }
    set messages
} -result {1 1 1 1 1}

test quadrature-1.8 {the load is taken between points and held beyond them} -body {
    set load [spaq::quadrature::checked_load {{2e9 2e-3 20e-15} {1e9 1e-3 10e-15}}]
    set w [expr {2 * $pi * 1.5e9}]
    lassign [spaq::quadrature::load_at $load 1.5e9] g b
    lassign [spaq::quadrature::load_at $load 3e9] g_high -
    list [within $g 1.5e-3 1e-12] [within [expr {$b / $w}] 15e-15 1e-20] [within $g_high 2e-3 1e-12]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------

test quadrature-2.1 {the sweep keeps the error of largest size whether it lies first or last} -body {
    set network [two_stage]
    set rising [spaq::polyphase::linear_points 5 2.0e9 4.0e9]
    set first [spaq::quadrature::sweep $network $rising]
    set last [spaq::quadrature::sweep $network [lreverse $rising]]
    set edge [dict get [spaq::quadrature::figures [spaq::quadrature::iq $network 2.0e9]] phase_error_deg]
    set middle [dict get [spaq::quadrature::figures [spaq::quadrature::iq $network 3.0e9]] phase_error_deg]
    list [expr {abs($edge) > abs($middle)}] \
        [within [dict get $first phase_error_max_deg] $edge 1e-9] \
        [within [dict get $last phase_error_max_deg] $edge 1e-9] \
        [within [dict get $first seq_rej_min_db] [dict get $last seq_rej_min_db] 1e-9]
} -result {1 1 1 1}

test quadrature-2.2 {an empty sweep fails} -body {
    spaq::quadrature::sweep [two_stage] {}
} -returnCodes error -result {no frequencies to sweep}

# ------------------------------------------------------------------------------
# Sign rule
# ------------------------------------------------------------------------------

# Pairs of a network at the wanted and image RF and at the LO
proc rule_of {rf lo {table ""}} {
    set upper [spaq::quadrature::iq $rf 5.2e9]
    set lower [spaq::quadrature::iq $rf 5.14e9]
    return [spaq::quadrature::rule $upper $lower [spaq::quadrature::iq $lo 5.17e9] $table]
}

test quadrature-3.1 {the table of the complex mixer adds the wanted signal and cancels the image} -body {
    set figures [rule_of [two_stage] [two_stage]]
    list [expr {abs([dict get $figures wanted_db]) <= 0.5}] \
        [expr {[dict get $figures image_db] <= -40}] \
        [spaq::quadrature::rule_failures $figures]
} -result {1 1 {}}

test quadrature-3.2 {LO I and Q crossed: both bands cancel and neither wins} -body {
    lassign [spaq::quadrature::iq [two_stage] 5.17e9] lo_i lo_q
    set upper [spaq::quadrature::iq [two_stage] 5.2e9]
    set lower [spaq::quadrature::iq [two_stage] 5.14e9]
    set figures [spaq::quadrature::rule $upper $lower [list $lo_q $lo_i]]
    list [expr {[dict get $figures wanted_db] <= -40}] \
        [expr {abs([dict get $figures irr_db]) <= 10}] \
        [expr {[llength [spaq::quadrature::rule_failures $figures]] > 0}]
} -result {1 1 1}

test quadrature-3.3 {the table of review finding R1 fails the rule} -body {
    # II - QQ and IQ + QI multiply RF by LO, not by its conjugate
    set wrong {mix_ii i i i 1 mix_qq q q i -1 mix_qi q i q 1 mix_iq i q q 1}
    set figures [rule_of [two_stage] [two_stage] $wrong]
    list [expr {[dict get $figures wanted_db] <= -40}] \
        [expr {[llength [spaq::quadrature::rule_failures $figures]] > 0}]
} -result {1 1}

test quadrature-3.4 {mix_iq with the wrong sign loses the image rejection} -body {
    # IF Q then cancels, and both bands reach IF I at half the size
    set wrong {mix_ii i i i 1 mix_qq q q i 1 mix_qi q i q 1 mix_iq i q q 1}
    set figures [rule_of [two_stage] [two_stage] $wrong]
    list [expr {abs([dict get $figures irr_db]) < 1.0}] \
        [within [dict get $figures wanted_db] -6.02 0.1] \
        [expr {[llength [spaq::quadrature::rule_failures $figures]] > 0}]
} -result {1 1 1}

test quadrature-3.5 {the rule's limits, just inside and just past} -body {
    set results {}
    foreach {wanted image} {0.49 -40.1  0.51 -40.1  -0.51 -40.1  -0.49 -39.9} {
        lappend results [llength [spaq::quadrature::rule_failures \
            [dict create wanted_db $wanted image_db $image irr_db 40]]]
    }
    set results
} -result {0 1 1 1}

test quadrature-3.6 {printed figures give pairs for the rule, and a reversed sense fails} -body {
    set ideal [spaq::quadrature::pair_from 90.0 0.0]
    set good [spaq::quadrature::rule $ideal $ideal $ideal]
    set reversed [spaq::quadrature::pair_from -90.0 0.0]
    set bad [spaq::quadrature::rule $ideal $ideal $reversed]
    list [spaq::quadrature::rule_failures $good] \
        [expr {[llength [spaq::quadrature::rule_failures $bad]] > 0}]
} -result {{} 1}

test quadrature-3.7 {one network's 1 degree error leaves the image 40 dB down, as the product rule says} -body {
    set ideal [spaq::quadrature::pair_from 90.0 0.0]
    set off [spaq::quadrature::pair_from 91.0 0.0]
    set one [spaq::quadrature::rule $off $off $ideal]
    set both [spaq::quadrature::rule $off $off $off]
    # An error in one network alone leaves no image; in both, about
    # 20 log10(tan(0.5 deg)^2) = -82 dB
    list [expr {[dict get $one image_db] < -100}] \
        [within [dict get $both image_db] [expr {40 * log10(tan(0.5 * $pi / 180))}] 1.0]
} -result {1 1}

cleanupTests

# ==============================================================================
# polyphase.test   Tests of the nodal prediction of the IF filter
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set band {15e6 45e6}

proc complex_near {value expected} {
    lassign $value a b
    lassign $expected c d
    return [expr {hypot($a - $c, $b - $d) < 1e-9 * max(1.0, hypot($c, $d))}]
}

# Lowest image rejection of the reference sizing at an RC scale, with a
# resistor of one stage's I+ branch multiplied by a factor
proc faulted_floor {stage factor scale} {
    global band
    set errors {}
    if {$stage > 0} {
        set errors [list [list $stage 0 r $factor]]
    }
    set network [spaq::if_sizing::network [reference_sizing] typical $errors]
    set network [spaq::polyphase::rc_scaled $network $scale]
    return [lindex [spaq::polyphase::irr_min $network [spaq::polyphase::linear_points 61 {*}$band]] 0]
}

# Deck node of phase k after stage s
proc deck_node {stages s k} {
    if {$s == $stages} {
        return [lindex {out_p out_p out_n out_n} $k]
    }
    return n${s}_[lindex {i_p q_p i_n q_n} $k]
}

# ngspice deck of a network with ideal R and C elements, the same drive,
# load and wiring capacitance, a branch's wire resistance in series with its
# capacitor, and the image rejection printed at each point
proc ideal_deck {network points} {
    global band
    set stages [dict get $network stages]
    set phases {i_p q_p i_n q_n}
    set lines [list "ideal four-phase filter"]
    foreach phase $phases degrees {0 90 180 270} {
        lappend lines "v$phase src_$phase 0 dc 0 ac 1 $degrees"
        lappend lines "rsrc_$phase src_$phase n0_$phase [dict get $network src_ohm]"
    }
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            set previous [expr {($k + 3) % 4}]
            if {$s == $stages} {
                set output [lindex {out_p out_p out_n out_n} $k]
            } else {
                set output n${s}_[lindex $phases $k]
            }
            set input n[expr {$s - 1}]_[lindex $phases $k]
            set before n[expr {$s - 1}]_[lindex $phases $previous]
            lappend lines "r${s}_$k $input $output [dict get $network branches $s $k r]"
            if {[dict exists $network branches $s $k rc] && [dict get $network branches $s $k rc] > 0} {
                lappend lines "c${s}_$k $output w${s}_$k [dict get $network branches $s $k c]"
                lappend lines "rc${s}_$k w${s}_$k $before [dict get $network branches $s $k rc]"
            } else {
                lappend lines "c${s}_$k $output $before [dict get $network branches $s $k c]"
            }
        }
    }
    foreach side {p n} {
        lappend lines "rload_$side out_$side 0 [dict get $network load_ohm]"
        lappend lines "cload_$side out_$side 0 [dict get $network load_f]"
    }
    if {[dict exists $network shunts]} {
        set i 0
        foreach entry [dict get $network shunts] {
            lassign $entry node farad
            lappend lines "cshunt_$i [deck_node $stages {*}$node] 0 $farad"
            incr i
        }
    }
    if {[dict exists $network couplings]} {
        set i 0
        foreach entry [dict get $network couplings] {
            lassign $entry first second farad
            lappend lines "ccouple_$i [deck_node $stages {*}$first] [deck_node $stages {*}$second] $farad"
            incr i
        }
    }
    lappend lines \
        ".control" \
        "ac lin $points [lindex $band 0] [lindex $band 1]" \
        "set wanted_plot = \$curplot" \
        "let wanted = v(out_p) - v(out_n)" \
        "alter @vq_p\[acphase\] = -90" \
        "alter @vq_n\[acphase\] = 90" \
        "ac lin $points [lindex $band 0] [lindex $band 1]" \
        "let irr = db({\$wanted_plot}.wanted) - db(v(out_p) - v(out_n))" \
        "let k = 0" \
        "while k < length(irr)" \
        "  let value = irr\[k\]" \
        "  echo \"irr_\$&k = \$&value\"" \
        "  let k = k + 1" \
        "end" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Largest difference between the solver and ngspice at each point
proc ideal_difference {name network points} {
    global band
    set measured [figures [run_ngspice [run_folder $name] [ideal_deck $network $points]]]
    set predicted [spaq::polyphase::irr_curve $network \
        [spaq::polyphase::linear_points $points {*}$band]]
    set largest 0.0
    for {set k 0} {$k < $points} {incr k} {
        set difference [expr {abs([figure $measured irr_$k] - [lindex $predicted $k])}]
        set largest [expr {max($largest, $difference)}]
    }
    return $largest
}

# Reference at typical with only the given wiring capacitance, not the
# sizing's own wiring estimate
proc wired_reference {shunts couplings} {
    set network [spaq::if_sizing::network [reference_unwired] typical]
    return [spaq::polyphase::with_parasitics $network $shunts $couplings]
}

# Lowest image rejection over the band of the wired reference
proc wired_floor {shunts couplings} {
    global band
    set network [wired_reference $shunts $couplings]
    return [lindex [spaq::polyphase::irr_min $network [spaq::polyphase::linear_points 61 {*}$band]] 0]
}

# The same shunt on all four phases of one stage
proc every_phase {stage farad} {
    return [lmap k {0 1 2 3} {list [list $stage $k] $farad}]
}

proc largest_difference {first second} {
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# A plain four-stage network for the input checks
proc four_stages {} {
    return [spaq::polyphase::network {1000 1500 2000 2500} {1e-12 1e-12 1e-12 1e-12} 50 1e5 1e-13]
}

# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

test polyphase-1.1 {complex solver on a 2 x 2 system} -body {
    # (1+j) x + 2 y = 3+j and j x - y = -1+j give x = 1 and y = 1
    set solution [lindex [spaq::polyphase::solve {{{1.0 1.0} {2.0 0.0}} {{0.0 1.0} {-1.0 0.0}}} \
        {{{3.0 1.0} {-1.0 1.0}}}] 0]
    list [complex_near [lindex $solution 0] {1.0 0.0}] [complex_near [lindex $solution 1] {1.0 0.0}]
} -result {1 1}

test polyphase-1.2 {solver pivots past a zero on the diagonal} -body {
    set solution [lindex [spaq::polyphase::solve {{{0.0 0.0} {1.0 0.0}} {{1.0 0.0} {0.0 0.0}}} \
        {{{2.0 0.0} {3.0 0.0}}}] 0]
    list [complex_near [lindex $solution 0] {3.0 0.0}] [complex_near [lindex $solution 1] {2.0 0.0}]
} -result {1 1}

test polyphase-1.3 {a singular system fails} -body {
    spaq::polyphase::solve {{{1.0 0.0} {1.0 0.0}} {{1.0 0.0} {1.0 0.0}}} {{{1.0 0.0} {2.0 0.0}}}
} -returnCodes error -result {nodal matrix is singular at row 1}

test polyphase-1.4 {one open stage against the closed form of the RC-CR stage} -body {
    # Joined and open, the output is (1+j)(1 + w/wk)/(1 + j w/wk) for the
    # wanted sequence and (1-j)(1 - w/wk)/(1 + j w/wk) for the image
    set r 1000.0
    set c [expr {1.0 / (2 * acos(-1) * 20e6 * $r)}]
    set network [spaq::polyphase::network [list $r] [list $c] 0 Inf 0]
    set result {}
    foreach frequency {7e6 20e6 33e6} {
        set x [expr {$frequency / 20e6}]
        set size [expr {1.0 + $x * $x}]
        set wanted [list [expr {(1 + $x) * (1 + $x) / $size}] [expr {(1 + $x) * (1 - $x) / $size}]]
        set image [list [expr {(1 - $x) * (1 - $x) / $size}] [expr {-(1 - $x) * (1 + $x) / $size}]]
        lassign [spaq::polyphase::response $network $frequency] got_wanted got_image
        lappend result [complex_near $got_wanted $wanted] [complex_near $got_image $image]
    }
    lappend result [format %.4f [spaq::polyphase::irr_db $network 7e6]] \
        [format %.4f [expr {20 * log10(27.0 / 13.0)}]]
} -result {1 1 1 1 1 1 6.3484 6.3484}

test polyphase-1.5 {an open stage has no image at its pole} -body {
    set r 1000.0
    set c [expr {1.0 / (2 * acos(-1) * 20e6 * $r)}]
    spaq::polyphase::irr_db [spaq::polyphase::network [list $r] [list $c] 0 Inf 0] 20e6
} -result Inf

test polyphase-1.6 {equal source and load on all phases leave the ideal ratio} -body {
    set sizing [reference_unwired]
    set open [spaq::polyphase::network [dict get $sizing if_r_ohm] [dict get $sizing if_c_f] 0 Inf 0]
    set loaded [spaq::if_sizing::network $sizing typical]
    set points [spaq::polyphase::linear_points 61 {*}$band]
    set poles [lmap r [dict get $sizing if_r_ohm] c [dict get $sizing if_c_f] {
        expr {1.0 / (2 * acos(-1) * $r * $c)}
    }]
    set product [lmap frequency $points {
        spaq::if_sizing::product_irr_db $poles $frequency
    }]
    list [within [lindex [spaq::polyphase::lowest [spaq::polyphase::irr_curve $open $points]] 0] \
             [lindex [spaq::polyphase::lowest $product] 0] 0.01] \
         [within [lindex [spaq::polyphase::irr_min $loaded $points] 0] \
             [lindex [spaq::polyphase::lowest $product] 0] 2.0]
} -result {1 1}

# ------------------------------------------------------------------------------
# Network description
# ------------------------------------------------------------------------------

test polyphase-2.1 {a branch error acts on one branch only} -body {
    set network [spaq::polyphase::network {1000 1500} {1e-12 2e-12} 50 1e5 1e-13 {{2 q_n c 1.1} {1 0 r 0.5}}]
    list [dict get $network branches 1 0 r] [dict get $network branches 1 1 r] \
         [format %.4g [dict get $network branches 2 3 c]] [dict get $network branches 2 2 c]
} -result {500.0 1000 2.2e-12 2e-12}

test polyphase-2.2 {a branch error on a stage that does not exist fails} -body {
    spaq::polyphase::network {1000} {1e-12} 50 1e5 1e-13 {{2 0 r 0.5}}
} -returnCodes error -result {branch error "2 0 r 0.5": stage 2 is not 1 to 1}

test polyphase-2.3 {a branch error on an unknown phase fails} -body {
    spaq::polyphase::network {1000} {1e-12} 50 1e5 1e-13 {{1 4 r 0.5}}
} -returnCodes error -result {branch error "1 4 r 0.5": phase 4 is not 0 to 3 or one of i_p q_p i_n q_n}

test polyphase-2.4 {a branch error on an unknown element fails} -body {
    spaq::polyphase::network {1000} {1e-12} 50 1e5 1e-13 {{1 0 l 0.5}}
} -returnCodes error -result {branch error "1 0 l 0.5": element l is not r or c}

test polyphase-2.5 {lowest value and its place, in both orders} -body {
    list [spaq::polyphase::lowest {52.0 48.5 50.1}] [spaq::polyphase::lowest {50.1 48.5 52.0}] \
         [spaq::polyphase::lowest {48.5 52.0 48.5}]
} -result {{48.5 1} {48.5 1} {48.5 0}}

test polyphase-2.6 {lowest of nothing fails} -body {
    spaq::polyphase::lowest {}
} -returnCodes error -result {no values to take the lowest of}

# ------------------------------------------------------------------------------
# Resistor fault
# ------------------------------------------------------------------------------

test polyphase-3.1 {stage 1 I+ resistor halved gives 30 dB or less at every RC scale} -body {
    lmap scale {0.82 1.0 1.20} {expr {[faulted_floor 1 0.5 $scale] <= 30.0}}
} -result {1 1 1}

test polyphase-3.2 {the same error in stage 4 leaves the filter above 40 dB} -body {
    lmap scale {0.82 1.0 1.20} {expr {[faulted_floor 4 0.5 $scale] > 40.0}}
} -result {1 1 1}

# The fault if_resistor_double_width tiles twice the strings of the stage 1
# I+ resistor, which halves its rppd and keeps its wiring. The predictor
# takes the reference sizing at each corner's own unit values.
proc corner_floors {errors} {
    global band
    set points [spaq::polyphase::linear_points 61 {*}$band]
    return [lmap corner {typical slow_hot fast_cold} {
        lindex [spaq::polyphase::irr_min [spaq::if_sizing::network [reference_sizing] $corner $errors] $points] 0
    }]
}

test polyphase-3.4 {the fault if_resistor_double_width predicts a floor under 45 dB at every corner} -body {
    list [lmap floor [corner_floors {}] {expr {$floor >= 45.0}}] \
        [lmap floor [corner_floors {{1 i_p r 0.5}}] {expr {$floor < 45.0}}]
} -result {{1 1 1} {1 1 1}}

# The design review gives 22.6, 27.8, 37.4 and 43.8 dB for the error in
# stages 1 to 4 of the plan's filter (poles 12.6, 20.4, 33.0 and 53.5 MHz,
# 1.0 to 3.4 kohm). The solver repeats stage 1, comes within 0.4 dB on
# stage 2 and gives 36.4 and 46.4 dB for stages 3 and 4. The review's
# conclusion that only an early error fails the rows still holds.
test polyphase-3.3 {resistor error per stage of the plan's filter} -body {
    set poles {12.6e6 20.4e6 33.0e6 53.5e6}
    set r_ohm {1000.0 1500.0 2250.0 3400.0}
    set c_f [lmap pole $poles r $r_ohm {expr {1.0 / (2 * acos(-1) * $pole * $r)}}]
    set points [spaq::polyphase::linear_points 61 {*}$band]
    set sizing [reference_sizing]
    lmap stage {1 2 3 4} {
        set network [spaq::polyphase::network $r_ohm $c_f [dict get $sizing if_src_ohm] \
            [dict get $sizing if_load_ohm] [dict get $sizing if_load_f] [list [list $stage 0 r 0.5]]]
        format %.1f [lindex [spaq::polyphase::irr_min $network $points] 0]
    }
} -result {22.6 28.2 36.4 46.4}

# ------------------------------------------------------------------------------
# Agreement with ngspice
# ------------------------------------------------------------------------------

test polyphase-4.1 {ideal reference filter within 2 dB of ngspice at 31 points} -body {
    set difference [ideal_difference polyphase_ideal [spaq::if_sizing::network [reference_unwired] typical] 31]
    list [expr {$difference <= 2.0}] [expr {$difference < 0.01}]
} -result {1 1}

test polyphase-4.2 {reference filter with the stage 1 error against ngspice} -body {
    set network [spaq::if_sizing::network [reference_sizing] typical {{1 0 r 0.5}}]
    expr {[ideal_difference polyphase_fault $network 31] <= 2.0}
} -result 1

# ------------------------------------------------------------------------------
# Wire resistance of the branch capacitors
# ------------------------------------------------------------------------------

# Reference at typical without its wiring estimate, with wire resistance in
# series with branch capacitors, each entry {stage phase ohm}
proc with_cap_wire {entries} {
    set network [spaq::if_sizing::network [reference_unwired] typical]
    foreach entry $entries {
        lassign $entry s k ohm
        dict set network branches $s $k rc $ohm
    }
    return $network
}

set cap_wire {{1 0 50.0} {1 1 50.0} {1 2 50.0} {1 3 50.0} {2 1 200.0}}

test polyphase-5.1 {wire resistance of the capacitors within 0.01 dB of ngspice at 7 points} -body {
    set network [with_cap_wire $cap_wire]
    set resistors [regexp -all -line {^rc[0-9]_[0-9] } [ideal_deck $network 7]]
    list $resistors [expr {[ideal_difference polyphase_cap_wire $network 7] < 0.01}]
} -result {5 1}

test polyphase-5.2 {the same wire resistance moves the rejection by more than 0.01 dB} -body {
    set points [spaq::polyphase::linear_points 7 {*}$band]
    set clean [spaq::polyphase::irr_curve [with_cap_wire {}] $points]
    set wired [spaq::polyphase::irr_curve [with_cap_wire $cap_wire] $points]
    expr {[largest_difference $clean $wired] > 0.01}
} -result 1

# ------------------------------------------------------------------------------
# Wiring parasitics
# ------------------------------------------------------------------------------

test polyphase-6.1 {equal shunts of 0.1 and 2 pF on the outputs leave the lowest rejection} -body {
    set clean [wired_floor {} {}]
    lmap farad {0.1e-12 2e-12} {within [wired_floor [every_phase 4 $farad] {}] $clean 1e-6}
} -result {1 1}

test polyphase-6.2 {equal shunts of 2 pF on the outputs do load them} -body {
    lassign [spaq::polyphase::response [wired_reference {} {}] 45e6] clean
    lassign [spaq::polyphase::response [wired_reference [every_phase 4 2e-12] {}] 45e6] loaded
    expr {hypot([lindex $loaded 0], [lindex $loaded 1]) < 0.9 * hypot([lindex $clean 0], [lindex $clean 1])}
} -result 1

# An equal shunt on all four phases adds the same admittance to the ladders
# of both sequences. These ladders are transposes of each other with one
# determinant, so the rejection stays while the gain moves. The measured
# change is below 1e-13 dB at stage 2 and at the inputs.
test polyphase-6.3 {equal 0.5 pF shunts on the stage 2 nodes leave the lowest rejection} -body {
    within [wired_floor [every_phase 2 0.5e-12] {}] [wired_floor {} {}] 1e-6
} -result 1

test polyphase-6.4 {equal 0.5 pF shunts on the filter inputs leave the lowest rejection} -body {
    within [wired_floor [every_phase 0 0.5e-12] {}] [wired_floor {} {}] 1e-6
} -result 1

test polyphase-6.5 {a capacitance of 0 is accepted and changes nothing} -body {
    set points [spaq::polyphase::linear_points 7 {*}$band]
    set clean [spaq::polyphase::irr_curve [wired_reference {} {}] $points]
    set zero [spaq::polyphase::irr_curve [wired_reference {{{1 0} 0}} {{{1 0} {2 3} 0.0}}] $points]
    expr {$zero eq $clean}
} -result 1

test polyphase-7.1 {asymmetric shunt and couplings within 0.01 dB of ngspice at 7 points} -body {
    set network [wired_reference {{{1 0} 0.3e-12}} {{{1 0} {1 1} 0.15e-12} {{0 3} {2 1} 0.2e-12}}]
    expr {[ideal_difference polyphase_parasitics $network 7] < 0.01}
} -result 1

test polyphase-7.2 {the same asymmetric wiring moves the rejection by more than 0.1 dB} -body {
    set points [spaq::polyphase::linear_points 7 {*}$band]
    set clean [spaq::polyphase::irr_curve [wired_reference {} {}] $points]
    set wired [spaq::polyphase::irr_curve [wired_reference {{{1 0} 0.3e-12}} \
        {{{1 0} {1 1} 0.15e-12} {{0 3} {2 1} 0.2e-12}}] $points]
    expr {[largest_difference $clean $wired] > 0.1}
} -result 1

test polyphase-8.1 {a stage past the last fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{{5 0} 1e-13}} {}
} -returnCodes error -result {shunt "{5 0} 1e-13": stage 5 is not 0 to 4}

test polyphase-8.2 {a stage below the input fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{{-1 0} 1e-13}} {}
} -returnCodes error -result {shunt "{-1 0} 1e-13": stage -1 is not 0 to 4}

test polyphase-8.3 {phase 4 fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{{1 4} 1e-13}} {}
} -returnCodes error -result {shunt "{1 4} 1e-13": phase 4 is not 0 to 3 or one of i_p q_p i_n q_n}

test polyphase-8.4 {an unknown phase name fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {} {{{1 0} {1 x_p} 1e-13}}
} -returnCodes error -result {coupling "{1 0} {1 x_p} 1e-13": phase x_p is not 0 to 3 or one of i_p q_p i_n q_n}

test polyphase-8.5 {a negative capacitance fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{{1 0} -1e-15}} {}
} -returnCodes error -result {shunt "{1 0} -1e-15": capacitance -1e-15 is not a finite number of 0 or more}

test polyphase-8.6 {a capacitance that is not a number fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {} {{{1 0} {1 1} abc}}
} -returnCodes error -result {coupling "{1 0} {1 1} abc": capacitance abc is not a finite number of 0 or more}

test polyphase-8.7 {an infinite capacitance fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{{1 0} Inf}} {}
} -returnCodes error -result {shunt "{1 0} Inf": capacitance Inf is not a finite number of 0 or more}

test polyphase-8.8 {a coupling of a node to itself fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {} {{{2 0} {2 0} 1e-13}}
} -returnCodes error -result {coupling "{2 0} {2 0} 1e-13": both ends are if2_i_p}

test polyphase-8.9 {a coupling of a node to itself by name and index fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {} {{{2 i_p} {2 0} 1e-13}}
} -returnCodes error -result {coupling "{2 i_p} {2 0} 1e-13": both ends are if2_i_p}

test polyphase-8.10 {a coupling across the joined output fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {} {{{4 0} {4 1} 1e-13}}
} -returnCodes error -result {coupling "{4 0} {4 1} 1e-13": both ends are if_out_p}

test polyphase-8.11 {a shunt with three words fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{{1 0} 1e-13 1e-13}} {}
} -returnCodes error -result {shunt "{1 0} 1e-13 1e-13" is not {node farad}}

test polyphase-8.12 {a coupling with two words fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {} {{{1 0} 1e-13}}
} -returnCodes error -result {coupling "{1 0} 1e-13" is not {node node farad}}

test polyphase-8.13 {a node of one word fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{1 1e-13}} {}
} -returnCodes error -result {shunt "1 1e-13": node "1" is not {stage phase}}

test polyphase-8.14 {a garbled list fails} -body {
    spaq::polyphase::with_parasitics [four_stages] {{1 0} "1e-13} {}
} -returnCodes error -result {shunts "{1 0} "1e-13" are not a list}

test polyphase-8.15 {a bad shunt set by hand fails in the solver} -body {
    set network [four_stages]
    dict set network shunts {{{1 q_n} 1e-13} {{1 0} -1e-13}}
    spaq::polyphase::response $network 30e6
} -returnCodes error -result {shunt "{1 0} -1e-13": capacitance -1e-13 is not a finite number of 0 or more}

test polyphase-9.1 {two unequal couplings give the same rejection in either order} -body {
    set points [spaq::polyphase::linear_points 7 {*}$band]
    set first {{1 0} {1 1} 0.15e-12}
    set second {{1 0} {2 3} 0.4e-12}
    set forward [spaq::polyphase::irr_curve [wired_reference {} [list $first $second]] $points]
    set backward [spaq::polyphase::irr_curve [wired_reference {} [list $second $first]] $points]
    set alone [spaq::polyphase::irr_curve [wired_reference {} [list $first]] $points]
    list [expr {[largest_difference $forward $backward] < 1e-9}] \
         [expr {[largest_difference $forward $alone] > 0.1}]
} -result {1 1}

test polyphase-9.2 {a second call appends to the wiring already there} -body {
    set network [wired_reference {{{1 0} 0.3e-12}} {{{1 0} {1 1} 0.15e-12}}]
    set network [spaq::polyphase::with_parasitics $network {{{3 i_n} 0.1e-12}} {{{0 3} {2 1} 0.2e-12}}]
    list [dict get $network shunts] [dict get $network couplings]
} -result {{{{1 0} 3e-13} {{3 2} 1e-13}} {{{1 0} {1 1} 1.5e-13} {{0 3} {2 1} 2e-13}}}

test polyphase-9.3 {an RC scale keeps the wiring} -body {
    set network [wired_reference {{{1 0} 0.3e-12}} {{{1 0} {1 1} 0.15e-12}}]
    set scaled [spaq::polyphase::rc_scaled $network 1.2]
    list [expr {[dict get $scaled shunts] eq [dict get $network shunts]}] \
         [expr {[dict get $scaled couplings] eq [dict get $network couplings]}]
} -result {1 1}

cleanupTests

# ==============================================================================
# polyphase.tcl   Nodal prediction of the IF polyphase filter
# ==============================================================================

namespace eval spaq::polyphase {
    variable phases {i_p q_p i_n q_n}
    variable pi     3.14159265358979323846
}

# ------------------------------------------------------------------------------
# Network description
# ------------------------------------------------------------------------------

# Build a network from per-stage values, stage 1 first. Each error is a list
# {stage phase element factor} with stage from 1, phase as index or name and
# element r or c. A load of Inf ohm and 0 F leaves the outputs open, and a
# source of 0 ohm drives the inputs directly.
proc spaq::polyphase::network {r_ohm c_f src_ohm load_ohm load_f {errors {}}} {
    variable phases
    if {[llength $r_ohm] != [llength $c_f] || [llength $r_ohm] < 1} {
        error "network needs one R and one C per stage, got [llength $r_ohm] and [llength $c_f]"
    }
    set stages [llength $r_ohm]

    # Branch values
    set branches [dict create]
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            dict set branches $s $k r [lindex $r_ohm [expr {$s - 1}]]
            dict set branches $s $k c [lindex $c_f [expr {$s - 1}]]
        }
    }

    # Branch errors
    foreach entry $errors {
        if {[llength $entry] != 4} {
            error "branch error \"$entry\" is not {stage phase element factor}"
        }
        lassign $entry s phase element factor
        if {![string is integer -strict $s] || $s < 1 || $s > $stages} {
            error "branch error \"$entry\": stage $s is not 1 to $stages"
        }
        set k [phase_index $phase]
        if {$k < 0} {
            error "branch error \"$entry\": phase $phase is not 0 to 3 or one of $phases"
        }
        if {$element ni {r c}} {
            error "branch error \"$entry\": element $element is not r or c"
        }
        if {![string is double -strict $factor] || $factor <= 0} {
            error "branch error \"$entry\": factor $factor is not a positive number"
        }
        dict set branches $s $k $element \
            [expr {[dict get $branches $s $k $element] * $factor}]
    }

    return [dict create stages $stages branches $branches \
        src_ohm $src_ohm load_ohm $load_ohm load_f $load_f]
}

# Phase index 0 to 3 of a phase given as index or name, -1 if neither
proc spaq::polyphase::phase_index {phase} {
    variable phases
    set k [lsearch -exact $phases $phase]
    if {$k < 0 && [string is integer -strict $phase] && $phase >= 0 && $phase < 4} {
        set k [expr {int($phase)}]
    }
    return $k
}

# Copy of a network with every R and C multiplied by its own factor. Shunts
# and couplings are wiring and keep their values.
proc spaq::polyphase::scaled {network r_factor c_factor} {
    set branches [dict get $network branches]
    dict for {s phases} $branches {
        dict for {k values} $phases {
            dict set branches $s $k r [expr {[dict get $values r] * $r_factor}]
            dict set branches $s $k c [expr {[dict get $values c] * $c_factor}]
        }
    }
    dict set network branches $branches
    return $network
}

# RC product scale split evenly between R and C
proc spaq::polyphase::rc_scaled {network scale} {
    set root [expr {sqrt($scale)}]
    return [scaled $network $root $root]
}

# ------------------------------------------------------------------------------
# Wiring parasitics
# ------------------------------------------------------------------------------

# Network with wiring capacitance added to any it already carries. A shunt
# {node farad} goes from a node to ground and a coupling {node node farad}
# joins two nodes. A node is {stage phase}, stage 0 the filter input after
# the source resistor and stage == stages the joined output, where phases 0
# and 1 are both if_out_p. With a source of 0 ohm the inputs are driven, so
# wiring on them has no effect.
proc spaq::polyphase::with_parasitics {network shunts couplings} {
    set stages [dict get $network stages]
    set shunts [checked_shunts $stages $shunts]
    set couplings [checked_couplings $stages $couplings]
    dict lappend network shunts {*}$shunts
    dict lappend network couplings {*}$couplings
    return $network
}

# Shunts as {{stage k} farad}, or an error naming the first bad entry
proc spaq::polyphase::checked_shunts {stages shunts} {
    if {[catch {llength $shunts}]} {
        error "shunts \"$shunts\" are not a list"
    }
    set checked {}
    foreach entry $shunts {
        if {[catch {llength $entry} words] || $words != 2} {
            error "shunt \"$entry\" is not {node farad}"
        }
        lassign $entry node farad
        set label "shunt \"$entry\""
        lappend checked [list [checked_node $stages $node $label] \
            [checked_farad $farad $label]]
    }
    return $checked
}

# Couplings as {{stage k} {stage k} farad}, or an error naming the first
# bad entry. With one_net, both ends may lie on one net.
proc spaq::polyphase::checked_couplings {stages couplings {one_net 0}} {
    if {[catch {llength $couplings}]} {
        error "couplings \"$couplings\" are not a list"
    }
    set checked {}
    foreach entry $couplings {
        if {[catch {llength $entry} words] || $words != 3} {
            error "coupling \"$entry\" is not {node node farad}"
        }
        lassign $entry first second farad
        set label "coupling \"$entry\""
        set first [checked_node $stages $first $label]
        set second [checked_node $stages $second $label]
        set net [node_net $stages {*}$first]
        if {!$one_net && $net eq [node_net $stages {*}$second]} {
            error "$label: both ends are $net"
        }
        lappend checked [list $first $second [checked_farad $farad $label]]
    }
    return $checked
}

proc spaq::polyphase::checked_node {stages node label} {
    variable phases
    if {[catch {llength $node} words] || $words != 2} {
        error "$label: node \"$node\" is not {stage phase}"
    }
    lassign $node s phase
    if {![string is integer -strict $s] || $s < 0 || $s > $stages} {
        error "$label: stage $s is not 0 to $stages"
    }
    set k [phase_index $phase]
    if {$k < 0} {
        error "$label: phase $phase is not 0 to 3 or one of $phases"
    }
    return [list [expr {int($s)}] $k]
}

proc spaq::polyphase::checked_farad {farad label} {
    if {![string is double -strict $farad] || !($farad >= 0.0 && $farad < Inf)} {
        error "$label: capacitance $farad is not a finite number of 0 or more"
    }
    return [expr {double($farad)}]
}

# Net of phase k after stage s, named as in the schematic netlist
proc spaq::polyphase::node_net {stages s k} {
    variable phases
    if {$s == $stages} {
        return [lindex {if_out_p if_out_p if_out_n if_out_n} $k]
    }
    if {$s == 0} {
        return if_[lindex $phases $k]
    }
    return if${s}_[lindex $phases $k]
}

# ------------------------------------------------------------------------------
# Complex linear solver
# ------------------------------------------------------------------------------

# Gaussian elimination with partial pivoting. The matrix is a list of rows of
# complex pairs {re im}, and each right-hand side a list of complex pairs.
# Returns one solution vector per right-hand side.
proc spaq::polyphase::solve {matrix columns} {
    set n [llength $matrix]
    set width [expr {$n + [llength $columns]}]

    # Augmented rows
    set a {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $n} {
            error "nodal matrix row $i has [llength $row] entries, not $n"
        }
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        lappend a $row
    }

    # Forward elimination
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set largest -1.0
        for {set i $k} {$i < $n} {incr i} {
            lassign [lindex $a $i $k] re im
            set size [expr {$re * $re + $im * $im}]
            if {$size > $largest} {
                set pivot $i
                set largest $size
            }
        }
        if {$largest <= 0.0} {
            error "nodal matrix is singular at row $k"
        }
        if {$pivot != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $row
        }
        set top [lindex $a $k]
        lassign [lindex $top $k] p_re p_im
        set size [expr {$p_re * $p_re + $p_im * $p_im}]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $a $i]
            lassign [lindex $row $k] xr xi
            if {$xr == 0.0 && $xi == 0.0} {
                continue
            }
            set fr [expr {($xr * $p_re + $xi * $p_im) / $size}]
            set fi [expr {($xi * $p_re - $xr * $p_im) / $size}]
            lset row $k {0.0 0.0}
            for {set j [expr {$k + 1}]} {$j < $width} {incr j} {
                lassign [lindex $top $j] ur ui
                if {$ur == 0.0 && $ui == 0.0} {
                    continue
                }
                lassign [lindex $row $j] vr vi
                lset row $j [list [expr {$vr - ($fr * $ur - $fi * $ui)}] \
                                  [expr {$vi - ($fr * $ui + $fi * $ur)}]]
            }
            lset a $i $row
        }
    }

    # Back substitution
    set solutions {}
    for {set c $n} {$c < $width} {incr c} {
        set x [lrepeat $n {0.0 0.0}]
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            set row [lindex $a $i]
            lassign [lindex $row $c] sr si
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $row $j] mr mi
                lassign [lindex $x $j] xr xi
                set sr [expr {$sr - ($mr * $xr - $mi * $xi)}]
                set si [expr {$si - ($mr * $xi + $mi * $xr)}]
            }
            lassign [lindex $row $i] dr di
            set size [expr {$dr * $dr + $di * $di}]
            lset x $i [list [expr {($sr * $dr + $si * $di) / $size}] \
                            [expr {($si * $dr - $sr * $di) / $size}]]
        }
        lappend solutions $x
    }
    return $solutions
}

# Nodal matrix and right-hand sides of elements {node node g b}. A node is
# an unknown's index, "ground" or {fixed label}, where sources gives each
# label its voltage in every right-hand side as a list of {re im}.
proc spaq::polyphase::stamp {count elements sources} {
    set matrix [lrepeat $count [lrepeat $count {0.0 0.0}]]
    set width [llength [lindex [dict values $sources] 0]]
    set columns [lrepeat $width [lrepeat $count {0.0 0.0}]]
    foreach element $elements {
        lassign $element first second g b
        foreach {here there} [list $first $second $second $first] {
            if {![string is integer -strict $here]} {
                continue
            }
            lassign [lindex $matrix $here $here] re im
            lset matrix $here $here [list [expr {$re + $g}] [expr {$im + $b}]]
            if {[string is integer -strict $there]} {
                lassign [lindex $matrix $here $there] re im
                lset matrix $here $there [list [expr {$re - $g}] [expr {$im - $b}]]
            } elseif {[lindex $there 0] eq "fixed"} {
                set c 0
                foreach voltage [dict get $sources [lindex $there 1]] {
                    lassign $voltage vr vi
                    lassign [lindex $columns $c $here] re im
                    lset columns $c $here [list [expr {$re + $g * $vr - $b * $vi}] \
                                               [expr {$im + $g * $vi + $b * $vr}]]
                    incr c
                }
            }
        }
    }
    return [list $matrix $columns]
}

# ------------------------------------------------------------------------------
# Nodal analysis of the four-phase network
# ------------------------------------------------------------------------------

# Source k has phase +k*90 degrees in the wanted sequence (Q leads I) and
# -k*90 degrees in the image sequence
proc spaq::polyphase::source_voltage {sequence k} {
    switch -- $sequence {
        wanted  {set sign 1}
        image   {set sign -1}
        default {error "sequence $sequence is not wanted or image"}
    }
    set phase [expr {$sign * $k}]
    return [lindex {{1.0 0.0} {0.0 1.0} {-1.0 0.0} {0.0 -1.0}} [expr {$phase % 4}]]
}

# Differential output V(if_out_p) - V(if_out_n) of both sequences at one
# frequency, as {wanted image} complex pairs
proc spaq::polyphase::response {network frequency_hz} {
    variable pi
    set stages   [dict get $network stages]
    set branches [dict get $network branches]
    set src_ohm  [dict get $network src_ohm]
    set w [expr {2.0 * $pi * $frequency_hz}]

    # Node references: unknown index, {fixed k} or ground
    set count 0
    set nodes [dict create]
    for {set k 0} {$k < 4} {incr k} {
        if {$src_ohm == 0} {
            dict set nodes 0 $k [list fixed $k]
        } else {
            dict set nodes 0 $k $count
            incr count
        }
    }
    for {set s 1} {$s < $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            dict set nodes $s $k $count
            incr count
        }
    }
    set out_p $count
    set out_n [expr {$count + 1}]
    incr count 2
    foreach k {0 1 2 3} node [list $out_p $out_p $out_n $out_n] {
        dict set nodes $stages $k $node
    }

    # Elements
    # Source of each phase, with the line that joins it to the filter
    set elements {}
    if {$src_ohm != 0} {
        set extra {0.0 0.0 0.0 0.0}
        if {[dict exists $network src_extra_ohm]} {
            set extra [dict get $network src_extra_ohm]
        }
        for {set k 0} {$k < 4} {incr k} {
            lappend elements [list [list fixed $k] [dict get $nodes 0 $k] \
                [expr {1.0 / ($src_ohm + [lindex $extra $k])}] 0.0]
        }
    }
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            set previous [expr {($k + 3) % 4}]
            set input  [dict get $nodes [expr {$s - 1}] $k]
            set before [dict get $nodes [expr {$s - 1}] $previous]
            set output [dict get $nodes $s $k]
            set r [dict get $branches $s $k r]
            set c [dict get $branches $s $k c]
            lappend elements [list $input $output [expr {1.0 / $r}] 0.0]
            if {[dict exists $branches $s $k rc] && [dict get $branches $s $k rc] > 0} {
                # Capacitor with wire resistance in series, jwC / (1 + jwRC)
                set x [expr {$w * $c * [dict get $branches $s $k rc]}]
                set size [expr {1.0 + $x * $x}]
                lappend elements [list $before $output [expr {$w * $c * $x / $size}] \
                    [expr {$w * $c / $size}]]
            } else {
                lappend elements [list $before $output 0.0 [expr {$w * $c}]]
            }
        }
    }
    set load_g [expr {1.0 / [dict get $network load_ohm]}]
    set load_b [expr {$w * [dict get $network load_f]}]
    foreach node [list $out_p $out_n] {
        lappend elements [list $node ground $load_g $load_b]
    }

    # Wiring parasitics
    set shunts {}
    if {[dict exists $network shunts]} {
        set shunts [dict get $network shunts]
    }
    set couplings {}
    if {[dict exists $network couplings]} {
        set couplings [dict get $network couplings]
    }
    foreach entry [checked_shunts $stages $shunts] {
        lassign $entry node farad
        lappend elements [list [dict get $nodes {*}$node] ground 0.0 [expr {$w * $farad}]]
    }
    foreach entry [checked_couplings $stages $couplings] {
        lassign $entry first second farad
        lappend elements [list [dict get $nodes {*}$first] [dict get $nodes {*}$second] \
            0.0 [expr {$w * $farad}]]
    }

    # Stamps, with each fixed source k driven by its wanted and image voltage
    set sources [dict create]
    for {set k 0} {$k < 4} {incr k} {
        dict set sources $k [list [source_voltage wanted $k] [source_voltage image $k]]
    }
    lassign [stamp $count $elements $sources] matrix columns

    # Solution
    set result {}
    foreach x [solve $matrix $columns] {
        lassign [lindex $x $out_p] p_re p_im
        lassign [lindex $x $out_n] n_re n_im
        lappend result [list [expr {$p_re - $n_re}] [expr {$p_im - $n_im}]]
    }
    return $result
}

# Image rejection in dB at one frequency
proc spaq::polyphase::irr_db {network frequency_hz} {
    lassign [response $network $frequency_hz] wanted image
    lassign $wanted wr wi
    lassign $image ir ii
    set image_size [expr {hypot($ir, $ii)}]
    if {$image_size == 0.0} {
        return Inf
    }
    return [expr {20.0 * log10(hypot($wr, $wi) / $image_size)}]
}

# Image rejection at each of a list of frequencies
proc spaq::polyphase::irr_curve {network frequencies_hz} {
    set curve {}
    foreach frequency_hz $frequencies_hz {
        lappend curve [irr_db $network $frequency_hz]
    }
    return $curve
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Points of an ngspice "ac lin" sweep
proc spaq::polyphase::linear_points {count start_hz stop_hz} {
    if {$count < 2} {
        return [list $start_hz]
    }
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$start_hz + ($stop_hz - $start_hz) * $i / ($count - 1.0)}]
    }
    return $points
}

# Lowest value of a list and its position, the first one on a tie
proc spaq::polyphase::lowest {values} {
    if {[llength $values] == 0} {
        error "no values to take the lowest of"
    }
    set best 0
    set i 0
    foreach value $values {
        if {$value < [lindex $values $best]} {
            set best $i
        }
        incr i
    }
    return [list [lindex $values $best] $best]
}

# Lowest image rejection over a band, as {irr_db frequency_hz}
proc spaq::polyphase::irr_min {network frequencies_hz} {
    lassign [lowest [irr_curve $network $frequencies_hz]] value index
    return [list $value [lindex $frequencies_hz $index]]
}

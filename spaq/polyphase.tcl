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
        set k [lsearch -exact $phases $phase]
        if {$k < 0} {
            if {[string is integer -strict $phase] && $phase >= 0 && $phase < 4} {
                set k $phase
            } else {
                error "branch error \"$entry\": phase $phase is not 0 to 3 or one of $phases"
            }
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

# Copy of a network with every R and C multiplied by its own factor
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

    # Empty system
    set matrix [lrepeat $count [lrepeat $count {0.0 0.0}]]
    set rhs [dict create]
    foreach sequence {wanted image} {
        dict set rhs $sequence [lrepeat $count {0.0 0.0}]
    }

    # Elements
    set elements {}
    if {$src_ohm != 0} {
        for {set k 0} {$k < 4} {incr k} {
            lappend elements [list [list fixed $k] [dict get $nodes 0 $k] \
                [expr {1.0 / $src_ohm}] 0.0]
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
            lappend elements [list $before $output 0.0 [expr {$w * $c}]]
        }
    }
    set load_g [expr {1.0 / [dict get $network load_ohm]}]
    set load_b [expr {$w * [dict get $network load_f]}]
    foreach node [list $out_p $out_n] {
        lappend elements [list $node ground $load_g $load_b]
    }

    # Stamps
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
                foreach sequence {wanted image} {
                    lassign [source_voltage $sequence [lindex $there 1]] vr vi
                    set column [dict get $rhs $sequence]
                    lassign [lindex $column $here] re im
                    lset column $here [list [expr {$re + $g * $vr - $b * $vi}] \
                                            [expr {$im + $g * $vi + $b * $vr}]]
                    dict set rhs $sequence $column
                }
            }
        }
    }

    # Solution
    set result {}
    foreach x [solve $matrix [list [dict get $rhs wanted] [dict get $rhs image]]] {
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

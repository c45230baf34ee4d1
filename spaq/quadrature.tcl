# ==============================================================================
# quadrature.tcl   RF and LO quadrature networks and the mixer sign rule
# ==============================================================================

namespace eval spaq::quadrature {
    variable pi 3.14159265358979323846

    # Multipliers of the complex mixer: RF phase, LO phase, IF output, sign
    variable multipliers {
        mix_ii i i i  1
        mix_qq q q i  1
        mix_qi q i q  1
        mix_iq i q q -1
    }
}

# ------------------------------------------------------------------------------
# Complex numbers as {re im}
# ------------------------------------------------------------------------------

proc spaq::quadrature::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc spaq::quadrature::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc spaq::quadrature::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc spaq::quadrature::conj {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc spaq::quadrature::scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc spaq::quadrature::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# j times a
proc spaq::quadrature::rotate {a} {
    return [list [expr {-[lindex $a 1]}] [lindex $a 0]]
}

proc spaq::quadrature::polar {size degrees} {
    variable pi
    set angle [expr {$degrees * $pi / 180.0}]
    return [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
}

proc spaq::quadrature::ratio_db {a b} {
    set below [magnitude $b]
    if {$below == 0.0} {
        return Inf
    }
    return [expr {20.0 * log10([magnitude $a] / $below)}]
}

# ------------------------------------------------------------------------------
# Network description
# ------------------------------------------------------------------------------

# A two-input network: rf_p (or lo_p) drives the first stage's inputs i_p and
# q_p, and the n input drives i_n and q_n, each through src_ohm. Each output
# carries a load of one or more {frequency_hz g_s c_f} points, taken between
# points by straight lines and held beyond them. Errors are as in
# spaq::polyphase::network.
proc spaq::quadrature::network {r_ohm c_f src_ohm load {errors {}}} {
    if {![string is double -strict $src_ohm] || $src_ohm < 0} {
        error "source resistance $src_ohm is not a number of 0 or more"
    }
    set network [spaq::polyphase::network $r_ohm $c_f $src_ohm Inf 0.0 $errors]
    dict set network load [checked_load $load]
    return $network
}

proc spaq::quadrature::checked_load {load} {
    if {[catch {llength $load} count] || $count < 1} {
        error "load \"$load\" has no {frequency_hz g_s c_f} point"
    }
    set points {}
    foreach point $load {
        if {[catch {llength $point} words] || $words != 3} {
            error "load point \"$point\" is not {frequency_hz g_s c_f}"
        }
        foreach value $point {
            if {![string is double -strict $value] || !($value >= 0.0 && $value < Inf)} {
                error "load point \"$point\" holds $value, not a finite number of 0 or more"
            }
        }
        lappend points [lmap value $point {expr {double($value)}}]
    }
    return [lsort -real -index 0 $points]
}

# Load admittance {g b} at one frequency
proc spaq::quadrature::load_at {load frequency_hz} {
    variable pi
    set w [expr {2.0 * $pi * $frequency_hz}]
    set first [lindex $load 0]
    set last [lindex $load end]
    if {$frequency_hz <= [lindex $first 0]} {
        lassign $first - g c
    } elseif {$frequency_hz >= [lindex $last 0]} {
        lassign $last - g c
    } else {
        foreach low [lrange $load 0 end-1] high [lrange $load 1 end] {
            lassign $low f1 g1 c1
            lassign $high f2 g2 c2
            if {$frequency_hz <= $f2} {
                set t [expr {($frequency_hz - $f1) / ($f2 - $f1)}]
                set g [expr {$g1 + $t * ($g2 - $g1)}]
                set c [expr {$c1 + $t * ($c2 - $c1)}]
                break
            }
        }
    }
    return [list $g [expr {$w * $c}]]
}

# ------------------------------------------------------------------------------
# Nodal analysis
# ------------------------------------------------------------------------------

# Output phasors {i_p q_p i_n q_n} for a differential source of 1 V open
# circuit (+0.5 V on p, -0.5 V on n). Node {0 k} is the p input for k = 0
# and 1 and the n input for k = 2 and 3; shunts and couplings on it act
# on that input net.
proc spaq::quadrature::outputs {network frequency_hz} {
    variable pi
    set stages   [dict get $network stages]
    set branches [dict get $network branches]
    set src_ohm  [dict get $network src_ohm]
    set w [expr {2.0 * $pi * $frequency_hz}]

    # Nodes: inputs, then each stage's four outputs
    set nodes [dict create]
    if {$src_ohm == 0} {
        foreach k {0 1 2 3} side {p p n n} {
            dict set nodes 0 $k [list fixed $side]
        }
        set count 0
    } else {
        foreach k {0 1 2 3} index {0 0 1 1} {
            dict set nodes 0 $k $index
        }
        set count 2
    }
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            dict set nodes $s $k $count
            incr count
        }
    }

    # Elements as {node node g b}
    set elements {}
    if {$src_ohm != 0} {
        lappend elements [list {fixed p} 0 [expr {1.0 / $src_ohm}] 0.0]
        lappend elements [list {fixed n} 1 [expr {1.0 / $src_ohm}] 0.0]
    }
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            set input  [dict get $nodes [expr {$s - 1}] $k]
            set before [dict get $nodes [expr {$s - 1}] [expr {($k + 3) % 4}]]
            set output [dict get $nodes $s $k]
            set r [dict get $branches $s $k r]
            set c [dict get $branches $s $k c]
            lappend elements [list $input $output [expr {1.0 / $r}] 0.0]
            set rc 0.0
            if {[dict exists $branches $s $k rc]} {
                set rc [dict get $branches $s $k rc]
            }
            # Capacitor with its series resistance, jwC / (1 + jwRC)
            set x [expr {$w * $c * $rc}]
            set size [expr {1.0 + $x * $x}]
            lappend elements [list $before $output [expr {$w * $c * $x / $size}] \
                [expr {$w * $c / $size}]]
        }
    }
    lassign [load_at [dict get $network load] $frequency_hz] load_g load_b
    for {set k 0} {$k < 4} {incr k} {
        lappend elements [list [dict get $nodes $stages $k] ground $load_g $load_b]
    }
    foreach key {shunts couplings} {
        set $key {}
        if {[dict exists $network $key]} {
            set $key [dict get $network $key]
        }
    }
    foreach entry [spaq::polyphase::checked_shunts $stages $shunts] {
        lassign $entry node farad
        lappend elements [list [dict get $nodes {*}$node] ground 0.0 [expr {$w * $farad}]]
    }
    foreach entry [spaq::polyphase::checked_couplings $stages $couplings 1] {
        lassign $entry first second farad
        set a [dict get $nodes {*}$first]
        set b [dict get $nodes {*}$second]
        if {$a ne $b} {
            lappend elements [list $a $b 0.0 [expr {$w * $farad}]]
        }
    }

    # Stamps
    lassign [spaq::polyphase::stamp $count $elements \
        [dict create p {{0.5 0.0}} n {{-0.5 0.0}}]] matrix columns
    set x [lindex [spaq::polyphase::solve $matrix $columns] 0]
    set result {}
    for {set k 0} {$k < 4} {incr k} {
        lappend result [lindex $x [dict get $nodes $stages $k]]
    }
    return $result
}

# Differential I and Q, {vi vq}
proc spaq::quadrature::iq {network frequency_hz} {
    lassign [outputs $network $frequency_hz] i_p q_p i_n q_n
    return [list [sub $i_p $i_n] [sub $q_p $q_n]]
}

# ------------------------------------------------------------------------------
# Figures of a network
# ------------------------------------------------------------------------------

# Figures of {vi vq}: sequence rejection, phase of Q against I, amplitude
# error and the I amplitude against the available 0.5 V. The wanted
# sequence is the one in which Q leads I, vi - j vq.
proc spaq::quadrature::figures {pair} {
    variable pi
    lassign $pair vi vq
    set wanted [sub $vi [rotate $vq]]
    set unwanted [add $vi [rotate $vq]]
    if {[magnitude $vi] == 0.0} {
        error "the I output is zero"
    }
    set ratio [mul $vq [conj $vi]]
    set phase [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180.0 / $pi}]
    return [dict create \
        seq_rej_db       [ratio_db $wanted $unwanted] \
        phase_qi_deg     $phase \
        phase_error_deg  [expr {$phase - 90.0}] \
        amplitude_error_db [ratio_db $vq $vi] \
        gain_db          [expr {20.0 * log10([magnitude $vi] / 0.5)}]]
}

# Figures over a list of frequencies: the lowest sequence rejection and its
# frequency, the figures at the centre point, and the phase and amplitude
# errors of largest size with their signs
proc spaq::quadrature::sweep {network frequencies_hz} {
    if {[llength $frequencies_hz] == 0} {
        error "no frequencies to sweep"
    }
    set lowest Inf
    set lowest_hz ""
    set phase_error 0.0
    set amplitude_error 0.0
    set centre [expr {[llength $frequencies_hz] / 2}]
    set index 0
    foreach frequency_hz $frequencies_hz {
        set here [figures [iq $network $frequency_hz]]
        if {[dict get $here seq_rej_db] < $lowest} {
            set lowest [dict get $here seq_rej_db]
            set lowest_hz $frequency_hz
        }
        if {abs([dict get $here phase_error_deg]) > abs($phase_error)} {
            set phase_error [dict get $here phase_error_deg]
        }
        if {abs([dict get $here amplitude_error_db]) > abs($amplitude_error)} {
            set amplitude_error [dict get $here amplitude_error_db]
        }
        if {$index == $centre} {
            set middle $here
        }
        incr index
    }
    return [dict create seq_rej_min_db $lowest seq_rej_min_hz $lowest_hz \
        phase_qi_deg [dict get $middle phase_qi_deg] \
        phase_error_max_deg $phase_error amplitude_error_max_db $amplitude_error \
        gain_db [dict get $middle gain_db]]
}

# ------------------------------------------------------------------------------
# Sign rule of the complex mixer
# ------------------------------------------------------------------------------

# IF I and Q of the four multipliers for RF and LO given as {I Q} phasors.
# Each product is taken at the difference frequency: rf times the conjugate
# of lo when RF lies above LO (upper), and its conjugate when RF lies below.
proc spaq::quadrature::mix {rf lo sideband {table ""}} {
    if {$table eq ""} {
        set table $spaq::quadrature::multipliers
    }
    if {$sideband ni {upper lower}} {
        error "sideband $sideband is not upper or lower"
    }
    set phasors [dict create rf_i [lindex $rf 0] rf_q [lindex $rf 1] \
        lo_i [lindex $lo 0] lo_q [lindex $lo 1]]
    set out [dict create i {0.0 0.0} q {0.0 0.0}]
    set products [dict create]
    foreach {name rf_phase lo_phase if_phase sign} $table {
        set product [scale [mul [dict get $phasors rf_$rf_phase] \
            [conj [dict get $phasors lo_$lo_phase]]] 0.5]
        if {$sideband eq "lower"} {
            set product [conj $product]
        }
        dict set products $name $product
        dict set out $if_phase [add [dict get $out $if_phase] [scale $product $sign]]
    }
    return [dict create if_i [dict get $out i] if_q [dict get $out q] products $products]
}

# The IF's wanted-sequence part (Q leading I), which the IF filter passes
proc spaq::quadrature::wanted_part {mixed} {
    return [scale [sub [dict get $mixed if_i] [rotate [dict get $mixed if_q]]] 0.5]
}

# Sign rule figures for RF and LO {I Q} pairs: the wanted signal against
# twice the mix_ii product, the image's wanted-sequence part against the
# same, and their ratio, all in dB
proc spaq::quadrature::rule {rf_upper rf_lower lo {table ""}} {
    set upper [mix $rf_upper $lo upper $table]
    set lower [mix $rf_lower $lo lower $table]
    set reference [scale [dict get $upper products mix_ii] 2.0]
    set wanted [wanted_part $upper]
    set image [wanted_part $lower]
    return [dict create \
        wanted_db [ratio_db $wanted $reference] \
        image_db  [ratio_db $image $reference] \
        irr_db    [ratio_db $wanted $image]]
}

# Limits of the sign rule: the wanted signal within 0.5 dB of twice one
# product and the image 40 dB below it
proc spaq::quadrature::rule_failures {figures} {
    set failures {}
    if {![string is double -strict [dict get $figures wanted_db]]
            || abs([dict get $figures wanted_db]) > 0.5} {
        lappend failures [format "wanted signal %.2f dB from twice one product, more than 0.5 dB" \
            [dict get $figures wanted_db]]
    }
    if {!([dict get $figures image_db] <= -40.0)} {
        lappend failures [format "image %.2f dB below twice one product, less than 40 dB" \
            [expr {-[dict get $figures image_db]}]]
    }
    return $failures
}

# {I Q} pair of a network from its printed figures: Q at phase_qi_deg
# against I, amplitude_error_db larger
proc spaq::quadrature::pair_from {phase_qi_deg amplitude_error_db} {
    return [list {1.0 0.0} [polar [expr {pow(10.0, $amplitude_error_db / 20.0)}] $phase_qi_deg]]
}

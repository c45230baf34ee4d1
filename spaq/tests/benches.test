# ==============================================================================
# benches.test   Tests of the rf_ac and lo_ac bench writers
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set quadrature_sizing {rf_band_hz {5.125e9 5.25e9} lo_band_hz {5.12e9 5.22e9}}
set benches_dir [file join $test_build benches]
file delete -force $benches_dir
foreach kind {rf lo} {
    spaq::benches::write_quadrature_ac $kind $quadrature_sizing reference \
        [file join $benches_dir ${kind}_ac.sp]
    dict set quadrature_decks $kind [read_text [file join $benches_dir ${kind}_ac.sp]]
}

# One-stage stand-in, 100 ohm and 306.7 fF
set one_stage [list [list 100.0 306.7e-15]]
set one_stage_pole_hz [expr {1.0 / (2.0 * acos(-1.0) * 100.0 * 306.7e-15)}]

# Two-stage stand-in, poles at 5.0 GHz and 5.4 GHz
set two_stage {{100.0 318.31e-15} {100.0 294.73e-15}}

proc bench_elements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {$line eq ".control"} {
            break
        }
        if {$line ne "" && [string index $line 0] ni {* .}} {
            lappend lines $line
        }
    }
    return $lines
}

# npn13G2 instances per base net
proc bench_bases {text} {
    set counts [dict create]
    foreach line [bench_elements $text] {
        if {[lindex $line 5] eq "npn13G2"} {
            dict incr counts [lindex $line 2]
        }
    }
    return [lsort -stride 2 $counts]
}

# ------------------------------------------------------------------------------
# Runs on the stand-in networks
# ------------------------------------------------------------------------------

# Bench of a kind and band on a stand-in network from tests/cases, with the
# kit's typical HBT models and extra top-level elements. Without the
# multipliers the outputs are left open.
proc stand_in_run {name kind band stand_in {extra {}} {multipliers 1}} {
    global cases
    set folder [run_folder benches_$name]
    file copy [file join $cases $stand_in] $folder
    set file [file join $folder ${kind}_ac.sp]
    spaq::benches::write_quadrature_ac $kind [dict create ${kind}_band_hz $band] $name $file
    set body {}
    foreach line [lrange [split [read_text $file] \n] 1 end] {
        if {$multipliers || ![regexp {^[xriv]mix} $line]} {
            lappend body $line
        }
    }
    set deck [join [list "${kind}_ac bench of $name on $stand_in" \
        ".lib cornerHBT.lib hbt_typ" ".include $stand_in" {*}$extra {*}$body] \n]
    return [figures [run_ngspice $folder $deck]]
}

# Complex numbers as {re im}
proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc complex_size {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Differential outputs {vi vq} of a stand-in by nodal analysis. Each stage is
# {r_ohm c_f}, the source is 0.5 V on each side behind src_ohm, and loads
# holds one admittance {g b} for each output, in the order i_p q_p i_n q_n.
proc network_outputs {stages frequency_hz src_ohm loads {swapped 0}} {
    set w [expr {2.0 * acos(-1.0) * $frequency_hz}]
    set count [expr {2 + 4 * [llength $stages]}]

    # Elements {node node admittance}, node 0 the p input and 1 the n input
    set elements [list [list {fixed 0.5} 0 [list [expr {1.0 / $src_ohm}] 0.0]] \
                       [list {fixed -0.5} 1 [list [expr {1.0 / $src_ohm}] 0.0]]]
    set inputs {0 0 1 1}
    set s 0
    foreach stage $stages {
        lassign $stage r_ohm c_f
        set direct [list [expr {1.0 / $r_ohm}] 0.0]
        set cross  [list 0.0 [expr {$w * $c_f}]]
        if {$swapped} {
            lassign [list $cross $direct] direct cross
        }
        set outputs {}
        for {set k 0} {$k < 4} {incr k} {
            set output [expr {2 + 4 * $s + $k}]
            lappend elements [list [lindex $inputs $k] $output $direct] \
                [list [lindex $inputs [expr {($k + 3) % 4}]] $output $cross]
            lappend outputs $output
        }
        set inputs $outputs
        incr s
    }
    foreach node $inputs y $loads {
        lappend elements [list ground $node $y]
    }

    # Stamps
    set matrix [lrepeat $count [lrepeat $count {0.0 0.0}]]
    set rhs [lrepeat $count {0.0 0.0}]
    foreach element $elements {
        lassign $element first second y
        lassign $y g b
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
                set v [lindex $there 1]
                lassign [lindex $rhs $here] re im
                lset rhs $here [list [expr {$re + $g * $v}] [expr {$im + $b * $v}]]
            }
        }
    }

    set x [lindex [spaq::polyphase::solve $matrix [list $rhs]] 0]
    lassign $inputs i_p q_p i_n q_n
    set vi [list [expr {[lindex $x $i_p 0] - [lindex $x $i_n 0]}] [expr {[lindex $x $i_p 1] - [lindex $x $i_n 1]}]]
    set vq [list [expr {[lindex $x $q_p 0] - [lindex $x $q_n 0]}] [expr {[lindex $x $q_p 1] - [lindex $x $q_n 1]}]]
    return [list $vi $vq]
}

# The bench's figures from a nodal analysis at each point of its sweep.
# loads is a command that gives the four output loads at a frequency.
proc expected_figures {stages band loads {swapped 0}} {
    set points [spaq::polyphase::linear_points 41 {*}$band]
    set rows {}
    foreach frequency_hz $points {
        lassign [network_outputs $stages $frequency_hz 25.0 [{*}$loads $frequency_hz] $swapped] vi vq
        lassign $vi ir ii
        lassign $vq qr qi
        set wanted   [expr {hypot($ir + $qi, $ii - $qr)}]
        set unwanted [expr {hypot($ir - $qi, $ii + $qr)}]
        lassign [complex_divide $vq $vi] ratio_re ratio_im
        lappend rows [list $frequency_hz [expr {20.0 * log10($wanted / $unwanted)}] \
            [expr {atan2($ratio_im, $ratio_re) * 180.0 / acos(-1.0)}] \
            [expr {20.0 * log10([complex_size $vq] / [complex_size $vi])}] \
            [expr {20.0 * log10([complex_size $vi] / 0.5)}]]
    }

    lassign [lindex $rows 0] lowest_hz lowest phase amplitude
    set phase_worst [expr {$phase - 90.0}]
    set amplitude_worst $amplitude
    foreach row $rows {
        lassign $row frequency_hz seq phase amplitude
        if {$seq < $lowest} {
            set lowest $seq
            set lowest_hz $frequency_hz
        }
        if {abs($phase - 90.0) > abs($phase_worst)} {
            set phase_worst [expr {$phase - 90.0}]
        }
        if {abs($amplitude) > abs($amplitude_worst)} {
            set amplitude_worst $amplitude
        }
    }
    lassign [lindex $rows 20] centre_hz seq phase amplitude gain
    return [dict create seq_rej_min_db $lowest seq_rej_min_hz $lowest_hz phase_qi_deg $phase \
        phase_error_max_deg $phase_worst amplitude_error_max_db $amplitude_worst gain_db $gain \
        first [lindex $rows 0] last [lindex $rows end]]
}

proc open_outputs {frequency_hz} {
    return {{0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}}
}

proc q_resistor {ohm frequency_hz} {
    set y [list [expr {1.0 / $ohm}] 0.0]
    return [list {0.0 0.0} $y {0.0 0.0} $y]
}

proc q_capacitor {farad frequency_hz} {
    set y [list 0.0 [expr {2.0 * acos(-1.0) * $frequency_hz * $farad}]]
    return [list {0.0 0.0} $y {0.0 0.0} $y]
}

# Bases of the kind on every output, from the characterisation at typical
proc kit_bases {kind frequency_hz} {
    global benches_dir
    if {![info exists ::kit_bases($kind)]} {
        set band [dict get $::quadrature_sizing ${kind}_band_hz]
        set points [spaq::polyphase::linear_points 41 {*}$band]
        set values [spaq::bases::admittance $kind {typical {temp_c 27}} $points \
            [file join $benches_dir bases_$kind]]
        set count [dict get $spaq::bases::devices $kind bases_per_net]
        set ::kit_bases($kind) [dict create]
        foreach point $points pair [dict get $values typical] {
            lassign $pair g_s c_f
            dict set ::kit_bases($kind) $point [list [expr {$count * $g_s}] \
                [expr {$count * 2.0 * acos(-1.0) * $point * $c_f}]]
        }
    }
    return [lrepeat 4 [dict get $::kit_bases($kind) $frequency_hz]]
}

# Figures that differ from the expected ones by more than their tolerance
proc differences {measured expected tolerances} {
    set wrong {}
    dict for {name tolerance} $tolerances {
        set value [figure $measured $name]
        if {![within $value [dict get $expected $name] $tolerance]} {
            lappend wrong "$name $value, expected [dict get $expected $name]"
        }
    }
    return $wrong
}

# Ideal networks to the six digits that ngspice prints
set quadrature_exact {seq_rej_min_db 2e-3 seq_rej_min_hz 1e4 phase_qi_deg 2e-3 phase_error_max_deg 2e-3
           amplitude_error_max_db 1e-4 gain_db 1e-4}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test benches-1.1 {decks open with a title line, a banner and load nothing} -body {
    set result {}
    foreach kind {rf lo} {
        set lines [split [dict get $quadrature_decks $kind] \n]
        lappend result [lindex $lines 0] [lindex $lines 2] \
            [lsearch -all -inline -regexp -nocase $lines {^\.(lib|include|inc|subckt|model|param|temp)}]
    }
    set result
} -result {{rf_ac bench of rf_polyphase in reference} {* rf_ac.sp   RF network AC bench of reference, generated by spaq generate} {} {lo_ac bench of lo_polyphase in reference} {* lo_ac.sp   LO network AC bench of reference, generated by spaq generate} {}}

test benches-1.2 {network ports and 50 ohm differential source at the base level} -body {
    set result {}
    foreach kind {rf lo} {
        set lines [split [dict get $quadrature_decks $kind] \n]
        lappend result [lsearch -inline $lines xdut*]
        foreach name {vsrc_p vsrc_n rsrc_p rsrc_n} {
            lappend result [lrange [lsearch -inline $lines "$name *"] 1 end]
        }
    }
    set result
} -result {{xdut rf_p rf_n rf_i_p rf_q_p rf_i_n rf_q_n 0 rf_polyphase} {src_p 0 dc 1.42 ac 0.5 0} {src_n 0 dc 1.42 ac 0.5 180} {src_p rf_p 25} {src_n rf_n 25} {xdut lo_p lo_n lo_i_p lo_q_p lo_i_n lo_q_n 0 lo_polyphase} {src_p 0 dc 2.16 ac 0.5 0} {src_n 0 dc 2.16 ac 0.5 180} {src_p lo_p 25} {src_n lo_n 25}}

test benches-1.3 {bases on each phase net as the devices table gives} -body {
    list [bench_bases [dict get $quadrature_decks rf]] [bench_bases [dict get $quadrature_decks lo]] \
        [dict get $spaq::bases::devices rf bases_per_net] [dict get $spaq::bases::devices lo bases_per_net]
} -result {{rf_i_n 2 rf_i_p 2 rf_q_n 2 rf_q_p 2} {lo_i_n 4 lo_i_p 4 lo_q_n 4 lo_q_p 4} 2 4}

test benches-1.4 {no m=, unique element names, every npn13G2 on the collector source} -body {
    set result {}
    foreach kind {rf lo} {
        set names {}
        set other {}
        foreach line [bench_elements [dict get $quadrature_decks $kind]] {
            lappend names [lindex $line 0]
            if {[lindex $line 5] eq "npn13G2" && ([lindex $line 1] ne "mix_c" || [lindex $line 4] ne "0")} {
                lappend other $line
            }
        }
        lappend result [regexp -nocase {\mm\s*=} [dict get $quadrature_decks $kind]] \
            [expr {[llength [lsort -unique $names]] == [llength $names]}] $other \
            [lrange [lsearch -inline [split [dict get $quadrature_decks $kind] \n] {vmix *}] 1 end] \
            [lsort -unique [regexp -all -inline {Nx=[0-9]+} [dict get $quadrature_decks $kind]]]
    }
    set result
} -result {0 1 {} {mix_c 0 dc 1.32} Nx=2 0 1 {} {mix_c 0 dc 2.58} Nx=1}

test benches-1.5 {rf pairs with 100 ohm to a tail sunk by 1.2 mA} -body {
    set lines [split [dict get $quadrature_decks rf] \n]
    list [lsearch -all -inline -regexp $lines {^[xri]mix_qi}] [llength [lsearch -all $lines {imix_* dc 0.0012}]]
} -result {{{xmix_qi_p   mix_c       rf_q_p      mix_qi_e_p  0           npn13G2     Nx=2} {xmix_qi_n   mix_c       rf_q_n      mix_qi_e_n  0           npn13G2     Nx=2} {rmix_qi_p   mix_qi_e_p  mix_qi_tail 100} {rmix_qi_n   mix_qi_e_n  mix_qi_tail 100} {imix_qi     mix_qi_tail 0           dc 0.0012}} 4}

test benches-1.6 {lo quads share emitters in Q1 Q2 and Q3 Q4 sunk by 0.6 mA} -body {
    set lines [split [dict get $quadrature_decks lo] \n]
    set quad [lmap line [lsearch -all -inline -regexp $lines {^[xi]mix_iq}] {lrange $line 0 3}]
    list $quad [llength [lsearch -all $lines {imix_* dc 0.0006}]]
} -result {{{xmix_iq_1 mix_c lo_q_p mix_iq_e1} {xmix_iq_2 mix_c lo_q_n mix_iq_e1} {xmix_iq_3 mix_c lo_q_n mix_iq_e2} {xmix_iq_4 mix_c lo_q_p mix_iq_e2} {imix_iq_e1 mix_iq_e1 0 dc} {imix_iq_e2 mix_iq_e2 0 dc}} 8}

test benches-1.7 {multipliers on their phase nets} -body {
    set result {}
    foreach kind {rf lo} {
        foreach line [bench_elements [dict get $quadrature_decks $kind]] {
            if {[regexp {^xmix_([a-z]+)_} $line -> multiplier]} {
                dict lappend nets $kind,$multiplier [lindex $line 2]
            }
        }
    }
    lmap key [lsort [dict keys $nets]] {list $key [lsort -unique [dict get $nets $key]]}
} -result {{lo,ii {lo_i_n lo_i_p}} {lo,iq {lo_q_n lo_q_p}} {lo,qi {lo_i_n lo_i_p}} {lo,qq {lo_q_n lo_q_p}} {rf,ii {rf_i_n rf_i_p}} {rf,iq {rf_i_n rf_i_p}} {rf,qi {rf_q_n rf_q_p}} {rf,qq {rf_q_n rf_q_p}}}

test benches-1.8 {41-point sweep over the band of the sizing, figures echoed} -body {
    set result {}
    foreach kind {rf lo} {
        set lines [split [dict get $quadrature_decks $kind] \n]
        lappend result [lsearch -all -inline $lines {ac *}] \
            [lmap {line name} [regexp -all -inline -line {^echo "([a-z_]+) = } [dict get $quadrature_decks $kind]] {set name}]
    }
    set result
} -result {{{ac lin 41 5.125e9 5.25e9}} {seq_rej_min_db seq_rej_min_hz phase_qi_deg phase_error_max_deg amplitude_error_max_db gain_db} {{ac lin 41 5.12e9 5.22e9}} {seq_rej_min_db seq_rej_min_hz phase_qi_deg phase_error_max_deg amplitude_error_max_db gain_db}}

test benches-1.9 {a sizing without the band fails} -body {
    spaq::benches::write_quadrature_ac lo {rf_band_hz {5.125e9 5.25e9}} reference \
        [file join $benches_dir garbled lo_ac.sp]
} -returnCodes error -result {sizing has no lo_band_hz}

test benches-1.10 {a band with its high edge below the low edge fails} -body {
    spaq::benches::write_quadrature_ac rf {rf_band_hz {5.25e9 5.125e9}} reference \
        [file join $benches_dir garbled rf_ac.sp]
} -returnCodes error -result {rf_band_hz "5.25e9 5.125e9": the high edge is not above the low edge}

test benches-1.11 {a band of one edge or a word fails} -body {
    list [catch {spaq::benches::write_quadrature_ac rf {rf_band_hz 5.2e9} reference \
            [file join $benches_dir garbled rf_ac.sp]} message] $message \
        [catch {spaq::benches::write_quadrature_ac rf {rf_band_hz {5.1G 5.2e9}} reference \
            [file join $benches_dir garbled rf_ac.sp]} message] $message
} -result {1 {rf_band_hz "5.2e9" is not a list of a low and a high frequency} 1 {rf_band_hz "5.1G 5.2e9" holds "5.1G", not a positive number}}

test benches-1.12 {an unknown kind fails and writes nothing} -body {
    list [catch {spaq::benches::write_quadrature_ac if $quadrature_sizing reference \
            [file join $benches_dir garbled if_ac.sp]} message] $message \
        [file exists [file join $benches_dir garbled]]
} -result {1 {unknown network kind "if", not rf or lo} 0}

# ------------------------------------------------------------------------------
# Runs on stand-in networks
# ------------------------------------------------------------------------------

test benches-2.1 {one stage, open outputs: hand figures at the reference band} -body {
    set measured [stand_in_run one_stage rf {5.125e9 5.25e9} quadrature_one_stage.spice {} 0]

    # (1 + wRC) / |1 - wRC| is least at the band edge farther from the pole
    set low_hz 5.125e9
    set high_hz 5.25e9
    set centre_hz [expr {($low_hz + $high_hz) / 2.0}]
    set rc_s [expr {100.0 * 306.7e-15}]
    set lowest {}
    foreach frequency_hz [list $low_hz $high_hz] {
        set x [expr {2.0 * acos(-1.0) * $frequency_hz * $rc_s}]
        lappend lowest [expr {20.0 * log10((1.0 + $x) / abs(1.0 - $x))}] $frequency_hz
    }
    lassign [lsort -real -stride 2 -index 0 $lowest] seq_db seq_hz

    # Q leads I by 2 atan(wRC), amplitudes equal
    set x [expr {2.0 * acos(-1.0) * $centre_hz * $rc_s}]
    set phase_deg [expr {2.0 * atan($x) * 180.0 / acos(-1.0)}]
    set x_low [expr {2.0 * acos(-1.0) * $low_hz * $rc_s}]
    set x_high [expr {2.0 * acos(-1.0) * $high_hz * $rc_s}]
    set error_low [expr {2.0 * atan($x_low) * 180.0 / acos(-1.0) - 90.0}]
    set error_high [expr {2.0 * atan($x_high) * 180.0 / acos(-1.0) - 90.0}]
    set error_deg [expr {abs($error_high) > abs($error_low) ? $error_high : $error_low}]

    # Input p draws 4jGB/(G + jB) times its voltage, vi = 2 vp (G - jB)/(G + jB)
    set g 0.01
    set b [expr {2.0 * acos(-1.0) * $centre_hz * 306.7e-15}]
    set input [complex_divide [list 0.0 [expr {4.0 * $g * $b}]] [list $g $b]]
    set vp [complex_divide {0.5 0.0} [list [expr {1.0 + 25.0 * [lindex $input 0]}] [expr {25.0 * [lindex $input 1]}]]]
    set gain_db [expr {20.0 * log10(2.0 * [complex_size $vp] / 0.5)}]

    differences $measured [dict create seq_rej_min_db $seq_db seq_rej_min_hz $seq_hz \
        phase_qi_deg $phase_deg phase_error_max_deg $error_deg amplitude_error_max_db 0.0 \
        gain_db $gain_db] $quadrature_exact
} -result {}

test benches-2.2 {R and C roles swapped: Q lags I} -body {
    set measured [stand_in_run swapped rf {5.125e9 5.25e9} quadrature_swapped.spice {} 0]
    set expected [expected_figures $two_stage {5.125e9 5.25e9} open_outputs 1]
    list [expr {[figure $measured phase_qi_deg] < -80}] [expr {[figure $measured seq_rej_min_db] < -30}] \
        [differences $measured $expected $quadrature_exact]
} -result {1 1 {}}

test benches-2.3 {largest phase error last, band above the pole} -body {
    set band {5.3e9 5.5e9}
    set measured [stand_in_run phase_last rf $band quadrature_one_stage.spice {} 0]
    set expected [expected_figures $one_stage $band open_outputs]
    set first_deg [expr {[lindex [dict get $expected first] 2] - 90.0}]
    set last_deg [expr {[lindex [dict get $expected last] 2] - 90.0}]
    set hand_deg [expr {2.0 * atan(5.5e9 / $one_stage_pole_hz) * 180.0 / acos(-1.0) - 90.0}]
    list [expr {$last_deg > 2.0 * abs($first_deg)}] [within $last_deg $hand_deg 1e-9] \
        [within [figure $measured phase_error_max_deg] $last_deg 1e-4] \
        [differences $measured $expected $quadrature_exact]
} -result {1 1 1 {}}

test benches-2.4 {largest phase error first, band below the pole} -body {
    set band {4.9e9 5.1e9}
    set measured [stand_in_run phase_first rf $band quadrature_one_stage.spice {} 0]
    set expected [expected_figures $one_stage $band open_outputs]
    set first_deg [expr {[lindex [dict get $expected first] 2] - 90.0}]
    set last_deg [expr {[lindex [dict get $expected last] 2] - 90.0}]
    set hand_deg [expr {2.0 * atan(4.9e9 / $one_stage_pole_hz) * 180.0 / acos(-1.0) - 90.0}]
    list [expr {$first_deg < -2.0 * abs($last_deg)}] [within $first_deg $hand_deg 1e-9] \
        [within [figure $measured phase_error_max_deg] $first_deg 1e-4] \
        [differences $measured $expected $quadrature_exact]
} -result {1 1 1 {}}

test benches-2.5 {largest amplitude error first, 1 kohm on the Q outputs} -body {
    set band {4e9 6e9}
    set measured [stand_in_run amplitude_first rf $band quadrature_one_stage.spice \
        {"rload_q_p rf_q_p 0 1000" "rload_q_n rf_q_n 0 1000"} 0]
    set expected [expected_figures $one_stage $band {q_resistor 1000.0}]
    set first_db [lindex [dict get $expected first] 3]
    set last_db [lindex [dict get $expected last] 3]
    list [expr {$first_db < 0 && $last_db < 0 && abs($first_db) > abs($last_db) + 0.05}] \
        [within [figure $measured amplitude_error_max_db] $first_db 1e-4] \
        [differences $measured $expected $quadrature_exact]
} -result {1 1 {}}

test benches-2.6 {largest amplitude error last, 100 fF on the Q outputs} -body {
    set band {4e9 6e9}
    set measured [stand_in_run amplitude_last rf $band quadrature_one_stage.spice \
        {"cload_q_p rf_q_p 0 100f" "cload_q_n rf_q_n 0 100f"} 0]
    set expected [expected_figures $one_stage $band {q_capacitor 100e-15}]
    set first_db [lindex [dict get $expected first] 3]
    set last_db [lindex [dict get $expected last] 3]
    list [expr {$first_db < 0 && $last_db < 0 && abs($last_db) > abs($first_db) + 0.05}] \
        [within [figure $measured amplitude_error_max_db] $last_db 1e-4] \
        [differences $measured $expected $quadrature_exact]
} -result {1 1 {}}

test benches-2.7 {rf bench on the ideal network with the kit bases agrees with the nodal load} -body {
    set band [dict get $quadrature_sizing rf_band_hz]
    set measured [stand_in_run ideal_rf rf $band quadrature_ideal.spice]
    set expected [expected_figures $two_stage $band {kit_bases rf}]
    list [expr {[figure $measured phase_qi_deg] > 89 && [figure $measured phase_qi_deg] < 91}] \
        [differences $measured $expected {seq_rej_min_db 0.2 seq_rej_min_hz 7e6 phase_qi_deg 0.01
            phase_error_max_deg 0.01 amplitude_error_max_db 0.01 gain_db 0.02}]
} -result {1 {}}

test benches-2.8 {lo bench on the ideal network with the kit bases agrees with the nodal load} -body {
    set band [dict get $quadrature_sizing lo_band_hz]
    set measured [stand_in_run ideal_lo lo $band quadrature_ideal.spice]
    set expected [expected_figures $two_stage $band {kit_bases lo}]
    list [expr {[figure $measured phase_qi_deg] > 89 && [figure $measured phase_qi_deg] < 91}] \
        [differences $measured $expected {seq_rej_min_db 0.2 seq_rej_min_hz 7e6 phase_qi_deg 0.01
            phase_error_max_deg 0.01 amplitude_error_max_db 0.01 gain_db 0.02}]
} -result {1 {}}

test benches-2.9 {the kit bases cost gain against open outputs} -body {
    set band [dict get $quadrature_sizing rf_band_hz]
    set loaded [stand_in_run loaded_rf rf $band quadrature_ideal.spice]
    set open [stand_in_run open_rf rf $band quadrature_ideal.spice {} 0]
    set open_expected [expected_figures $two_stage $band open_outputs]
    list [expr {[figure $loaded gain_db] < [figure $open gain_db] - 0.1}] \
        [differences $open $open_expected $quadrature_exact]
} -result {1 {}}

test benches-2.10 {held I outputs void the run} -body {
    stand_in_run dead rf {5.125e9 5.25e9} quadrature_dead.spice {} 0
} -returnCodes error -match glob -result {ngspice reported "Error: *" in *benches_dead}

# ------------------------------------------------------------------------------
# supply bench
# ------------------------------------------------------------------------------

proc supply_deck {} {
    global repo test_build
    set design [spaq::design::parse [file join $repo designs reference.tcl]]
    set file [file join $test_build benches supply.sp]
    spaq::benches::write_supply [spaq::sizing_file::load [file join $repo build reference sizing.tcl]] \
        $design reference $file
    return [read_text $file]
}

test benches-3.1 {the supply bench names every npn13G2 group by its nets} -body {
    set deck [supply_deck]
    set counts {}
    foreach group {lo_quad rf_pair first_buffer output_buffer lo_follower rf_diode} {
        lappend counts $group [llength [regexp -all -inline -line "^let vce_${group}_\\d+ = " $deck]]
    }
    set counts
} -result {lo_quad 16 rf_pair 8 first_buffer 4 output_buffer 2 lo_follower 1 rf_diode 1}

test benches-3.2 {the supply bench prints its figures} -body {
    set deck [supply_deck]
    lmap name {idd_ma idd_op_ma vce_max_v vce_min_v vce_lo_quad_v vce_rf_pair_v vce_first_buffer_v vce_output_buffer_v} {
        regexp "echo \"$name = " $deck
    }
} -result {1 1 1 1 1 1 1 1}

test benches-3.3 {the supply current is a mean over 40 whole LO periods} -body {
    regexp {from=(\S+) to=(\S+)} [supply_deck] -> start stop
    within [expr {($stop - $start) * 5.17e9}] 40.0 1e-3
} -result 1

test benches-3.4 {mix_iq's quad Vce reads its crossed collectors} -body {
    regexp {let vce_lo_quad_13 = v\(xdut\.(\S+)\) - v\(xdut\.xmix_iq\.e_a\)} [supply_deck] -> collector
    set collector
} -result mix_q_n

cleanupTests

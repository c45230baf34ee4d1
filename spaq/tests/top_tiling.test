# ==============================================================================
# top_tiling.test   Tests of the top cell's floorplan and routing
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Sizing of the built reference, and its tiled top once per run
proc built_sizing {} {
    global repo
    if {![info exists ::built_sizing]} {
        set ::built_sizing [spaq::sizing_file::load [file join $repo build reference sizing.tcl]]
    }
    return $::built_sizing
}

proc built_top {} {
    if {![info exists ::built_top]} {
        set ::built_top [spaq::top_tiling::layout [spaq::top_tiling::blocks [built_sizing]]]
    }
    return $::built_top
}

# Phase lines of a phase_lines.txt as net -> {length vias}
proc read_phase_lines {file} {
    set result [dict create]
    foreach line [split [string trim [spaq::read_text $file "phase lines" {SPAQ TEST}]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]} {
            error "unparsed line \"$line\" in $file"
        }
        dict set result [lindex $line 0] [lrange $line 1 2]
    }
    return $result
}

# Four phases of one kind: equal lengths within tolerance and equal vias
proc phases_equal {lines kind tolerance} {
    set lengths {}
    set vias {}
    foreach phase {i_p q_p i_n q_n} {
        if {![dict exists $lines ${kind}_$phase]} {
            return "no line ${kind}_$phase"
        }
        lassign [dict get $lines ${kind}_$phase] length via
        lappend lengths $length
        lappend vias $via
    }
    set spread [expr {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]}]
    if {$spread > $tolerance} {
        return [format "%s lines differ by %.3f um" $kind $spread]
    }
    if {[llength [lsort -unique $vias]] != 1} {
        return "$kind lines differ in vias: $vias"
    }
    return ok
}

# ------------------------------------------------------------------------------
# Ports and transforms
# ------------------------------------------------------------------------------

test top_tiling-1.1 {ports are read from a tiler's box and label lines} -body {
    spaq::top_tiling::script_ports "box 1.000um 2.000um 3.000um 4.000um\nlabel a FreeSans 0.5um 0 0 0 c metal3\npaint metal2"
} -result {a {metal3 1.000 2.000 3.000 4.000}}

test top_tiling-1.2 {a label without a box before it fails} -body {
    spaq::top_tiling::script_ports "label a FreeSans 0.5um 0 0 0 c metal3"
} -returnCodes error -result {a label of a has no box before it}

test top_tiling-1.3 {points turn with each orientation, and an unknown one fails} -body {
    list [lmap o {0 h v 180} {spaq::top_tiling::point $o 10.0 20.0 1.0 2.0}] \
        [catch {spaq::top_tiling::point 90 0 0 1 1} message] $message
} -result {{{11.0 22.0} {9.0 22.0} {11.0 18.0} {9.0 18.0}} 1 {unknown orientation 90}}

test top_tiling-1.4 {a port's end lies on the outline side it touches} -body {
    list [spaq::top_tiling::port_end {9.5 1.0 10.0 2.0} {-10 -10 10 10}] \
        [spaq::top_tiling::port_end {-1.0 -10.0 1.0 -9.5} {-10 -10 10 10}]
} -result {{10.0 1.5 1 0} {0.0 -10.0 0 -1}}

test top_tiling-1.5 {a port box inside the outline fails} -body {
    spaq::top_tiling::port_end {0.0 0.0 1.0 1.0} {-10 -10 10 10}
} -returnCodes error -match glob -result {port box * is not on the outline *}

# ------------------------------------------------------------------------------
# Meanders and jogs
# ------------------------------------------------------------------------------

test top_tiling-2.1 {a meander adds its pad exactly, in legs of at most the amplitude} -body {
    lassign [spaq::top_tiling::meander 0.0 0.0 25.0] legs points
    set added 0.0
    foreach {x1 y1 x2 y2} $points {
        set added [expr {$added + abs($x2 - $x1)}]
    }
    list $legs [format %.6f $added] [expr {[lindex $points end-1] == 0.0}]
} -result {4 25.000000 1}

test top_tiling-2.2 {no pad draws no meander} -body {
    spaq::top_tiling::meander 0.0 0.0 0.0
} -result {0 {}}

test top_tiling-2.3 {jogs to the left rise from the leftmost route} -body {
    spaq::top_tiling::jog_order {10.0 30.0 50.0 70.0} {-2.0 -1.0 0.0 1.0}
} -result {0 1 2 3}

test top_tiling-2.4 {jogs to the right rise from the rightmost route} -body {
    spaq::top_tiling::jog_order {-70.0 -50.0 -30.0 -10.0} {-1.0 0.0 1.0 2.0}
} -result {3 2 1 0}

test top_tiling-2.5 {routes that must cross fail} -body {
    spaq::top_tiling::jog_order {0.0 10.0} {10.0 0.0}
} -returnCodes error -result {no order of the jogs keeps the fan-in planar}

test top_tiling-2.6 {simplify joins collinear points and drops repeats} -body {
    spaq::top_tiling::simplify {0 0 0 1 0 1 0 2 3 2}
} -result {0 0 0 2 3 2}

test top_tiling-2.7 {fan-in routes of a network at the origin against a hand calculation} -body {
    set ports [dict create i_p {-44.76 30.71} q_p {30.71 44.76} i_n {44.76 -30.71} q_n {-30.71 -44.76}]
    lassign [spaq::top_tiling::fanin $ports 0.0 0.0 44.76] zone routes

    # i_p 2 + 16.05 + 10.76 + 3.9, q_p 2 + 42.71 + 3.9, i_n 2 + 78.77 +
    # 34.76 + 2.6, q_n 2 + 78.77 + 96.12 + 12.06 + 1.3
    set hand {i_p 32.71 q_p 48.61 i_n 118.13 q_n 190.25}
    list [format %.2f $zone] [lmap {phase length} $hand {
        expr {abs([spaq::top_tiling::length [dict get $routes $phase]] - $length) < 1e-9}
    }]
} -result {50.66 {1 1 1 1}}

# ------------------------------------------------------------------------------
# Phase lines
# ------------------------------------------------------------------------------

test top_tiling-3.1 {the four RF and the four LO phase lines of the tiled top are equal} -body {
    built_top
    set lines [dict create]
    foreach net [spaq::top_tiling::phase_nets] {
        set counts [lsort [dict get $spaq::top_tiling::vias $net]]
        dict set lines $net [list [dict get $spaq::top_tiling::lengths $net] [join $counts ,]]
    }
    list [phases_equal $lines rf 1e-6] [phases_equal $lines lo 1e-6]
} -result {ok ok}

test top_tiling-3.2 {the written phase lines of the built reference are equal} -body {
    set lines [read_phase_lines [file join $repo build reference layout phase_lines.txt]]
    list [phases_equal $lines rf 0.001] [phases_equal $lines lo 0.001]
} -result {ok ok}

test top_tiling-3.3 {a phase line 0.002 um longer than the others fails the comparison} -body {
    set lines [dict create rf_i_p {100.000 via2x3} rf_q_p {100.002 via2x3} rf_i_n {100.000 via2x3} \
        rf_q_n {100.000 via2x3}]
    list [phases_equal $lines rf 0.001] [phases_equal [dict set lines rf_q_p {100.000 via2x4}] rf 0.001]
} -result {{rf lines differ by 0.002 um} {rf lines differ in vias: via2x3 via2x4 via2x3 via2x3}}

test top_tiling-3.4 {a missing or garbled phase line fails} -body {
    set file [file join $test_build phase_lines_garbled.txt]
    file mkdir $test_build
    spaq::netlist::write_file $file {"rf_i_p 12.0 via2x3" "rf_q_p twelve via2x3"}
    list [phases_equal [dict create rf_i_p {1 a}] rf 0.001] [catch {read_phase_lines $file} message] $message
} -result [list {no line rf_q_p} 1 "unparsed line \"rf_q_p twelve via2x3\" in [file join $test_build phase_lines_garbled.txt]"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

test top_tiling-4.1 {the reference's predicted top fits the core area row less 5 percent} -body {
    set sizing [built_sizing]
    list [expr {[dict get $sizing top_area_pred_um2] <= 0.95 * 600000}] \
        [dict get $sizing top_area_pred_um2]
} -result {1 459118}

test top_tiling-4.2 {the prediction is the tiled top's outline} -body {
    lassign [dict get [built_top] outline] x1 y1 x2 y2
    expr {abs(($x2 - $x1) * ($y2 - $y1) - [dict get [built_sizing] top_area_pred_um2]) < 1.0}
} -result 1

test top_tiling-4.3 {every port of the top is labelled on metal} -body {
    built_top
    lsort [lmap label $spaq::top_tiling::labels {lindex $label 0}]
} -result {if_n if_p lo_n lo_p rf_n rf_p vdd vss}

# ------------------------------------------------------------------------------
# Impedance level gated on the predicted top
# ------------------------------------------------------------------------------

# fitted_top at the variant's band with the blocks other than the filter
# taken from the built reference, under a core area row of limit um2
proc fitted_half_band {limit {file ""}} {
    global cases
    if {$file eq ""} {
        set file [file join $cases half_band.tcl]
    }
    set design [spaq::design::parse $file]
    set units [dict replace [reference_units] core_area_um2 $limit]
    rename spaq::operating_point saved_operating_point
    rename spaq::top_terms saved_top_terms
    proc spaq::operating_point {design units filter tables folder} {
        return [dict merge [built_sizing] $filter]
    }
    proc spaq::top_terms {sizing units} {
        return $sizing
    }
    try {
        return [spaq::fitted_top $design $units {} {}]
    } finally {
        rename spaq::operating_point {}
        rename saved_operating_point spaq::operating_point
        rename spaq::top_terms {}
        rename saved_top_terms spaq::top_terms
    }
}

proc half_band_first {} {
    if {![info exists ::half_band_first]} {
        set ::half_band_first [fitted_half_band 600000.0]
    }
    return $::half_band_first
}

test top_tiling-5.1 {at 7.5 to 22.5 MHz level 0 is passed over on the top's area and level 1 fits} -body {
    set sizing [half_band_first]
    list [dict get $sizing if_level] [expr {[dict get $sizing top_area_pred_um2] <= 570000}] \
        [llength [dict get $sizing top_passed]] [string match "level 0: top * um2 over 570000 um2*" \
        [lindex [dict get $sizing top_passed] 0]]
} -result {1 1 1 1}

test top_tiling-5.2 {a top just under the row less 5 percent is taken} -body {
    set area [dict get [half_band_first] top_area_pred_um2]
    set sizing [fitted_half_band [expr {($area + 1.0) / 0.95}]]
    list [dict get $sizing if_level] [llength [dict get $sizing top_passed]]
} -result {1 1}

test top_tiling-5.3 {a top just past the row less 5 percent is passed over for the next level} -body {
    set area [dict get [half_band_first] top_area_pred_um2]
    set sizing [fitted_half_band [expr {($area - 1.0) / 0.95}]]
    list [dict get $sizing if_level] [llength [dict get $sizing top_passed]] \
        [string match "level 1: top $area um2 over *" [lindex [dict get $sizing top_passed] 1]] \
        [expr {[dict get $sizing top_area_pred_um2] < $area}]
} -result {2 2 1 1}

test top_tiling-5.4 {when no level fits, sizing stops and names each block's area} -body {
    catch {fitted_half_band 1000.0} message
    list [string match "level 0: top * um2 over 950 um2, the core_area row less 5 percent (if_polyphase *" $message] \
        [regexp {rf_polyphase \d+ um2, lo_polyphase \d+ um2, multiplier \d+ um2, bias \d+ um2} $message] \
        [string match "*no impedance level of the IF filter serves*" $message]
} -result {1 1 1}

test top_tiling-5.5 {the arrangement of the filter with the smallest top is kept, wherever it lies in the list} -body {
    global repo
    set result {}
    foreach sizing [list [fitted_half_band 600000.0 [file join $repo designs reference.tcl]] [half_band_first]] {
        set areas [lmap entry [dict get $sizing top_compared] {lindex $entry 3}]
        lappend result [dict get $sizing if_caps_per_row] \
            [expr {[dict get $sizing top_area_pred_um2] == [tcl::mathfunc::min {*}$areas]}] [llength $areas]
    }
    set result
} -result {4 1 4 4 1 4}

# ------------------------------------------------------------------------------
# IF lines, inputs and the line record
# ------------------------------------------------------------------------------

# IF lines of the given resistances as one Metal3 segment each
proc if_lines_of {i_p i_n q_p q_n} {
    set segments [dict create]
    foreach net {if_i_p if_i_n if_q_p if_q_n} ohm [list $i_p $i_n $q_p $q_n] {
        dict set segments $net [list [list metal3 1.0 [expr {$ohm / 0.088}]]]
    }
    return $segments
}

test top_tiling-6.1 {an IF line of the built top against a hand calculation from the kit's sheet and via values} -body {
    built_top
    # A stub of Metal3 0.3 um wide, a turn and a run of Metal3 1.5 um wide,
    # one via2 area of 1.2 um (3 x 3 cuts of 9 ohm), and a climb of Metal2
    # 3.0 um wide, all at 88 mohm per square
    set segments [dict get $spaq::top_tiling::if_segments if_i_p]
    lassign [lmap segment $segments {lindex $segment 2}] stub turn run - climb
    set hand [expr {0.088 * $stub / 0.3 + 0.088 * ($turn + $run) / 1.5 + 9.0 / 9 + 0.088 * $climb / 3.0}]
    list [lmap segment $segments {lrange $segment 0 1}] [expr {$hand > 4.0 && $hand < 7.0}] \
        [expr {abs([spaq::top_tiling::line_ohm $segments] - $hand) < 0.001}]
} -result {{{metal3 0.3} {metal3 1.5} {metal3 1.5} {via2 1.2} {metal2 3.0}} 1 1}

test top_tiling-6.2 {the four IF lines use the same layers, widths and via areas, and their means agree within 0.5 ohm} -body {
    built_top
    set shapes [lsort -unique [lmap net {if_i_p if_i_n if_q_p if_q_n} {
        lmap segment [dict get $spaq::top_tiling::if_segments $net] {lrange $segment 0 1}
    }]]
    set match [spaq::top_tiling::if_match $spaq::top_tiling::if_segments]
    list [llength $shapes] [expr {abs([dict get $match difference]) <= 0.5}]
} -result {1 1}

test top_tiling-6.3 {IF lines whose means differ by just over 0.5 ohm fail, the I or the Q lines the larger} -body {
    set i_high [catch {spaq::top_tiling::if_match [if_lines_of 6.0 5.01 5.0 5.0]} a]
    set q_high [catch {spaq::top_tiling::if_match [if_lines_of 5.0 5.0 5.01 6.0]} b]
    list $i_high $a $q_high $b
} -result {1 {the IF lines' means differ by 0.505 ohm (I 5.505 ohm, Q 5.000 ohm), over 0.5 ohm} 1 {the IF lines' means differ by -0.505 ohm (I 5.000 ohm, Q 5.505 ohm), over 0.5 ohm}}

test top_tiling-6.4 {IF lines whose means differ by just under 0.5 ohm pass, in either order} -body {
    list [format %.3f [dict get [spaq::top_tiling::if_match [if_lines_of 5.99 5.0 5.0 5.0]] difference]] \
        [format %.3f [dict get [spaq::top_tiling::if_match [if_lines_of 5.0 5.0 5.0 5.99]] difference]]
} -result {0.495 -0.495}

test top_tiling-6.5 {a missing IF line or a layer of no sheet resistance fails} -body {
    set segments [if_lines_of 5.0 5.0 5.0 5.0]
    list [catch {spaq::top_tiling::if_match [dict remove $segments if_q_n]} a] $a \
        [catch {spaq::top_tiling::if_match [dict set segments if_i_p {{metal9 1.0 10.0}}]} b] $b
} -result {1 {no IF line if_q_n} 1 {no sheet resistance for metal9}}

test top_tiling-6.6 {the inputs against a hand calculation: 2.0 um of Metal5 and a via4 area of 2.0 by 1.2 um} -body {
    built_top
    # 15 cuts (5 by 3) of 9 ohm
    lassign [dict get $spaq::top_tiling::input_segments rf_p] run via
    set hand [expr {0.088 * [lindex $run 2] / 2.0 + 9.0 / 15}]
    list $via [expr {abs([spaq::top_tiling::line_ohm [list $run $via]] - $hand) < 1e-6}]
} -result {{via4 2.0 1.2} 1}

test top_tiling-6.7 {the image term of the IF lines: 17 ohm between the means reads near -36 dB, 0.5 ohm near -66 dB} -body {
    set sizing [dict merge [built_sizing] [dict create corners [dict get [reference_units] corners]]]
    set wide [lindex [spaq::top_tiling::if_line_term $sizing {71 88 71 88}] 2]
    set matched [lindex [spaq::top_tiling::if_line_term $sizing {5.5 5.0 5.5 5.0}] 2]
    lassign [spaq::top_tiling::if_line_term $sizing {5 5 5 5}] corner frequency_hz equal
    list [expr {$wide > -37.0 && $wide < -35.0}] [expr {$matched > -67.0 && $matched < -64.0}] $equal $corner $frequency_hz
} -result {1 1 -Inf fast_cold 4.5e7}

test top_tiling-6.8 {the line record of rf_i_p reads, and its far base against a hand calculation} -body {
    built_top
    set record [spaq::line_ladder::parse [join [spaq::top_tiling::lines_file] \n] lines.txt]
    set far [dict get [lsearch -inline -index 3 [dict get $record rf_i_p taps] xmix_ii_*] node]
    # 1 um of Metal3 1.0 um wide, one via2 cut, the phase line's length less
    # its Metal3 of Metal2 0.5 um wide, one via2 cut and the 1.75 um stub
    # of Metal3 0.3 um wide; the line's second stub of 1.75 um leaves the path
    set metal2_um [expr {[dict get $spaq::top_tiling::lengths rf_i_p] - 1.0 - 2 * 1.75}]
    set hand [expr {0.088 * 1.0 + 9.0 + 0.088 * $metal2_um / 0.5 + 9.0 + 0.088 * 1.75 / 0.3}]
    list [lsort [dict keys $record]] [expr {$hand > 75.0 && $hand < 90.0}] \
        [expr {abs([spaq::line_ladder::path_ohm $record rf_i_p $far] - $hand) < 0.01}]
} -result {{lo_i_n lo_i_p lo_q_n lo_q_p mix_i_n mix_i_p mix_q_n mix_q_p rf_i_n rf_i_p rf_q_n rf_q_p} 1 1}

test top_tiling-6.9 {the four RF lines reach their far bases within 0.5 ohm of each other} -body {
    built_top
    set record [spaq::line_ladder::parse [join [spaq::top_tiling::lines_file] \n] lines.txt]
    set ohms {}
    foreach net {rf_i_p rf_q_p rf_i_n rf_q_n} {
        lappend ohms [tcl::mathfunc::max {*}[lmap tap [dict get $record $net taps] {
            spaq::line_ladder::path_ohm $record $net [dict get $tap node]
        }]]
    }
    expr {[tcl::mathfunc::max {*}$ohms] - [tcl::mathfunc::min {*}$ohms] < 0.5}
} -result 1
test top_tiling-6.10 {first buffer outputs too far apart for both IF levels under the filter fail} -body {
    set blocks [spaq::top_tiling::blocks [built_sizing]]
    lassign [dict get $blocks first_buffer] outline ports
    lassign [dict get $ports out_p] layer x1 y1 x2 y2
    dict set ports out_p [list $layer $x1 [expr {$y1 + 8.0}] $x2 [expr {$y2 + 8.0}]]
    dict set blocks first_buffer [list $outline $ports]
    list [catch {spaq::top_tiling::layout $blocks} message] $message
} -result {1 {the IF lines of the first buffers do not fit between the multipliers and the filter}}

cleanupTests

# ==============================================================================
# benches.tcl   RF and LO network AC bench writers
# ==============================================================================

namespace eval spaq::benches {
    variable ac_points  41
    variable src_ohm    25
    variable avail_v    0.5
    variable rule       [string repeat - 78]
    variable banner     [string repeat = 78]

    # Cell, band key and title of each network
    variable networks {
        rf  rf_polyphase  rf_band_hz  "RF network"
        lo  lo_polyphase  lo_band_hz  "LO network"
    }

    # Multipliers on each pair of phase nets
    variable multipliers {
        rf {mix_ii i mix_iq i mix_qq q mix_qi q}
        lo {mix_ii i mix_qi i mix_qq q mix_iq q}
    }
}

proc spaq::benches::fail {message} {
    return -code error -errorcode {SPAQ BENCHES} $message
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc spaq::benches::number {value} {
    return [spaq::units::plain $value]
}

proc spaq::benches::title {text} {
    variable rule
    return [list "" "* $rule" "* $text" "* $rule" ""]
}

proc spaq::benches::element {name args} {
    set line [format %-11s $name]
    foreach word $args {
        append line " " [format %-11s $word]
    }
    return [string trimright $line]
}

proc spaq::benches::network {kind} {
    variable networks
    foreach {name cell key text} $networks {
        if {$name eq $kind} {
            return [dict create cell $cell key $key title $text]
        }
    }
    fail "unknown network kind \"$kind\", not rf or lo"
}

# Band of a network from the sizing, as {low_hz high_hz}
proc spaq::benches::band {sizing key} {
    if {[catch {dict exists $sizing $key} found] || !$found} {
        fail "sizing has no $key"
    }
    set band [dict get $sizing $key]
    if {[catch {llength $band} count] || $count != 2} {
        fail "$key \"$band\" is not a list of a low and a high frequency"
    }
    lassign $band low_hz high_hz
    foreach value $band {
        if {![spaq::units::is_number $value] || $value <= 0} {
            fail "$key \"$band\" holds \"$value\", not a positive number"
        }
    }
    if {$high_hz <= $low_hz} {
        fail "$key \"$band\": the high edge is not above the low edge"
    }
    return [list [expr {double($low_hz)}] [expr {double($high_hz)}]]
}

# ------------------------------------------------------------------------------
# Multiplier inputs
# ------------------------------------------------------------------------------

# Degenerated pairs, one npn13G2 on each net of the phase pair. Each tail
# sinks the collector currents of both devices.
proc spaq::benches::rf_loads {} {
    variable multipliers
    set device [spaq::bases::device rf]
    set nx [dict get $device nx]
    set degeneration [number [dict get $device degeneration_ohm]]
    set tail [number [expr {2.0 * [dict get $device ic_a]}]]

    set lines [list [element vmix mix_c 0 "dc [number [dict get $device collector_v]]"]]
    foreach {multiplier phase} [dict get $multipliers rf] {
        lappend lines "" "* $multiplier on rf_${phase}_p and rf_${phase}_n"
        foreach side {p n} {
            lappend lines [element x${multiplier}_$side mix_c rf_${phase}_$side \
                ${multiplier}_e_$side 0 npn13G2 Nx=$nx]
        }
        foreach side {p n} {
            if {[dict get $device degeneration_ohm] > 0} {
                lappend lines [element r${multiplier}_$side ${multiplier}_e_$side ${multiplier}_tail \
                    $degeneration]
            } else {
                lappend lines [element v${multiplier}_$side ${multiplier}_e_$side ${multiplier}_tail "dc 0"]
            }
        }
        lappend lines [element i$multiplier ${multiplier}_tail 0 "dc $tail"]
    }
    return $lines
}

# Switching quads at their balanced point. Q1 and Q2 share one emitter
# node and Q3 and Q4 the other, with Q1 and Q4 on the p net.
proc spaq::benches::lo_loads {} {
    variable multipliers
    set device [spaq::bases::device lo]
    set nx [dict get $device nx]
    set tail [number [expr {2.0 * [dict get $device ic_a]}]]

    set lines [list [element vmix mix_c 0 "dc [number [dict get $device collector_v]]"]]
    foreach {multiplier phase} [dict get $multipliers lo] {
        lappend lines "" "* $multiplier on lo_${phase}_p and lo_${phase}_n"
        foreach q {1 2 3 4} side {p n n p} emitter {e1 e1 e2 e2} {
            lappend lines [element x${multiplier}_$q mix_c lo_${phase}_$side \
                ${multiplier}_$emitter 0 npn13G2 Nx=$nx]
        }
        foreach emitter {e1 e2} {
            lappend lines [element i${multiplier}_$emitter ${multiplier}_$emitter 0 "dc $tail"]
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# rf_ac and lo_ac benches
# ------------------------------------------------------------------------------

# AC bench of the RF or LO network from a 50 ohm differential source,
# loaded by the bases of the four multipliers. The source carries the base
# level in common mode, which reaches the bases through the network's
# resistors.
proc spaq::benches::write_quadrature_ac {kind sizing name file} {
    variable ac_points
    variable src_ohm
    variable avail_v
    variable banner
    set network [network $kind]
    lassign [band $sizing [dict get $network key]] low_hz high_hz
    set device [spaq::bases::device $kind]
    set cell [dict get $network cell]
    set centre [expr {($ac_points - 1) / 2}]
    set base [number [dict get $device base_v]]

    set lines [list "${kind}_ac bench of $cell in $name" \
        "* $banner" \
        "* ${kind}_ac.sp   [dict get $network title] AC bench of $name, generated by spaq generate" \
        "* $banner"]

    lappend lines {*}[title "Differential 50 ohm source at the base level"]
    foreach side {p n} degrees {0 180} {
        lappend lines [element vsrc_$side src_$side 0 "dc $base ac [number $avail_v] $degrees"]
    }
    foreach side {p n} {
        lappend lines [element rsrc_$side src_$side ${kind}_$side [number $src_ohm]]
    }

    lappend lines {*}[title "Network"]
    lappend lines "xdut ${kind}_p ${kind}_n ${kind}_i_p ${kind}_q_p ${kind}_i_n ${kind}_q_n 0 $cell"

    lappend lines {*}[title "Multiplier inputs"]
    lappend lines {*}[${kind}_loads]

    lappend lines {*}[title "Sequence rejection, phase and amplitude"] \
        ".control" \
        "set units = degrees" \
        "ac lin $ac_points [number $low_hz] [number $high_hz]" \
        "let vi = v(${kind}_i_p) - v(${kind}_i_n)" \
        "let vq = v(${kind}_q_p) - v(${kind}_q_n)" \
        "let seq_rej = db(vi - j(vq)) - db(vi + j(vq))" \
        "let phase_qi = ph(vq / vi)" \
        "let amplitude = db(vq) - db(vi)" \
        "" \
        "* Worst points" \
        "let k = 0" \
        "let at = 0" \
        "let lowest = seq_rej\[0\]" \
        "let phase_worst = phase_qi\[0\] - 90" \
        "let amplitude_worst = amplitude\[0\]" \
        "while k < length(seq_rej)" \
        "  if seq_rej\[k\] < lowest" \
        "    let lowest = seq_rej\[k\]" \
        "    let at = k" \
        "  end" \
        "  let phase_error = phase_qi\[k\] - 90" \
        "  if abs(phase_error) > abs(phase_worst)" \
        "    let phase_worst = phase_error" \
        "  end" \
        "  if abs(amplitude\[k\]) > abs(amplitude_worst)" \
        "    let amplitude_worst = amplitude\[k\]" \
        "  end" \
        "  let k = k + 1" \
        "end" \
        "" \
        "* Figures" \
        "let lowest_hz = real(frequency\[at\])" \
        "let phase_centre = phase_qi\[$centre\]" \
        "let gain = db(vi\[$centre\] / [number $avail_v])" \
        "echo \"seq_rej_min_db = \$&lowest\"" \
        "echo \"seq_rej_min_hz = \$&lowest_hz\"" \
        "echo \"phase_qi_deg = \$&phase_centre\"" \
        "echo \"phase_error_max_deg = \$&phase_worst\"" \
        "echo \"amplitude_error_max_db = \$&amplitude_worst\"" \
        "echo \"gain_db = \$&gain\"" \
        ".endc" \
        "" \
        ".end"
    spaq::netlist::write_file $file $lines
}

# ------------------------------------------------------------------------------
# supply bench
# ------------------------------------------------------------------------------

# Collector and emitter nets of every npn13G2 that the supply bench names,
# as group -> list of {collector emitter}, from the top cell's frame
proc spaq::benches::vce_nets {sizing} {
    set groups [dict create]
    foreach {name rf lo output sign} $spaq::quadrature::multipliers {
        lassign [spaq::netlist::outputs $output $sign] out_p out_n
        foreach {collector emitter} [list $out_p x$name.e_a $out_n x$name.e_a $out_p x$name.e_b \
                $out_n x$name.e_b] {
            dict lappend groups lo_quad [list $collector $emitter]
        }
        lassign [spaq::netlist::pair_emitters $sizing] emitter_a emitter_b
        foreach {collector emitter} [list x$name.e_a x$name.$emitter_a x$name.e_b x$name.$emitter_b] {
            dict lappend groups rf_pair [list $collector $emitter]
        }
    }
    foreach output {i q} {
        foreach side {p n} {
            dict lappend groups first_buffer [list fbc_${output}_$side if_${output}_$side]
        }
    }
    foreach side {p n} {
        dict lappend groups output_buffer [list obc_$side if_$side]
    }
    dict lappend groups lo_follower [list vdd xbias.lo_cm]
    dict lappend groups rf_diode [list xbias.rf_cm xbias.cm_e]
    return $groups
}

# Operating point and a short transient with the LO at 0 dBm available,
# RF source at rest. Vce comes from the operating point, the supply
# current from the mean over whole LO periods of the transient.
proc spaq::benches::write_supply {sizing design name file {transient 1}} {
    variable banner
    variable src_ohm
    set lo_hz [dict get $design lo_hz]
    set period_s [expr {1.0 / $lo_hz}]
    set start_s [expr {20 * $period_s}]
    set stop_s [expr {60 * $period_s}]
    set lo_v [expr {2.0 * $spaq::multiplier_sizing::lo_available_v}]

    set lines [list "supply bench of downconverter in $name" \
        "* $banner" \
        "* supply.sp   Supply current and Vce bench of $name, generated by spaq generate" \
        "* $banner"]
    lappend lines {*}[title "Supply, floating 50 ohm sources and the 1 kohm load"]
    lappend lines [element vdd vdd 0 "dc {vdd}"]
    lappend lines [element vrf rf_s_p rf_s_n "dc 0"]
    lappend lines [element vlo lo_s_p lo_s_n "dc 0 sin(0 [number $lo_v] [number $lo_hz])"]
    foreach kind {rf lo} {
        foreach side {p n} {
            lappend lines [element r${kind}_$side ${kind}_s_$side ${kind}_$side [number $src_ohm]]
        }
    }
    lappend lines [element rload if_p if_n 1k]

    lappend lines {*}[title "Downconverter"]
    lappend lines "xdut rf_p rf_n lo_p lo_n if_p if_n vdd 0 downconverter"

    lappend lines {*}[title "Operating point, Vce of the named devices"] ".control" "op"
    set first 1
    dict for {group pairs} [vce_nets $sizing] {
        set index 1
        foreach pair $pairs {
            lassign $pair collector emitter
            set vector vce_${group}_$index
            lappend lines "let $vector = [probe $collector] - [probe $emitter]"
            if {$index == 1} {
                lappend lines "let vce_${group}_v = $vector"
            } else {
                lappend lines "if $vector > vce_${group}_v" "  let vce_${group}_v = $vector" "end"
            }
            if {$first} {
                lappend lines "let vce_max_v = $vector" "let vce_min_v = $vector"
                set first 0
            } else {
                lappend lines "if $vector > vce_max_v" "  let vce_max_v = $vector" "end" \
                    "if $vector < vce_min_v" "  let vce_min_v = $vector" "end"
            }
            incr index
        }
    }
    lappend lines "let idd_op_ma = -i(vdd) * 1000"
    foreach group [dict keys [vce_nets $sizing]] {
        lappend lines "echo \"vce_${group}_v = \$&vce_${group}_v\""
    }
    lappend lines "echo \"vce_max_v = \$&vce_max_v\"" "echo \"vce_min_v = \$&vce_min_v\"" \
        "echo \"idd_op_ma = \$&idd_op_ma\""

    if {!$transient} {
        lappend lines ".endc" "" ".end"
        spaq::netlist::write_file $file $lines
        return
    }
    lappend lines "" "* Transient with the LO, mean over 40 LO periods" \
        "tran [number [expr {$period_s / 40.0}]] [number $stop_s] 0 [number [expr {$period_s / 20.0}]]" \
        "meas tran idd_mean avg i(vdd) from=[number $start_s] to=[number $stop_s]" \
        "let idd_ma = -idd_mean * 1000" \
        "echo \"idd_ma = \$&idd_ma\"" \
        ".endc" "" ".end"
    spaq::netlist::write_file $file $lines
}

# Voltage of a net of the top cell, or of a net inside an instance
proc spaq::benches::probe {net} {
    if {$net in {rf_p rf_n lo_p lo_n if_p if_n vdd}} {
        return "v($net)"
    }
    return "v(xdut.$net)"
}

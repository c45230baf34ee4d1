# ==============================================================================
# netlist.tcl   Schematic netlist and if_ac bench writers
# ==============================================================================

namespace eval spaq::netlist {
    variable phases   {i_p q_p i_n q_n}
    variable rppd     "rppd w=1e-6 l=2e-6"
    variable cap_cmim "cap_cmim w=20e-6 l=20e-6"
    variable cap_cmim_rf "cap_cmim w=14e-6 l=14e-6"
    variable rule     [string repeat - 78]
    variable banner   [string repeat = 78]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc spaq::netlist::write_file {file lines} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

proc spaq::netlist::title {text} {
    variable rule
    return [list "" "* $rule" "* $text" "* $rule" ""]
}

proc spaq::netlist::number {value} {
    return [spaq::units::plain $value]
}

# Net of phase k after stage s, the subcircuit ports at either end
proc spaq::netlist::stage_net {stage k stages} {
    variable phases
    set phase [lindex $phases $k]
    if {$stage == 0} {
        return if_$phase
    }
    if {$stage == $stages} {
        return [lindex {if_out_p if_out_p if_out_n if_out_n} $k]
    }
    return if${stage}_$phase
}

# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

# Lines of the if_polyphase subcircuit. Output k of a stage is fed from
# input k by its resistor strings and from input k-1 by its capacitors, the
# top plate on the output.
proc spaq::netlist::if_polyphase {sizing} {
    variable phases
    variable rppd
    variable cap_cmim
    set stages [dict get $sizing if_stages]
    set lines [list ".subckt if_polyphase if_i_p if_q_p if_i_n if_q_n if_out_p if_out_n vss"]
    for {set s 1} {$s <= $stages} {incr s} {
        set index [expr {$s - 1}]
        set series   [lindex [dict get $sizing if_r_series] $index]
        set parallel [lindex [dict get $sizing if_r_parallel] $index]
        set units    [lindex [dict get $sizing if_c_units] $index]
        lappend lines "" "* Stage $s, $parallel x $series rppd and $units cap_cmim per phase"
        for {set k 0} {$k < 4} {incr k} {
            set phase  [lindex $phases $k]
            set input  [stage_net [expr {$s - 1}] $k $stages]
            set before [stage_net [expr {$s - 1}] [expr {($k + 3) % 4}] $stages]
            set output [stage_net $s $k $stages]

            # Resistor strings
            for {set p 1} {$p <= $parallel} {incr p} {
                set from $input
                for {set u 1} {$u <= $series} {incr u} {
                    if {$u == $series} {
                        set to $output
                    } else {
                        set to r${s}_${phase}_${p}_$u
                    }
                    lappend lines "xr${s}_${phase}_${p}_$u $from $to vss $rppd"
                    set from $to
                }
            }

            # Capacitors
            for {set c 1} {$c <= $units} {incr c} {
                lappend lines "xc${s}_${phase}_$c $output $before $cap_cmim"
            }
        }
    }
    lappend lines ".ends if_polyphase"
    return $lines
}

# Lines of the rf_polyphase or lo_polyphase subcircuit, in the phase rule
# of the IF filter. The first stage's i_p and q_p inputs are the p input.
proc spaq::netlist::quadrature_network {sizing kind} {
    variable phases
    variable rppd
    variable cap_cmim_rf
    set stages [dict get $sizing ${kind}_stages]
    set lines [list ".subckt [spaq::network_tiling::cell $kind] [spaq::network_tiling::ports $kind]"]
    for {set s 1} {$s <= $stages} {incr s} {
        set parallel [lindex [dict get $sizing ${kind}_r_parallel] $s-1]
        set units    [lindex [dict get $sizing ${kind}_c_units] $s-1]
        set inputs   [spaq::network_tiling::stage_nets $kind [expr {$s - 1}] $stages]
        set outputs  [spaq::network_tiling::stage_nets $kind $s $stages]
        lappend lines "" "* Stage $s, $parallel rppd in parallel and $units cap_cmim per phase"
        for {set k 0} {$k < 4} {incr k} {
            set phase [lindex $phases $k]
            for {set p 1} {$p <= $parallel} {incr p} {
                lappend lines "xr${s}_${phase}_$p [lindex $inputs $k] [lindex $outputs $k] vss $rppd"
            }
            for {set c 1} {$c <= $units} {incr c} {
                set before [lindex $inputs [expr {($k + 3) % 4}]]
                lappend lines "xc${s}_${phase}_$c [lindex $outputs $k] $before $cap_cmim_rf"
            }
        }
    }
    lappend lines ".ends [spaq::network_tiling::cell $kind]"
    return $lines
}

proc spaq::netlist::write_netlist {sizing name file} {
    variable banner
    set lines [list "* $banner" \
        "* $name.spice   Schematic netlist of $name, generated by spaq generate" \
        "* $banner"]
    lappend lines {*}[title "IF polyphase filter"]
    lappend lines {*}[if_polyphase $sizing]
    if {[dict exists $sizing rf_stages]} {
        lappend lines {*}[title "RF quadrature network"]
        lappend lines {*}[quadrature_network $sizing rf]
        lappend lines {*}[title "LO quadrature network"]
        lappend lines {*}[quadrature_network $sizing lo]
    }
    if {[dict exists $sizing mult_tail_units]} {
        lappend lines {*}[title "Gilbert multiplier"]
        lappend lines {*}[multiplier $sizing]
        lappend lines {*}[title "Emitter-follower buffer"]
        lappend lines {*}[emitter_follower $sizing]
        lappend lines {*}[title "Bias"]
        lappend lines {*}[bias $sizing]
        lappend lines {*}[title "Downconverter"]
        lappend lines {*}[downconverter $sizing]
    }
    write_file $file $lines
}

# ------------------------------------------------------------------------------
# if_ac bench
# ------------------------------------------------------------------------------

# AC bench of the IF filter with ideal four-phase drive. Drive and load are
# bench elements. The image run moves the Q sources by 180 degrees.
proc spaq::netlist::write_if_ac {sizing name file} {
    variable phases
    variable banner
    lassign [dict get $sizing if_band_hz] lower_hz upper_hz
    set src  [number [dict get $sizing if_src_ohm]]
    set load [number [dict get $sizing if_load_ohm]]
    set cap  [number [dict get $sizing if_load_f]]

    set lines [list "if_ac bench of if_polyphase in $name" \
        "* $banner" \
        "* if_ac.sp   IF filter AC bench of $name, generated by spaq generate" \
        "* $banner"]

    lappend lines {*}[title "Four-phase drive through the first buffer output"]
    foreach phase $phases degrees {0 90 180 270} {
        lappend lines [format "%-11s %-11s %-8s dc 0 ac 1 %d" v$phase src_$phase 0 $degrees]
    }
    foreach phase $phases {
        lappend lines [format "%-11s %-11s %-8s %s" rsrc_$phase src_$phase if_$phase $src]
    }

    lappend lines {*}[title "Filter"]
    lappend lines "xdut if_i_p if_q_p if_i_n if_q_n if_out_p if_out_n 0 if_polyphase"

    lappend lines {*}[title "Output buffer input on each joined output"]
    foreach side {p n} {
        lappend lines [format "%-11s %-11s %-8s %s" rload_$side if_out_$side 0 $load]
        lappend lines [format "%-11s %-11s %-8s %s" cload_$side if_out_$side 0 $cap]
    }

    lappend lines {*}[title "Wanted and image runs"]
    lappend lines \
        ".control" \
        "ac lin 61 [number $lower_hz] [number $upper_hz]" \
        "set wanted_plot = \$curplot" \
        "let wanted = v(if_out_p) - v(if_out_n)" \
        "alter @vq_p\[acphase\] = -90" \
        "alter @vq_n\[acphase\] = 90" \
        "ac lin 61 [number $lower_hz] [number $upper_hz]" \
        "let image = v(if_out_p) - v(if_out_n)" \
        "let irr = db({\$wanted_plot}.wanted) - db(image)" \
        "" \
        "* Figures" \
        "let k = 0" \
        "let lowest = irr\[0\]" \
        "let at = 0" \
        "while k < length(irr)" \
        "  let value = irr\[k\]" \
        "  let point = k + 1" \
        "  if point < 10" \
        "    echo \"irr_db_0\$&point = \$&value\"" \
        "  else" \
        "    echo \"irr_db_\$&point = \$&value\"" \
        "  end" \
        "  if value < lowest" \
        "    let lowest = value" \
        "    let at = k" \
        "  end" \
        "  let k = k + 1" \
        "end" \
        "let lowest_hz = real(frequency\[at\])" \
        "echo \"irr_min_db = \$&lowest\"" \
        "echo \"irr_min_hz = \$&lowest_hz\"" \
        ".endc" \
        "" \
        ".end"
    write_file $file $lines
}

# ------------------------------------------------------------------------------
# Multiplier, buffers, bias and the downconverter
# ------------------------------------------------------------------------------

# Lines of a string of rppd units from one net to another: parallel
# strings of series units, inner nets named after the string
proc spaq::netlist::unit_string {name from to series parallel} {
    variable rppd
    set lines {}
    for {set p 1} {$p <= $parallel} {incr p} {
        set node $from
        for {set u 1} {$u <= $series} {incr u} {
            set next [expr {$u == $series ? $to : "${name}_${p}_$u"}]
            set label [expr {$parallel == 1 ? "${name}_$u" : "${name}_${p}_$u"}]
            lappend lines "xr$label $node $next vss $rppd"
            set node $next
        }
    }
    return $lines
}

proc spaq::netlist::hv_unit {name drain gate} {
    return "x$name $drain $gate vss vss sg13_hv_nmos $spaq::devices::mos_unit"
}

# Emitter nets of the RF pair's two sides: the degeneration's top, or the
# tail itself where the sizing takes no degeneration
proc spaq::netlist::pair_emitters {sizing} {
    if {[dict get $sizing mult_deg_parallel] > 0} {
        return {deg_a deg_b}
    }
    return {tail tail}
}

# One Gilbert multiplier: switching quad, RF pair and its tail
proc spaq::netlist::multiplier {sizing} {
    set lines [list ".subckt multiplier lo_p lo_n rf_p rf_n out_p out_n bias vss" "" "* Switching quad"]
    foreach {name c b e} {q1 out_p lo_p e_a q2 out_n lo_n e_a q3 out_p lo_n e_b q4 out_n lo_p e_b
                          qd1 vss vss vss qd2 vss vss vss} {
        lappend lines "x$name $c $b $e vss npn13G2 Nx=1"
    }
    set parallel [dict get $sizing mult_deg_parallel]
    lassign [pair_emitters $sizing] emitter_a emitter_b
    lappend lines "" "* RF pair, [dict get $sizing mult_pair_devices] devices on each side"
    for {set d 1} {$d <= [dict get $sizing mult_pair_devices]} {incr d} {
        lappend lines "xa$d e_a rf_p $emitter_a vss npn13G2 Nx=1" "xb$d e_b rf_n $emitter_b vss npn13G2 Nx=1"
    }
    lappend lines "xpd1 vss vss vss vss npn13G2 Nx=1" "xpd2 vss vss vss vss npn13G2 Nx=1"
    if {$parallel > 0} {
        lappend lines "" "* Degeneration, $parallel units in parallel on each side"
        lappend lines {*}[unit_string deg_a deg_a tail 1 $parallel]
        lappend lines {*}[unit_string deg_b deg_b tail 1 $parallel]
    }
    lappend lines "" "* Tail, [dict get $sizing mult_tail_units] hv_mirror units"
    for {set u 1} {$u <= [dict get $sizing mult_tail_units]} {incr u} {
        lappend lines [hv_unit tail_$u tail bias]
    }
    lappend lines ".ends multiplier"
    return $lines
}

# Differential emitter follower with its sinks, as the leaf cell draws it
proc spaq::netlist::emitter_follower {sizing} {
    set width_um [expr {20 * [dict get $sizing buffer_sink_units]}]
    set fingers [expr {4 * [dict get $sizing buffer_sink_units]}]
    set lines [list ".subckt emitter_follower b_p b_n c_p c_n e_p e_n bias vss"]
    lappend lines "xq1 c_p b_p e_p vss npn13G2 Nx=1" "xq2 c_n b_n e_n vss npn13G2 Nx=1" \
        "xd1 vss vss vss vss npn13G2 Nx=1" "xd2 vss vss vss vss npn13G2 Nx=1" \
        "xm1 e_p bias vss vss sg13_hv_nmos w=${width_um}u l=1u ng=$fingers" \
        "xm2 e_n bias vss vss sg13_hv_nmos w=${width_um}u l=1u ng=$fingers" \
        ".ends emitter_follower"
    return $lines
}

# Reference, RF and LO common modes and their feeds
proc spaq::netlist::bias {sizing} {
    set lines [list ".subckt bias vdd rf_p rf_n lo_p lo_n bias vss" "" "* Reference"]
    lappend lines {*}[unit_string ref vdd bias [dict get $sizing bias_ref_series] 1]
    for {set u 1} {$u <= [dict get $sizing bias_ref_units]} {incr u} {
        lappend lines [hv_unit ref_$u bias bias]
    }
    lappend lines "" "* RF common mode, one diode pair over its string"
    lappend lines {*}[unit_string cm_top vdd rf_cm [dict get $sizing bias_cm_top_series] 1]
    lappend lines "xbn1 rf_cm rf_cm cm_e vss npn13G2 Nx=1" "xbn2 rf_cm rf_cm cm_e vss npn13G2 Nx=1"
    lappend lines {*}[unit_string cm_bottom cm_e vss [dict get $sizing bias_cm_bottom_series] 1]
    lappend lines "" "* LO common mode, replica drop and follower"
    lappend lines {*}[unit_string rep vdd lo_rep [dict get $sizing bias_rep_series] 1]
    for {set u 1} {$u <= [dict get $sizing bias_rep_units]} {incr u} {
        lappend lines [hv_unit rep_$u lo_rep bias]
    }
    lappend lines "xbp1 vdd lo_rep lo_cm vss npn13G2 Nx=1" "xbp2 vdd lo_rep lo_cm vss npn13G2 Nx=1"
    for {set u 1} {$u <= [dict get $sizing bias_lo_units]} {incr u} {
        lappend lines [hv_unit lo_$u lo_cm bias]
    }
    lappend lines "xbd1 vss vss vss vss npn13G2 Nx=1" "xbd2 vss vss vss vss npn13G2 Nx=1"
    lappend lines "" "* Feeds"
    set series [dict get $sizing bias_feed_series]
    foreach {name from to} {feed_rf_p rf_cm rf_p feed_rf_n rf_cm rf_n feed_lo_p lo_cm lo_p feed_lo_n lo_cm lo_n} {
        lappend lines {*}[unit_string $name $from $to $series 1]
    }
    lappend lines ".ends bias"
    return $lines
}

# Collector net of a multiplier output, after the sign of the table
proc spaq::netlist::outputs {output sign} {
    if {$sign > 0} {
        return [list mix_${output}_p mix_${output}_n]
    }
    return [list mix_${output}_n mix_${output}_p]
}

# The downconverter: networks, four multipliers on shared loads, first
# buffers, IF filter, output buffer and bias
proc spaq::netlist::downconverter {sizing} {
    set lines [list ".subckt downconverter rf_p rf_n lo_p lo_n if_p if_n vdd vss" "" "* Networks"]
    foreach kind {rf lo} {
        lappend lines "x${kind}_polyphase [join [spaq::network_tiling::ports $kind]] [spaq::network_tiling::cell $kind]"
    }
    lappend lines "" "* Multipliers, IF I = II + QQ and IF Q = QI - IQ"
    foreach {name rf lo output sign} $spaq::quadrature::multipliers {
        lappend lines "x$name lo_${lo}_p lo_${lo}_n rf_${rf}_p rf_${rf}_n [join [outputs $output $sign]] bias vss multiplier"
    }
    lappend lines "" "* Shared loads"
    foreach net {mix_i_p mix_i_n mix_q_p mix_q_n} {
        lappend lines {*}[unit_string load_$net vdd $net [dict get $sizing load_series] [dict get $sizing load_parallel]]
    }
    lappend lines "" "* First buffers"
    foreach output {i q} {
        lappend lines "xfb_$output mix_${output}_p mix_${output}_n fbc_${output}_p fbc_${output}_n if_${output}_p if_${output}_n bias vss emitter_follower"
        foreach side {p n} {
            lappend lines {*}[unit_string fbc_${output}_$side vdd fbc_${output}_$side \
                [dict get $sizing fb_collector_series] [dict get $sizing fb_collector_parallel]]
        }
    }
    lappend lines "" "* IF filter, joined outputs"
    lappend lines "xif_polyphase if_i_p if_q_p if_i_n if_q_n if_out_p if_out_n vss if_polyphase"
    lappend lines "" "* Output buffer"
    for {set c 1} {$c <= [dict get $sizing ob_cells]} {incr c} {
        lappend lines "xob_$c if_out_p if_out_n obc_p obc_n if_p if_n bias vss emitter_follower"
    }
    foreach side {p n} {
        lappend lines {*}[unit_string obc_$side vdd obc_$side \
            [dict get $sizing ob_collector_series] [dict get $sizing ob_collector_parallel]]
    }
    lappend lines "" "* Bias"
    lappend lines "xbias vdd rf_p rf_n lo_p lo_n bias vss bias"
    lappend lines ".ends downconverter"
    return $lines
}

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
    set lines [list ".subckt [spaq::networks::cell $kind] [spaq::networks::ports $kind]"]
    for {set s 1} {$s <= $stages} {incr s} {
        set parallel [lindex [dict get $sizing ${kind}_r_parallel] $s-1]
        set units    [lindex [dict get $sizing ${kind}_c_units] $s-1]
        set inputs   [spaq::networks::stage_nets $kind [expr {$s - 1}] $stages]
        set outputs  [spaq::networks::stage_nets $kind $s $stages]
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
    lappend lines ".ends [spaq::networks::cell $kind]"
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

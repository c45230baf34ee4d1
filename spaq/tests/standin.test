# ==============================================================================
# standin.test   Tests of the stand-in netlist and deck writer
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set standin_dir [file join $test_build standin]
file delete -force $standin_dir

# Schematic of two blocks and their top cell
set schematic_lines {
    {* schematic of the bias and multiplier pair}
    {.subckt bias vdd bias vss}
    {rbias vdd bias 10k}
    {.ends bias}
    {.subckt multiplier lo_p lo_n out_p out_n bias vss}
    {rmix_p lo_p out_p 1k}
    {rmix_n lo_n out_n 1k}
    {.ends multiplier}
    {.subckt downconverter lo_p lo_n if_p if_n vdd vss}
    {xbias vdd bias vss bias}
    {xmix lo_p lo_n if_p if_n bias vss multiplier}
    {.ends downconverter}
}
set schematic_file [file join $standin_dir schematic.spice]
write_text $schematic_file [join $schematic_lines \n]\n

# Extracted bodies of the same ports
set extracted_bias {
    {.subckt bias vdd bias vss}
    {rbias_1 vdd bias_1 4.9k}
    {rbias_2 bias_1 bias 4.9k}
    {cbias bias vss 2f}
    {.ends bias}
}
set extracted_multiplier {
    {.subckt multiplier lo_p lo_n out_p out_n bias vss}
    {rmix_p lo_p out_p 1.02k}
    {rmix_n lo_n out_n 1.02k}
    {.ends multiplier}
}

# Folder of extracted netlists, each given as block and lines
proc extracted_folder {name args} {
    global standin_dir
    set folder [file join $standin_dir $name]
    file mkdir $folder
    foreach {block lines} $args {
        write_text [file join $folder $block.spice] [join [list "* $block extracted" {*}$lines] \n]\n
    }
    return $folder
}
set both_dir [extracted_folder both bias $extracted_bias multiplier $extracted_multiplier]

proc standin_lines {folder blocks} {
    global schematic_file
    return [split [spaq::standin::netlist $schematic_file $folder $blocks] \n]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test standin-1.1 {the extracted bias takes the place of the schematic's} -body {
    standin_lines [extracted_folder bias_only bias $extracted_bias] bias
} -result [list {* schematic of the bias and multiplier pair} \
    {*}[lrange $schematic_lines 4 end] {} {} {* bias as extracted} {*}$extracted_bias]

test standin-1.2 {both blocks replaced, no schematic body left} -body {
    set lines [standin_lines $both_dir {multiplier bias}]
    list [lsearch -all -inline -regexp $lines {^(r|c|\*)}] [lsearch -all -inline $lines .subckt*]
} -result {{{* schematic of the bias and multiplier pair} {* multiplier as extracted} {rmix_p lo_p out_p 1.02k} {rmix_n lo_n out_n 1.02k} {* bias as extracted} {rbias_1 vdd bias_1 4.9k} {rbias_2 bias_1 bias 4.9k} {cbias bias vss 2f}} {{.subckt downconverter lo_p lo_n if_p if_n vdd vss} {.subckt multiplier lo_p lo_n out_p out_n bias vss} {.subckt bias vdd bias vss}}}

test standin-1.3 {no block replaced leaves the schematic as it is} -body {
    standin_lines [extracted_folder none] {}
} -result [list {*}$schematic_lines {}]

test standin-1.4 {extracted ports that differ fail, naming both lists} -body {
    standin_lines [extracted_folder short_ports bias [lreplace $extracted_bias 0 0 {.subckt bias vdd vss}]] bias
} -returnCodes error -errorCode {SPAQ STANDIN} -match glob \
    -result {*/short_ports/bias.spice: ports of bias are "vdd vss", the schematic's "vdd bias vss"}

test standin-1.5 {extracted ports in another order fail} -body {
    standin_lines [extracted_folder swapped_ports bias [lreplace $extracted_bias 0 0 {.subckt bias vss vdd bias}]] bias
} -returnCodes error -errorCode {SPAQ STANDIN} -match glob \
    -result {*/swapped_ports/bias.spice: ports of bias are "vss vdd bias", the schematic's "vdd bias vss"}

test standin-1.6 {a missing extracted file fails} -body {
    standin_lines [extracted_folder no_file multiplier $extracted_multiplier] bias
} -returnCodes error -errorCode {SPAQ STANDIN} -match glob -result {extracted netlist of bias */no_file/bias.spice not found}

test standin-1.7 {an extracted file without the block's subcircuit fails} -body {
    standin_lines [extracted_folder other_cell bias [string map {bias bias_core} $extracted_bias]] bias
} -returnCodes error -errorCode {SPAQ STANDIN} -match glob -result {*/other_cell/bias.spice has no subcircuit bias}

test standin-1.8 {a .subckt without .ends fails in either netlist} -body {
    set result {}
    set folder [extracted_folder open_extracted bias [lrange $extracted_bias 0 end-1]]
    lappend result [catch {standin_lines $folder bias} message] [file tail $message]
    set open_file [file join $standin_dir open_schematic.spice]
    foreach dropped {3 11} {
        write_text $open_file [join [lreplace $schematic_lines $dropped $dropped] \n]\n
        lappend result [catch {spaq::standin::netlist $open_file $both_dir bias} message] \
            [file tail $message]
    }
    set result
} -result {1 {bias.spice: .subckt bias has no .ends} 1 {open_schematic.spice: .subckt multiplier inside .subckt bias} 1 {open_schematic.spice: .subckt downconverter has no .ends}}

test standin-1.9 {an unknown block or one the schematic lacks fails} -body {
    list [catch {standin_lines $both_dir {bias mixer}} message] $message \
        [catch {standin_lines $both_dir emitter_follower} message] [file tail $message]
} -result {1 {mixer is not one of if_polyphase, rf_polyphase, lo_polyphase, multiplier, bias, emitter_follower, downconverter} 1 {schematic.spice has no subcircuit emitter_follower}}

# ------------------------------------------------------------------------------
# Single-bin reading
# ------------------------------------------------------------------------------

# Readings at each bin of ideal tones {amplitude frequency phase ...} in
# series across p and n, with n held at 1.2 V
proc tone_readings {name tones bins} {
    global standin_dir
    set folder [file join $standin_dir $name]
    set lines [list "ideal tones for $name"]
    set plus p
    set count [expr {[llength $tones] / 3}]
    set i 0
    foreach {amplitude frequency_hz phase_deg} $tones {
        incr i
        set minus [expr {$i == $count ? "n" : "t$i"}]
        lappend lines "vtone$i $plus $minus dc 0 sin(0 $amplitude $frequency_hz 0 0 $phase_deg)"
        set plus $minus
    }
    lappend lines "vcommon n 0 dc 1.2" ".control" \
        "tran 0.1n [spaq::units::plain $spaq::standin::stop_s] 0 0.1n"
    set vectors {}
    foreach bin_hz $bins {
        set vector bin[expr {[llength $vectors] + 1}]
        lappend lines {*}[spaq::standin::reading $vector v(p) v(n) $bin_hz] "echo \"$vector = \$&$vector\""
        lappend vectors $vector
    }
    lappend lines ".endc" ".end"

    # Ideal sources need no kit, so the folder has no .spiceinit
    file mkdir $folder
    set values [figures [run_ngspice $folder [join $lines \n]]]
    return [lmap vector $vectors {figure $values $vector}]
}

# Readings more than 0.01 dB from the expected values
proc off_by_db {readings expected} {
    set wrong {}
    foreach reading $readings value $expected {
        if {abs(20.0 * log10($reading / $value)) > 0.01} {
            lappend wrong "$reading, expected $value"
        }
    }
    return $wrong
}

# Reading of A sin(wt + phase) at another bin, from the closed-form integrals
proc off_bin_hand {amplitude tone_hz phase_deg bin_hz} {
    lassign $spaq::standin::window_s start_s stop_s
    set phase [expr {$phase_deg * acos(-1.0) / 180.0}]
    set c 0.0
    set s 0.0
    foreach w [list [expr {2.0 * acos(-1.0) * ($tone_hz - $bin_hz)}] \
                    [expr {2.0 * acos(-1.0) * ($tone_hz + $bin_hz)}]] sign {1.0 -1.0} {
        set c [expr {$c + (cos($w * $start_s + $phase) - cos($w * $stop_s + $phase)) / $w}]
        set s [expr {$s + $sign * (sin($w * $stop_s + $phase) - sin($w * $start_s + $phase)) / $w}]
    }
    return [expr {$amplitude / ($stop_s - $start_s) * hypot($c, $s)}]
}

# Tones off zero phase, so that both integrals count
test standin-2.1 {0.3 V at 30 MHz and 0.1 V at 20 MHz each read at its bin} -body {
    off_by_db [tone_readings larger_wanted {0.3 30e6 40 0.1 20e6 130} {30e6 20e6}] {0.3 0.1}
} -result {}

test standin-2.2 {the larger tone at 20 MHz, the smaller at 30 MHz} -body {
    off_by_db [tone_readings larger_image {0.1 30e6 40 0.3 20e6 130} {30e6 20e6}] {0.1 0.3}
} -result {}

# A tone half a bin off still reads two thirds of its amplitude, so every
# tone of the deck must fill whole periods of the window
test standin-2.3 {tones off the 30 MHz bin read far below their amplitude} -body {
    lassign [tone_readings next_bin {0.3 25e6 70} 30e6] next
    lassign [tone_readings half_bin {0.3 27.5e6 70} 30e6] half
    list [expr {$next < 1e-5 * 0.3}] [expr {$half < 0.7 * 0.3}] \
        [off_by_db [list $half] [list [off_bin_hand 0.3 27.5e6 70 30e6]]]
} -result {1 1 {}}

# ------------------------------------------------------------------------------
# Window and source level
# ------------------------------------------------------------------------------

test standin-3.1 {a tone 30 kHz past a whole number of periods fails} -body {
    spaq::standin::check_window {20e6 30.03e6 5.17e9}
} -returnCodes error -errorCode {SPAQ STANDIN} -result {3.003e7 Hz makes 6.0060 periods in the window, not a whole number}

test standin-3.2 {tones of whole periods pass} -body {
    spaq::standin::check_window {20e6 30e6 5.15e9 5.17e9 5.2e9}
} -result {}

test standin-4.1 {available peak voltage of -26 dBm and 0 dBm from 50 ohm} -body {
    set hand_v [expr {sqrt(2.0 * 50.0 * pow(10.0, -2.6) * 1e-3)}]
    list [within [spaq::standin::available_v -26] 0.0158489 1e-6] \
        [within [spaq::standin::available_v -26] $hand_v 1e-12] \
        [within [spaq::standin::available_v 0] 0.316228 1e-6]
} -result {1 1 1}

test standin-1.10 {the extracted top takes the place of the schematic top, and its ports must match} -body {
    set top {
        {.subckt downconverter lo_p lo_n if_p if_n vdd vss}
        {rmix_p lo_p if_p 1.02k}
        {rmix_n lo_n if_n 1.02k}
        {rbias vdd vss 20k}
        {.ends downconverter}
    }
    set lines [standin_lines [extracted_folder top downconverter $top] downconverter]
    list [lsearch -all -inline $lines .subckt*] [lrange $lines end-4 end] \
        [catch {standin_lines [extracted_folder top_short downconverter \
            [lreplace $top 0 0 {.subckt downconverter lo_p lo_n if_p if_n vdd}]] downconverter}]
} -result {{{.subckt bias vdd bias vss} {.subckt multiplier lo_p lo_n out_p out_n bias vss} {.subckt downconverter lo_p lo_n if_p if_n vdd vss}} {{.subckt downconverter lo_p lo_n if_p if_n vdd vss} {rmix_p lo_p if_p 1.02k} {rmix_n lo_n if_n 1.02k} {rbias vdd vss 20k} {.ends downconverter}} 1}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set standin_design [spaq::design::parse [file join $repo designs reference.tcl]]

proc reference_deck {corner_name} {
    return [spaq::standin::deck_lines $::standin_design $corner_name \
        [dict get [reference_units] corners $corner_name] schematic]
}

test standin-5.1 {tones at twice the available voltage, LO at 0.632456 V} -body {
    set tone_v [expr {2.0 * [spaq::standin::available_v -26]}]
    set result {}
    foreach line [reference_deck typical] {
        if {[regexp {^(v\S+)\s.*sin\(0 (\S+) (\S+)\)$} $line -> name amplitude frequency_hz]} {
            lappend result $name [expr {$name eq "vlo" ? [within $amplitude 0.632456 1e-6] \
                : [within $amplitude $tone_v 1e-6]}] [expr {$frequency_hz + 0.0}]
        }
    }
    set result
} -result {vwanted 1 5200000000.0 vimage 1 5150000000.0 vlo 1 5170000000.0}

test standin-5.2 {only the IF port and the eight phase nets saved, and read} -body {
    set lines [reference_deck typical]
    set saves [lsearch -all -inline -regexp $lines {^\.?save}]
    set read [lsort -unique [regexp -all -inline {v\([^)]+\)} [join [lsearch -all -inline $lines let*]]]]
    list $saves [expr {$read eq [lsort [lrange [lindex $saves 0] 1 end]]}]
} -result {{{save v(if_p) v(if_n) v(xdut.rf_i_p) v(xdut.rf_i_n) v(xdut.rf_q_p) v(xdut.rf_q_n) v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)}} 1}

test standin-5.3 {libraries and temperature of each corner} -body {
    lmap corner_name {typical slow_hot fast_cold} {
        lsearch -all -inline -regexp [reference_deck $corner_name] {^\.(lib|temp)}
    }
} -result {{{.lib cornerMOShv.lib mos_tt} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ} {.lib cornerHBT.lib hbt_typ} {.temp 27}} {{.lib cornerMOShv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs} {.lib cornerHBT.lib hbt_wcs} {.temp 125}} {{.lib cornerMOShv.lib mos_ff} {.lib cornerRES.lib res_bcs} {.lib cornerCAP.lib cap_bcs} {.lib cornerHBT.lib hbt_bcs} {.temp -40}}}

test standin-5.4 {an LO of no whole number of periods fails the deck} -body {
    spaq::standin::deck_lines [dict replace $standin_design lo_hz 5.1712e9] typical \
        [dict get [reference_units] corners typical] schematic
} -returnCodes error -errorCode {SPAQ STANDIN} -result {5.1712e9 Hz makes 1034.2400 periods in the window, not a whole number}

# ------------------------------------------------------------------------------
# Net edits
# ------------------------------------------------------------------------------

set run_case     [file join $cases standin_run]
set nets_case    [file join $run_case netlists]
set garbled_case [file join $cases standin_garbled netlists]
set nets_lines   [split [string trimright [read_text [file join $nets_case downconverter.spice]] \n] \n]

# Schematic top of the reference's ports, for the hand-made extraction
set top_schematic [file join $standin_dir top_schematic.spice]
write_text $top_schematic [join {
    {* schematic top}
    {.subckt downconverter rf_p rf_n lo_p lo_n if_p if_n vdd vss}
    {rload if_p if_n 1k}
    {.ends downconverter}
} \n]\n

# Names of the elements shorted and removed by the edits, and the counts
proc edited {edits} {
    set result [spaq::standin::edit $::nets_lines $edits case]
    set lines [dict get $result lines]
    set shorted [lmap line [lsearch -all -inline -regexp $lines { 1m$}] {lindex $line 0}]
    set removed {}
    foreach line $::nets_lines {
        if {[string match C* $line] && $line ni $lines} {
            lappend removed [lindex $line 0]
        }
    }
    list $shorted $removed [dict get $result shorted] [dict get $result removed]
}

test standin-6.1 {a net takes its own name and its subnodes, not a longer name or a prefixed one} -body {
    list [lmap node {if_i_p if_i_p__emitter56xn6 IF_I_P__W_1 xif_polyphase_if1_i_p__a_1 if_i_pq if_i_p_1 if_i} {
            spaq::standin::belongs $node if_i_p}] \
        [edited {short if_i_p}]
} -result {{1 1 1 0 0 0 0} {{Rw0 Rw1 Rw4} {} 3 0}}

test standin-6.2 {a resistor between two named nets is shorted once, from either net} -body {
    list [edited {short if_q_p}] [edited {short {if_i_p if_q_p}}] [edited {short {if_q_p if_i_p}}]
} -result {{{Rw4 Rw5} {} 2 0} {{Rw0 Rw1 Rw4 Rw5} {} 4 0} {{Rw0 Rw1 Rw4 Rw5} {} 4 0}}

test standin-6.3 {the complement shorts the resistors of no named net, all every wire resistor} -body {
    list [edited {others {if_i_p if_q_p}}] [edited {others if_i_p}] [edited {short all}]
} -result {{{Rw2 Rw3 Rw6 Rw7} {} 4 0} {{Rw2 Rw3 Rw5 Rw6 Rw7} {} 5 0} {{Rw0 Rw1 Rw2 Rw3 Rw4 Rw5 Rw6 Rw7} {} 8 0}}

test standin-6.4 {the path from floating metal to ground is no wire resistor} -body {
    set lines [dict get [spaq::standin::edit $nets_lines {short {all}} case] lines]
    list [lsearch -inline $lines Rfloat*] \
        [lsearch -inline [dict get [spaq::standin::edit $nets_lines {others vdd} case] lines] Rfloat*]
} -result {{Rfloat0 if_i_p__w_9 0 1e15} {Rfloat0 if_i_p__w_9 0 1e15}}

test standin-6.5 {capacitors on a named net removed, all removes every one and no device} -body {
    set all [dict get [spaq::standin::edit $nets_lines {uncap all} case] lines]
    list [edited {uncap if_q_p}] [edited {uncap {lo_n vss}}] [edited {uncap all}] \
        [llength [lsearch -all $all X*]] [edited {short lo_p uncap if_i_p}]
} -result {{{} Cw0 0 1} {{} {Cw1 Cw3} 0 2} {{} {Cw0 Cw1 Cw2 Cw3} 0 4} 2 {Rw7 Cw0 1 1}}

test standin-6.6 {no edit leaves the netlist as it is} -body {
    expr {[dict get [spaq::standin::edit $nets_lines {} case] lines] eq $nets_lines}
} -result 1

test standin-6.7 {a named net that the netlist lacks fails, naming it} -body {
    list [catch {spaq::standin::netlist $top_schematic $nets_case downconverter {short {if_i_p if_x_p}}} message] \
        $message \
        [catch {spaq::standin::netlist $top_schematic $nets_case downconverter {uncap if_i}} message] \
        $message \
        [catch {spaq::standin::netlist $top_schematic $nets_case downconverter {others {vdd if_q}}} message] \
        $message
} -result {1 {no net if_x_p in the extracted netlist of downconverter} 1 {no net if_i in the extracted netlist of downconverter} 1 {no net if_q in the extracted netlist of downconverter}}

test standin-6.8 {a net edit of no extracted netlist fails} -body {
    spaq::standin::netlist $top_schematic $nets_case {} {short vdd}
} -returnCodes error -errorCode {SPAQ STANDIN} -result {net edits need an extracted netlist, and no block is replaced}

test standin-6.9 {a resistor line of three words fails the edit} -body {
    spaq::standin::netlist $top_schematic $garbled_case downconverter {short all}
} -returnCodes error -errorCode {SPAQ STANDIN} -match glob \
    -result {*/standin_garbled/netlists/downconverter.spice: cannot read "Rw1 if_i_p__emitter56xn6 3.1" as NAME NODE NODE VALUE}

test standin-6.10 {a value that is no number and a continued capacitor fail the edit} -body {
    set bad_value [lreplace $nets_lines 12 12 {Cw0 if_i_p__emitter56xn6 if_q_p 1.2x}]
    set continued [lreplace $nets_lines 12 12 {Cw0 if_i_p__emitter56xn6 if_q_p} {+ 1.2e-15}]
    list [catch {spaq::standin::edit $bad_value {uncap vdd} case} message] $message \
        [catch {spaq::standin::edit $continued {uncap vdd} case} message] $message
} -result {1 {case: cannot read "Cw0 if_i_p__emitter56xn6 if_q_p 1.2x" as NAME NODE NODE VALUE} 1 {case: cannot edit the continued element "Cw0 if_i_p__emitter56xn6 if_q_p"}}

test standin-6.11 {short-others takes nets, not all} -body {
    spaq::standin::edit $nets_lines {others all} case
} -returnCodes error -errorCode {SPAQ STANDIN} -result {short-others takes nets, not all}

test standin-6.12 {the edits and their counts named in the netlist and the deck} -body {
    set cells [split [spaq::standin::netlist $top_schematic $nets_case downconverter \
        {short {if_i_p if_q_p} uncap lo_n} tally] \n]
    set deck [spaq::standin::deck_lines $standin_design typical \
        [dict get [reference_units] corners typical] top pair {short {if_i_p if_q_p} uncap lo_n} $tally]
    list $tally [lsearch -inline $cells {* downconverter*}] [lsearch -all -inline -regexp $deck {^\* (Tones|Net edits):}]
} -result {{shorted 4 removed 1} {* downconverter as extracted, wire resistors at 1 mohm on if_i_p if_q_p, capacitors removed on lo_n} {{* Tones: pair} {* Net edits: wire resistors at 1 mohm on if_i_p if_q_p, capacitors removed on lo_n (4 resistors shorted, 1 capacitors removed)}}}

# ------------------------------------------------------------------------------
# Tone sets
# ------------------------------------------------------------------------------

# Sources as name, amplitude relative to the tone and frequency, the IF
# bins read, the RF pairs' carrier and the figures printed
proc tone_set_deck {tone_set {design ""}} {
    if {$design eq ""} {
        set design $::standin_design
    }
    set lines [spaq::standin::deck_lines $design typical \
        [dict get [reference_units] corners typical] top $tone_set]
    set tone_v [expr {2.0 * [spaq::standin::available_v -26]}]
    set sources {}
    foreach line $lines {
        if {[regexp {^(vwanted|vimage)\s.*sin\(0 (\S+) (\S+)\)$} $line -> name amplitude frequency_hz]} {
            lappend sources $name [format %.4f [expr {$amplitude / $tone_v}]] [expr {$frequency_hz + 0.0}]
        }
    }
    set bins [lmap line [lsearch -all -inline -regexp $lines {^let if_\w+_c = }] {
        regexp {^let (if_\w+)_c = .* (\S+) \* time\)$} $line -> vector frequency_hz
        list $vector [expr {$frequency_hz + 0.0}]
    }]
    regexp {^let rf_i_c = .* (\S+) \* time\)$} [lsearch -inline $lines {let rf_i_c*}] -> carrier_hz
    set printed [lmap line [lsearch -all -inline $lines echo*] {lindex [lindex $line 1] 0}]
    list $sources $bins [expr {$carrier_hz + 0.0}] $printed
}

test standin-7.1 {pair: both tones at -26 dBm, read at 30 and 20 MHz} -body {
    tone_set_deck pair
} -result {{vwanted 1.0000 5200000000.0 vimage 1.0000 5150000000.0} {{if_wanted 30000000.0} {if_image 20000000.0}} 5200000000.0 {tones: gain_db image_gain_db irr_db rf_i_db rf_q_db lo_i_v lo_q_v}}

test standin-7.2 {floor: the same deck with the image tone at zero amplitude} -body {
    set pair [tone_set_deck pair]
    set floor [tone_set_deck floor]
    list [lindex $floor 0] [expr {[lrange $floor 1 end] eq [lrange $pair 1 end]}] \
        [lsearch -all -inline [spaq::standin::deck_lines $standin_design typical \
            [dict get [reference_units] corners typical] top floor] {echo "tones*}]
} -result {{vwanted 1.0000 5200000000.0 vimage 0.0000 5150000000.0} 1 {{echo "tones: floor"}}}

test standin-7.3 {edge pair: one tone each, at LO and LO less the upper edge, read at 45 MHz} -body {
    list [tone_set_deck edge_wanted] [tone_set_deck edge_image]
} -result {{{vwanted 1.0000 5215000000.0 vimage 0.0000 5125000000.0} {{if_edge 45000000.0}} 5215000000.0 {tones: if_hz gain_db rf_i_db rf_q_db lo_i_v lo_q_v}} {{vwanted 0.0000 5215000000.0 vimage 1.0000 5125000000.0} {{if_edge 45000000.0}} 5125000000.0 {tones: if_hz gain_db rf_i_db rf_q_db lo_i_v lo_q_v}}}

test standin-7.4 {an upper edge of no whole number of periods fails, and an unknown set} -body {
    set design [dict replace $standin_design if_band_hz {15e6 45.5e6}]
    list [catch {tone_set_deck edge_image $design} message] $message \
        [expr {[lindex [tone_set_deck pair $design] 0] eq [lindex [tone_set_deck pair] 0]}] \
        [catch {tone_set_deck image} message] $message
} -result {1 {4.55e7 Hz makes 9.1000 periods in the window, not a whole number} 1 1 {tone set image is not one of pair, floor, edge_wanted, edge_image}}

# ------------------------------------------------------------------------------
# Image rejection at the band edge
# ------------------------------------------------------------------------------

set edge_wanted_log [file join $cases standin_edge_wanted.txt]
set edge_image_log  [file join $cases standin_edge_image.txt]

# Edge log of the case with its lines mapped
proc edge_log {name from map} {
    set file [file join $::standin_dir $name.log]
    write_text $file [string map $map [read_text $from]]
    return $file
}

test standin-8.1 {edge rejection is the wanted gain less the image gain} -body {
    set result [spaq::standin::edge_irr $edge_wanted_log $edge_image_log]
    list [format %.2f [dict get $result irr_db]] [dict get $result gain_db] \
        [dict get $result image_gain_db] [dict get $result if_hz]
} -result {34.83 -0.27 -35.1 4.5e7}

test standin-8.2 {logs given in the wrong order fail} -body {
    spaq::standin::edge_irr $edge_image_log $edge_wanted_log
} -returnCodes error -errorCode {SPAQ STANDIN} -match glob \
    -result {*standin_edge_image.txt is not the log of one edge_wanted deck (tones: edge_image)}

test standin-8.3 {a missing log, a garbled gain and a missing gain fail} -body {
    set missing [file join $standin_dir no_such.log]
    set no_gain [edge_log no_gain $edge_image_log {{gain_db = -35.1} {}}]
    list [catch {spaq::standin::edge_irr $edge_wanted_log $missing} message] [file tail $message] \
        [catch {spaq::standin::edge_irr $edge_wanted_log [file join $cases standin_edge_garbled.txt]} message] \
        [file tail $message] \
        [catch {spaq::standin::edge_irr $edge_wanted_log $no_gain} message] [file tail $message]
} -result {1 {no_such.log not found} 1 {standin_edge_garbled.txt: gain_db is "nan", not a number} 1 {no_gain.log has no gain_db}}

test standin-8.4 {an ngspice error, a gain printed twice and another IF fail} -body {
    set error_log [edge_log failed $edge_image_log {{No. of Data Rows} {Error: no such vector if_edge}}]
    set twice_log [edge_log twice $edge_image_log {{gain_db = -35.1} "gain_db = -35.1\ngain_db = -35.2"}]
    set other_log [edge_log other_if $edge_image_log {{if_hz = 4.5e7} {if_hz = 4e7}}]
    lmap log [list $error_log $twice_log $other_log] {
        catch {spaq::standin::edge_irr $edge_wanted_log $log} message
        file tail $message
    }
} -result {{failed.log: ngspice reported "Error: no such vector if_edge : 10343"} {twice.log: gain_db is printed twice} {edge_wanted is read at 4.5e7 Hz, edge_image at 4e7 Hz}}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test standin-9.1 {operands alone, and every option} -body {
    list [spaq::standin::arguments {designs/reference.tcl}] \
        [spaq::standin::arguments {--variants top --corners {typical slow_hot} --short {if_i_p if_q_p}
            --short-others vdd --uncap all --tones floor --name ifshort designs/reference.tcl runs/x}]
} -result {{file designs/reference.tcl run_dir {} variants {} options {}} {file designs/reference.tcl run_dir runs/x variants top options {corners {typical slow_hot} tones floor name ifshort edits {short {if_i_p if_q_p} others vdd uncap all}}}}

test standin-9.2 {an unknown option, a missing value and a third operand fail} -body {
    lmap words {{--shorts vdd f.tcl} {f.tcl --short} {--short {} f.tcl} {f.tcl run extra} {--tones floor}} {
        catch {spaq::standin::arguments $words} message
        set message
    }
} -result {{unknown option --shorts} {--short needs a value} {--short needs a value} {standin takes FILE and an optional RUN_FOLDER} {standin takes FILE and an optional RUN_FOLDER}}

# Decks written under a build folder of the tests, from the hand-made
# extraction and a schematic of the same ports
proc write_decks {args} {
    set folder [file join $::standin_dir build]
    file mkdir [file join $folder reference]
    file copy -force $::top_schematic [file join $folder reference reference.spice]
    set saved_build $spaq::build
    set spaq::build $folder
    try {
        lassign $args variants options
        if {![dict exists $options ladder]} {
            dict set options ladder none
        }
        set written [spaq::standin::write [file join $::repo designs reference.tcl] $::run_case $variants $options]
    } finally {
        set spaq::build $saved_build
    }
    set result {}
    dict for {folder tally} $written {
        lappend result [file tail $folder] $tally
    }
    return $result
}

test standin-9.3 {each deck folder names the variant, edits, tones and corner} -body {
    list [write_decks top {corners typical}] \
        [write_decks top {corners {typical fast_cold} tones floor}] \
        [write_decks top {corners typical edits {short {if_i_p vdd}} name ifshort tones edge_image}]
} -result {{top_typical {shorted 0 removed 0}} {top_floor_typical {shorted 0 removed 0} top_floor_fast_cold {shorted 0 removed 0}} {top_ifshort_edge_image_typical {shorted 4 removed 0}}}

test standin-9.4 {edits without a name, an unknown corner and a bad name fail} -body {
    lmap options {{edits {short vdd}} {corners typ} {name {if short}}} {
        catch {write_decks top $options} message
        set message
    }
} -result {{net edits need a name, so that the deck folders say what they hold} {corner typ is not one of typical, slow_hot, fast_cold} {name "if short" is not letters, digits, _ and -}}

test standin-9.5 {the command line prints the count of elements changed} -body {
    write_decks top {corners typical}
    set saved_build $spaq::build
    set spaq::build [file join $standin_dir build]
    try {
        spaq::main [list standin --variants top --corners typical --uncap {lo_n} --name uncap --ladder none \
            [file join $repo designs reference.tcl] $run_case]
    } finally {
        set spaq::build $saved_build
    }
} -match glob -output {spaq: wrote */top_uncap_typical/standin.sp (0 wire resistors at 1 mohm, 1 capacitors removed)
} -result 0


test standin-9.6 {the extracted top without its line record fails, naming the record} -body {
    catch {write_decks top {corners typical ladder {}}} message
    string match "line record */build/reference/layout/lines.txt not found*" $message
} -result 1
cleanupTests

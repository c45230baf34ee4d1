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

cleanupTests

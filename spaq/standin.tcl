# ==============================================================================
# standin.tcl   Stand-in decks of the extracted downconverter
# ==============================================================================

namespace eval spaq::standin {
    # Blocks whose extracted netlist can take the schematic's place, and the
    # top cell, whose extracted netlist holds every block and the wiring
    variable blocks {if_polyphase rf_polyphase lo_polyphase multiplier bias emitter_follower}
    variable top    downconverter

    # One wanted and one image tone, each -26 dBm available
    variable wanted_offset_hz  30e6
    variable image_offset_hz   20e6
    variable tone_dbm          -26.0
    variable source_ohm        50.0

    # Run and window, over which every tone fills whole periods
    variable stop_s            300e-9
    variable window_s          {100e-9 300e-9}
    variable steps_per_lo      10

    # Phase pairs read at their carrier
    variable pairs {
        rf_i rf_i_p rf_i_n rf_q rf_q_p rf_q_n
        lo_i lo_i_p lo_i_n lo_q lo_q_p lo_q_n
    }
    variable banner [string repeat = 78]
    variable rule   [string repeat - 78]
}

proc spaq::standin::fail {message} {
    return -code error -errorcode {SPAQ STANDIN} $message
}

proc spaq::standin::number {value} {
    return [spaq::units::plain $value]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Subcircuits of a netlist as a dict of name to {ports lines}
proc spaq::standin::subcircuits {text what} {
    set result [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> found ports]} {
            if {$name ne ""} {
                fail "$what: .subckt $found inside .subckt $name"
            }
            set name $found
            set body [list $line]
            set port_list [regexp -all -inline {\S+} $ports]
            continue
        }
        if {$name eq ""} {
            continue
        }
        lappend body $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            dict set result $name [list $port_list $body]
            set name ""
        }
    }
    if {$name ne ""} {
        fail "$what: .subckt $name has no .ends"
    }
    return $result
}

# Schematic netlist with the named blocks taken from the extracted netlists.
# A block whose extracted ports differ from the schematic's fails.
proc spaq::standin::netlist {schematic_file extracted_dir replaced} {
    variable blocks
    variable top
    set schematic [spaq::read_text $schematic_file "schematic netlist" {SPAQ STANDIN}]
    set cells [subcircuits $schematic $schematic_file]
    set lines {}
    set skipping ""
    foreach line [split $schematic \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name in $replaced} {
            set skipping $name
            continue
        }
        if {$skipping ne ""} {
            if {[regexp -nocase {^\.ends\M} $line]} {
                set skipping ""
            }
            continue
        }
        lappend lines $line
    }
    foreach block $replaced {
        if {$block ni $blocks && $block ne $top} {
            fail "$block is not one of [join [list {*}$blocks $top] {, }]"
        }
        if {![dict exists $cells $block]} {
            fail "$schematic_file has no subcircuit $block"
        }
        set file [file join $extracted_dir $block.spice]
        set text [spaq::read_text $file "extracted netlist of $block" {SPAQ STANDIN}]
        set extracted [subcircuits $text $file]
        if {![dict exists $extracted $block]} {
            fail "$file has no subcircuit $block"
        }
        set ports [lindex [dict get $extracted $block] 0]
        set wanted [lindex [dict get $cells $block] 0]
        if {$ports ne $wanted} {
            fail "$file: ports of $block are \"$ports\", the schematic's \"$wanted\""
        }
        lappend lines "" "* $block as extracted" {*}[lindex [dict get $extracted $block] 1]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Available peak voltage of a tone, half the open-circuit differential peak
proc spaq::standin::available_v {dbm} {
    variable source_ohm
    return [expr {sqrt(2.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Single-bin reading of a differential voltage over the window
proc spaq::standin::reading {vector plus minus frequency_hz} {
    variable window_s
    lassign $window_s start_s stop_s
    set f [number $frequency_hz]
    return [list \
        "let ${vector}_d = $plus - $minus" \
        "let ${vector}_c = ${vector}_d * cos(2 * pi * $f * time)" \
        "let ${vector}_s = ${vector}_d * sin(2 * pi * $f * time)" \
        "meas tran ${vector}_ci integ ${vector}_c from=[number $start_s] to=[number $stop_s]" \
        "meas tran ${vector}_si integ ${vector}_s from=[number $start_s] to=[number $stop_s]" \
        "let $vector = 2 / [number [expr {$stop_s - $start_s}]] * sqrt(${vector}_ci^2 + ${vector}_si^2)"]
}

# Every tone must fill a whole number of its periods in the window
proc spaq::standin::check_window {frequencies_hz} {
    variable window_s
    lassign $window_s start_s stop_s
    foreach frequency_hz $frequencies_hz {
        set periods [expr {$frequency_hz * ($stop_s - $start_s)}]
        if {abs($periods - round($periods)) > 1e-6} {
            fail "[number $frequency_hz] Hz makes [format %.4f $periods] periods in the window, not a whole number"
        }
    }
}

proc spaq::standin::deck_lines {design corner_name corner variant} {
    variable wanted_offset_hz
    variable image_offset_hz
    variable tone_dbm
    variable stop_s
    variable steps_per_lo
    variable pairs
    variable banner
    variable rule
    set lo_hz [dict get $design lo_hz]
    set wanted_hz [expr {$lo_hz + $wanted_offset_hz}]
    set image_hz [expr {$lo_hz - $image_offset_hz}]
    check_window [list $wanted_offset_hz $image_offset_hz $lo_hz $wanted_hz $image_hz]
    set tone_v [expr {2.0 * [available_v $tone_dbm]}]
    set lo_v [expr {2.0 * $spaq::multiplier_sizing::lo_available_v}]
    set step_s [expr {1.0 / ($lo_hz * $steps_per_lo)}]
    set avail_v [available_v $tone_dbm]

    set lines [list "stand-in $variant of [dict get $design name] at $corner_name" \
        "* $banner" \
        "* standin.sp   Stand-in of the extracted downconverter, written by spaq standin" \
        "* $banner" \
        "" \
        {*}[spaq::devices::corner_lines $corner {mos res cap hbt}] \
        ".option klu" \
        ".include cells.spice" \
        "" "* $rule" "* Wanted and image tones, LO, 50 ohm sources and the 1 kohm load" "* $rule" ""]
    lappend lines \
        "vdd         vdd         0           dc [number [dict get $design vdd]]" \
        "vwanted     rf_s_p      rf_s_m      dc 0 sin(0 [number $tone_v] [number $wanted_hz])" \
        "vimage      rf_s_m      rf_s_n      dc 0 sin(0 [number $tone_v] [number $image_hz])" \
        "vlo         lo_s_p      lo_s_n      dc 0 sin(0 [number $lo_v] [number $lo_hz])" \
        "rrf_p       rf_s_p      rf_p        25" \
        "rrf_n       rf_s_n      rf_n        25" \
        "rlo_p       lo_s_p      lo_p        25" \
        "rlo_n       lo_s_n      lo_n        25" \
        "rload       if_p        if_n        1k" \
        "xdut rf_p rf_n lo_p lo_n if_p if_n vdd 0 downconverter"

    set saved {v(if_p) v(if_n)}
    foreach {pair plus minus} $pairs {
        lappend saved v(xdut.$plus) v(xdut.$minus)
    }
    lappend lines "" "* $rule" "* Transient, each tone read by one DFT bin" "* $rule" "" \
        ".control" \
        "save [join $saved { }]" \
        "tran [number $step_s] [number $stop_s] 0 [number $step_s]"
    lappend lines {*}[reading if_wanted v(if_p) v(if_n) $wanted_offset_hz]
    lappend lines {*}[reading if_image v(if_p) v(if_n) $image_offset_hz]
    foreach {pair plus minus} $pairs {
        set carrier_hz [expr {[string match rf* $pair] ? $wanted_hz : $lo_hz}]
        lappend lines {*}[reading $pair v(xdut.$plus) v(xdut.$minus) $carrier_hz]
    }
    lappend lines \
        "let gain_db = 20 * log10(if_wanted / [number $avail_v])" \
        "let image_gain_db = 20 * log10(if_image / [number $avail_v])" \
        "let irr_db = gain_db - image_gain_db" \
        "let rf_i_db = 20 * log10(rf_i / [number $avail_v])" \
        "let rf_q_db = 20 * log10(rf_q / [number $avail_v])" \
        "let lo_i_v = lo_i" \
        "let lo_q_v = lo_q"
    foreach figure {gain_db image_gain_db irr_db rf_i_db rf_q_db lo_i_v lo_q_v} {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" "" ".end"
    return $lines
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

# Decks of every variant at every corner under build/NAME/standin/, from the
# design point, its schematic netlist and a sign-off run's extracted blocks
proc spaq::standin::write {design_file run_dir {variants ""}} {
    variable blocks
    variable top
    set design [spaq::design::parse $design_file]
    set name [dict get $design name]
    set folder [file join [spaq::build_dir] $name]
    set units [spaq::units::values [spaq::limits_file] [spaq::pdk_root]]
    set init [spaq::read_text [file join [spaq::pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] \
        "the kit's .spiceinit" {SPAQ STANDIN}]
    if {$variants eq ""} {
        set variants [list schematic {*}$blocks all top]
    }
    set written {}
    foreach variant $variants {
        switch -- $variant {
            schematic { set replaced {} }
            all       { set replaced $blocks }
            top       { set replaced [list $top] }
            default   { set replaced [list $variant] }
        }
        set cells [netlist [file join $folder $name.spice] [file join $run_dir netlists] $replaced]
        dict for {corner_name corner} [dict get $units corners] {
            set deck_dir [file join $folder standin ${variant}_$corner_name]
            file mkdir $deck_dir
            spaq::netlist::write_file [file join $deck_dir cells.spice] [split $cells \n]
            spaq::netlist::write_file [file join $deck_dir standin.sp] \
                [deck_lines $design $corner_name $corner $variant]
            spaq::netlist::write_file [file join $deck_dir .spiceinit] \
                [list {*}[split [string trimright $init] \n] "set num_threads=1"]
            lappend written $deck_dir
        }
    }
    return $written
}

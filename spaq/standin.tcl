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
    # The image bin of a run without the image tone reads -46 dB against
    # the available voltage over 100 to 300 ns and -79 dB over 300 to 500 ns
    variable stop_s            500e-9
    variable window_s          {300e-9 500e-9}
    variable steps_per_lo      10

    # Tone sets of a deck, and the value of a shorted wire resistor
    variable tone_sets         {pair floor edge_wanted edge_image}
    variable short_value       1m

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

# ------------------------------------------------------------------------------
# Net edits
# ------------------------------------------------------------------------------

# Node of net N, or one of Magic's subnodes N__...
proc spaq::standin::belongs {node net} {
    return [expr {[string equal -nocase $node $net]
        || [string equal -nocase -length [string length ${net}__] $node ${net}__]}]
}

proc spaq::standin::on_nets {nodes nets} {
    foreach node $nodes {
        foreach net $nets {
            if {[belongs $node $net]} {
                return 1
            }
        }
    }
    return 0
}

# Named nets of the edits, without all
proc spaq::standin::edit_nets {edits} {
    set nets {}
    foreach key {short others uncap} {
        if {[dict exists $edits $key]} {
            foreach net [dict get $edits $key] {
                if {$net ne "all" && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    return $nets
}

# Lines of an extracted subcircuit with the edits made, as a dict of lines,
# the named nets found, and the resistors shorted and capacitors removed.
# Edits are a dict of short, others and uncap, each a list of nets or all.
# A resistor with a terminal on ground is the extractor's DC path from
# floating metal (1e15 ohm), not wiring, so no edit shorts it.
proc spaq::standin::edit {lines edits what} {
    variable short_value
    set short  [expr {[dict exists $edits short] ? [dict get $edits short] : {}}]
    set others [expr {[dict exists $edits others] ? [dict get $edits others] : {}}]
    set uncap  [expr {[dict exists $edits uncap] ? [dict get $edits uncap] : {}}]
    if {"all" in $others} {
        fail "short-others takes nets, not all"
    }
    set nets [edit_nets $edits]
    set found {}
    set shorted 0
    set removed 0
    set result {}
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $fields 0] 0]]

        # Nodes of every element and of the subcircuit's ports
        if {[regexp -nocase {^\.subckt$} [lindex $fields 0]]} {
            set nodes [lrange $fields 2 end]
        } elseif {$first in {"" * . +}} {
            set nodes {}
        } else {
            set nodes [lsearch -all -inline -not [lrange $fields 1 end] *=*]
        }
        foreach net $nets {
            if {$net ni $found && [on_nets $nodes [list $net]]} {
                lappend found $net
            }
        }

        if {$first ni {r c}} {
            lappend result $line
            continue
        }
        if {[string match +* [string trimleft [lindex $lines $i+1]]]} {
            fail "$what: cannot edit the continued element \"$line\""
        }
        lassign $fields name plus minus value
        if {[llength $fields] != 4 || [catch {spaq::units::spice_number $value}]} {
            fail "$what: cannot read \"$line\" as NAME NODE NODE VALUE"
        }
        if {$first eq "c"} {
            if {"all" in $uncap || [on_nets [list $plus $minus] $uncap]} {
                incr removed
                continue
            }
        } elseif {"0" ni [list $plus $minus]} {
            if {"all" in $short || [on_nets [list $plus $minus] $short]
                    || ($others ne "" && ![on_nets [list $plus $minus] $others])} {
                set line "$name $plus $minus $short_value"
                incr shorted
            }
        }
        lappend result $line
    }
    return [dict create lines $result found $found shorted $shorted removed $removed]
}

# Words of the edits for a deck's header
proc spaq::standin::edit_words {edits} {
    set words {}
    foreach {key text} {
        short  "wire resistors at 1 mohm on"
        others "wire resistors at 1 mohm off"
        uncap  "capacitors removed on"
    } {
        if {[dict exists $edits $key] && [dict get $edits $key] ne ""} {
            lappend words "$text [join [dict get $edits $key] { }]"
        }
    }
    return $words
}

# Schematic netlist with the named blocks taken from the extracted netlists.
# A block whose extracted ports differ from the schematic's fails.
proc spaq::standin::netlist {schematic_file extracted_dir replaced {edits {}} {tally_var ""} {ladder {}}} {
    variable blocks
    variable top
    if {$tally_var ne ""} {
        upvar 1 $tally_var tally
    }
    set tally [dict create shorted 0 removed 0]
    if {[llength [edit_words $edits]] > 0 && $replaced eq ""} {
        fail "net edits need an extracted netlist, and no block is replaced"
    }
    set found {}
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
        set body [lindex [dict get $extracted $block] 1]
        if {[llength [edit_words $edits]] > 0} {
            set edited [edit $body $edits $file]
            set body [dict get $edited lines]
            lappend found {*}[dict get $edited found]
            dict incr tally shorted [dict get $edited shorted]
            dict incr tally removed [dict get $edited removed]
            lappend lines "" "* $block as extracted, [join [edit_words $edits] {, }]" {*}$body
        } else {
            lappend lines "" "* $block as extracted" {*}$body
        }
        if {$block eq $top && [dict size $ladder] > 0} {
            set at [expr {[llength $lines] - [llength $body]}]
            set body [split [spaq::line_ladder::insert [join $body \n] $ladder counts] \n]
            set lines [lreplace $lines $at end {*}$body]
            lset lines $at-1 "[lindex $lines $at-1], with the line ladders of [join [dict keys $ladder] { }]"
            dict set tally ladder [dict get $counts changed]
        }
    }
    foreach net [edit_nets $edits] {
        if {$net ni $found} {
            fail "no net $net in the extracted netlist of [join $replaced {, }]"
        }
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

# Tones of a set as a dict of wanted_hz, wanted_v, image_hz, image_v, the IF
# bins read as vector and frequency, and the RF carrier of the phase pairs.
# A tone left out keeps its source at zero amplitude.
proc spaq::standin::tones {design tone_set} {
    variable wanted_offset_hz
    variable image_offset_hz
    variable tone_dbm
    variable tone_sets
    set lo_hz [dict get $design lo_hz]
    set edge_hz [lindex [dict get $design if_band_hz] 1]
    set tone_v [expr {2.0 * [available_v $tone_dbm]}]
    switch -- $tone_set {
        pair - floor {
            set wanted_hz [expr {$lo_hz + $wanted_offset_hz}]
            set image_hz [expr {$lo_hz - $image_offset_hz}]
            set result [dict create wanted_hz $wanted_hz wanted_v $tone_v \
                image_hz $image_hz image_v [expr {$tone_set eq "pair" ? $tone_v : 0.0}] \
                bins [list if_wanted $wanted_offset_hz if_image $image_offset_hz] carrier_hz $wanted_hz]
        }
        edge_wanted - edge_image {
            set wanted_hz [expr {$lo_hz + $edge_hz}]
            set image_hz [expr {$lo_hz - $edge_hz}]
            set wanted [expr {$tone_set eq "edge_wanted"}]
            set result [dict create wanted_hz $wanted_hz wanted_v [expr {$wanted ? $tone_v : 0.0}] \
                image_hz $image_hz image_v [expr {$wanted ? 0.0 : $tone_v}] \
                bins [list if_edge $edge_hz] carrier_hz [expr {$wanted ? $wanted_hz : $image_hz}]]
        }
        default {
            fail "tone set $tone_set is not one of [join $tone_sets {, }]"
        }
    }
    check_window [list {*}[dict values [dict get $result bins]] $lo_hz $wanted_hz $image_hz]
    return $result
}

proc spaq::standin::deck_lines {design corner_name corner variant {tone_set pair} {edits {}} {tally {}}} {
    variable tone_dbm
    variable stop_s
    variable steps_per_lo
    variable pairs
    variable banner
    variable rule
    set lo_hz [dict get $design lo_hz]
    set plan [tones $design $tone_set]
    set lo_v [expr {2.0 * $spaq::multiplier_sizing::lo_available_v}]
    set step_s [expr {1.0 / ($lo_hz * $steps_per_lo)}]
    set avail_v [available_v $tone_dbm]

    set lines [list "stand-in $variant of [dict get $design name] at $corner_name" \
        "* $banner" \
        "* standin.sp   Stand-in of the extracted downconverter, written by spaq standin" \
        "* $banner" \
        "" \
        "* Tones: $tone_set"]
    set words [edit_words $edits]
    if {$words ne ""} {
        set counts ""
        if {$tally ne ""} {
            set counts " ([dict get $tally shorted] resistors shorted, [dict get $tally removed] capacitors removed)"
        }
        lappend lines "* Net edits: [join $words {, }]$counts"
    }
    lappend lines "" \
        {*}[spaq::devices::corner_lines $corner {mos res cap hbt}] \
        ".option klu" \
        ".include cells.spice" \
        "" "* $rule" "* Wanted and image tones, LO, 50 ohm sources and the 1 kohm load" "* $rule" ""
    lappend lines \
        "vdd         vdd         0           dc [number [dict get $design vdd]]" \
        "vwanted     rf_s_p      rf_s_m      dc 0 sin(0 [number [dict get $plan wanted_v]] [number [dict get $plan wanted_hz]])" \
        "vimage      rf_s_m      rf_s_n      dc 0 sin(0 [number [dict get $plan image_v]] [number [dict get $plan image_hz]])" \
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
    foreach {vector bin_hz} [dict get $plan bins] {
        lappend lines {*}[reading $vector v(if_p) v(if_n) $bin_hz]
    }
    foreach {pair plus minus} $pairs {
        set carrier_hz [expr {[string match rf* $pair] ? [dict get $plan carrier_hz] : $lo_hz}]
        lappend lines {*}[reading $pair v(xdut.$plus) v(xdut.$minus) $carrier_hz]
    }
    if {[dict exists $plan bins if_edge]} {
        lappend lines "let gain_db = 20 * log10(if_edge / [number $avail_v])"
        set figures {gain_db rf_i_db rf_q_db lo_i_v lo_q_v}
    } else {
        lappend lines \
            "let gain_db = 20 * log10(if_wanted / [number $avail_v])" \
            "let image_gain_db = 20 * log10(if_image / [number $avail_v])" \
            "let irr_db = gain_db - image_gain_db"
        set figures {gain_db image_gain_db irr_db rf_i_db rf_q_db lo_i_v lo_q_v}
    }
    lappend lines \
        "let rf_i_db = 20 * log10(rf_i / [number $avail_v])" \
        "let rf_q_db = 20 * log10(rf_q / [number $avail_v])" \
        "let lo_i_v = lo_i" \
        "let lo_q_v = lo_q" \
        "echo \"tones: $tone_set\""
    if {[dict exists $plan bins if_edge]} {
        lappend lines "echo \"if_hz = [number [dict get $plan bins if_edge]]\""
    }
    foreach figure $figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" "" ".end"
    return $lines
}

# Image rejection at the band edge from the logs of the edge_wanted and
# edge_image decks, as a dict of irr_db, gain_db, image_gain_db and if_hz
proc spaq::standin::edge_irr {wanted_log image_log} {
    set values [dict create]
    foreach tone_set {edge_wanted edge_image} file [list $wanted_log $image_log] {
        set text [spaq::read_text $file "log of $tone_set" {SPAQ STANDIN}]
        set sets {}
        set read [dict create]
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error} $line]} {
                fail "$file: ngspice reported \"[string trim $line]\""
            }
            if {[regexp {^tones: (\S+)\s*$} $line -> found]} {
                lappend sets $found
            }
            if {[regexp {^(gain_db|if_hz) = (.*)$} $line -> name value]} {
                set value [string trim $value]
                if {![spaq::units::is_number $value]} {
                    fail "$file: $name is \"$value\", not a number"
                }
                if {[dict exists $read $name]} {
                    fail "$file: $name is printed twice"
                }
                dict set read $name $value
            }
        }
        if {$sets ne [list $tone_set]} {
            fail "$file is not the log of one $tone_set deck (tones: [join $sets {, }])"
        }
        foreach name {if_hz gain_db} {
            if {![dict exists $read $name]} {
                fail "$file has no $name"
            }
        }
        dict set values $tone_set $read
    }
    set if_hz [dict get $values edge_wanted if_hz]
    if {$if_hz != [dict get $values edge_image if_hz]} {
        fail "edge_wanted is read at $if_hz Hz, edge_image at [dict get $values edge_image if_hz] Hz"
    }
    set gain_db [dict get $values edge_wanted gain_db]
    set image_gain_db [dict get $values edge_image gain_db]
    return [dict create irr_db [expr {$gain_db - $image_gain_db}] gain_db $gain_db \
        image_gain_db $image_gain_db if_hz $if_hz]
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

# Decks of every variant at every corner under build/NAME/standin/, from the
# design point, its schematic netlist and a sign-off run's extracted blocks.
# Options are a dict of corners, edits, tones and name. Each deck goes to
# VARIANT[_NAME][_TONES]_CORNER, the tones named unless they are the pair.
# Returns a dict of each deck folder and the resistors shorted and
# capacitors removed in its netlist.
proc spaq::standin::write {design_file run_dir {variants ""} {options {}}} {
    variable blocks
    variable top
    set corners [expr {[dict exists $options corners] ? [dict get $options corners] : {}}]
    set edits   [expr {[dict exists $options edits] ? [dict get $options edits] : {}}]
    set tone_set [expr {[dict exists $options tones] ? [dict get $options tones] : "pair"}]
    set suffix  [expr {[dict exists $options name] ? [dict get $options name] : ""}]
    set record_file [expr {[dict exists $options ladder] ? [dict get $options ladder] : ""}]
    if {$suffix ne "" && ![regexp {^[A-Za-z0-9][A-Za-z0-9_-]*$} $suffix]} {
        fail "name \"$suffix\" is not letters, digits, _ and -"
    }
    if {[llength [edit_words $edits]] > 0 && $suffix eq ""} {
        fail "net edits need a name, so that the deck folders say what they hold"
    }
    set design [spaq::design::parse $design_file]
    tones $design $tone_set
    set name [dict get $design name]
    set folder [file join [spaq::build_dir] $name]
    set units [spaq::units::values [spaq::limits_file] [spaq::pdk_root]]
    set init [spaq::read_text [file join [spaq::pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] \
        "the kit's .spiceinit" {SPAQ STANDIN}]
    if {$variants eq ""} {
        set variants [list schematic {*}$blocks all top]
    }
    if {$corners eq ""} {
        set corners [dict keys [dict get $units corners]]
    }
    foreach corner_name $corners {
        if {![dict exists $units corners $corner_name]} {
            fail "corner $corner_name is not one of [join [dict keys [dict get $units corners]] {, }]"
        }
    }
    set parts [lsearch -all -inline -not [list $suffix [expr {$tone_set eq "pair" ? "" : $tone_set}]] {}]
    set written [dict create]
    foreach variant $variants {
        switch -- $variant {
            schematic { set replaced {} }
            all       { set replaced $blocks }
            top       { set replaced [list $top] }
            default   { set replaced [list $variant] }
        }
        # The extracted top takes the ladders of the tiler's line record
        set ladder {}
        if {$variant eq "top" && $record_file ne "none"} {
            set file [expr {$record_file eq "" ? [file join $folder layout lines.txt] : $record_file}]
            set ladder [spaq::line_ladder::parse [spaq::read_text $file "line record" {SPAQ STANDIN}] $file]
        }
        set cells [netlist [file join $folder $name.spice] [file join $run_dir netlists] $replaced \
            $edits tally $ladder]
        foreach corner_name $corners {
            set corner [dict get $units corners $corner_name]
            set deck_dir [file join $folder standin [join [list $variant {*}$parts $corner_name] _]]
            file mkdir $deck_dir
            spaq::netlist::write_file [file join $deck_dir cells.spice] [split $cells \n]
            spaq::netlist::write_file [file join $deck_dir standin.sp] \
                [deck_lines $design $corner_name $corner $variant $tone_set $edits $tally]
            spaq::netlist::write_file [file join $deck_dir .spiceinit] \
                [list {*}[split [string trimright $init] \n] "set num_threads=1"]
            dict set written $deck_dir $tally
        }
    }
    return $written
}

# Options and operands of spaq standin as a dict of file, run_dir, variants
# and the options of write
proc spaq::standin::arguments {words} {
    variable tone_sets
    set result [dict create file "" run_dir "" variants {} options {}]
    set operands {}
    set edits [dict create]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {![string match --* $word]} {
            lappend operands $word
            continue
        }
        if {$word ni {--variants --corners --short --short-others --uncap --tones --name --ladder}} {
            fail "unknown option $word"
        }
        if {$i + 1 >= [llength $words]} {
            fail "$word needs a value"
        }
        set value [lindex $words [incr i]]
        if {[string trim $value] eq ""} {
            fail "$word needs a value"
        }
        switch -- $word {
            --variants     { dict set result variants $value }
            --corners      { dict set result options corners $value }
            --short        { dict set edits short $value }
            --short-others { dict set edits others $value }
            --uncap        { dict set edits uncap $value }
            --tones        { dict set result options tones $value }
            --name         { dict set result options name $value }
            --ladder       { dict set result options ladder $value }
        }
    }
    if {[llength $operands] < 1 || [llength $operands] > 2} {
        fail "standin takes FILE and an optional RUN_FOLDER"
    }
    if {[dict size $edits] > 0} {
        dict set result options edits $edits
    }
    dict set result file [lindex $operands 0]
    dict set result run_dir [lindex $operands 1]
    return $result
}

# ==============================================================================
# sizing_file.tcl   Writer and reader of build/NAME/sizing.tcl
# ==============================================================================

namespace eval spaq::sizing_file {}

proc spaq::sizing_file::fail {message} {
    return -code error -errorcode {SPAQ SIZING} $message
}

proc spaq::sizing_file::format_values {values} {
    set words {}
    foreach value $values {
        if {[string is integer -strict $value]} {
            lappend words $value
        } else {
            lappend words [spaq::units::plain $value]
        }
    }
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return "{[join $words]}"
}

# Nested lists of numbers, each number in the form of format_values
# Nested lists of numbers with ten significant digits, so that the wiring
# read back predicts the same figures
proc spaq::sizing_file::format_nested {values} {
    if {[llength $values] == 1 && [lindex $values 0] eq $values} {
        if {[string is integer -strict $values]} {
            return $values
        }
        return [spaq::units::plain $values 10]
    }
    set words {}
    foreach value $values {
        lappend words [format_nested $value]
    }
    return "{[join $words]}"
}

# Per-branch wiring figure as one list of four phases per stage
proc spaq::sizing_file::wiring_rows {wiring key stages} {
    set rows {}
    for {set s 1} {$s <= $stages} {incr s} {
        set row {}
        for {set k 0} {$k < 4} {incr k} {
            lappend row [dict get $wiring $key $s $k]
        }
        lappend rows $row
    }
    return $rows
}

# Write the sizing as set commands, lists with stage 1 or the typical
# corner first. A row is a ruled title, a note, a value or a text.
proc spaq::sizing_file::write {sizing name file} {
    set corners [dict get $sizing corners]
    set wiring [dict get $sizing if_wiring]
    set stages [dict get $sizing if_stages]
    set rc_scale {}
    foreach corner {typical slow_hot fast_cold} {
        lappend rc_scale [dict get $corners $corner rc_scale]
    }
    set rows {}
    if {[dict exists $sizing design_file]} {
        lappend rows \
            title  "Design point" \
            note   "The file sized and the CRC-32 of its text" \
            text   [list design_file        [dict get $sizing design_file]] \
            value  [list design_crc         [dict get $sizing design_crc]]
    }
    lappend rows \
        title  "Unit values" \
        value  [list unit_rppd_ohm      [dict get $corners typical rppd_ohm]] \
        value  [list unit_cmim_f        [dict get $corners typical cmim_f]] \
        value  [list rc_scale           $rc_scale] \
        title  "IF filter" \
        value  [list if_stages          [dict get $sizing if_stages]] \
        value  [list if_band_hz         [dict get $sizing if_band_hz]] \
        value  [list if_pole_hz         [dict get $sizing if_pole_hz]] \
        value  [list if_c_units         [dict get $sizing if_c_units]] \
        value  [list if_r_series        [dict get $sizing if_r_series]] \
        value  [list if_r_parallel      [dict get $sizing if_r_parallel]] \
        value  [list if_r_ohm           [dict get $sizing if_r_ohm]] \
        value  [list if_c_f             [dict get $sizing if_c_f]] \
        title  "Source and load" \
        note   "First buffer, Vt/0.4 mA plus 600 ohm over beta + 1" \
        value  [list if_src_ohm         [dict get $sizing if_src_ohm]] \
        note   "Output buffer, (beta + 1)(Vt/0.75 mA + 500 ohm) and 100 fF" \
        value  [list if_load_ohm        [dict get $sizing if_load_ohm]] \
        value  [list if_load_f          [dict get $sizing if_load_f]] \
        title  "Impedance level and area" \
        value  [list if_level           [dict get $sizing if_level]] \
        note   "Capacitor units of one phase in a row of the tiled filter" \
        value  [list if_caps_per_row    [dict get $sizing if_caps_per_row]] \
        note   "Head contacts of one extracted rppd unit, less the model's postsim share" \
        nested [list if_rppd_head_ohm   [dict get $sizing if_rppd_head_ohm]] \
        value  [list if_row_db          [dict get $sizing if_row_db]] \
        value  [list if_ideal_pole_hz   [dict get $sizing if_ideal_pole_hz]] \
        value  [list if_mim_um2         [dict get $sizing if_mim_um2]] \
        value  [list if_area_um2        [dict get $sizing if_area_um2]] \
        title  "Wiring estimate" \
        note   "Per stage, phases i_p q_p i_n q_n, nodes as {stage phase}" \
        nested [list if_wire_series_ohm [wiring_rows $wiring series_ohm $stages]] \
        nested [list if_wire_cap_ohm    [wiring_rows $wiring cap_series_ohm $stages]] \
        nested [list if_wire_across_f   [wiring_rows $wiring across_f $stages]] \
        nested [list if_wire_shunts     [dict get $wiring shunts]] \
        nested [list if_wire_couplings  [dict get $wiring couplings]] \
        title  "Prediction with wiring" \
        value  [list if_irr_pred_db     [dict get $sizing if_irr_pred_db]]
    if {[dict exists $sizing rf_stages]} {
        lappend rows {*}[spaq::network_sizing::rows $sizing]
    }
    if {[dict exists $sizing mult_tail_units]} {
        lappend rows {*}[spaq::multiplier_sizing::rows $sizing]
    }
    set rule [string repeat - 78]
    if {[dict exists $sizing top_area_pred_um2]} {
        lappend rows \
            title  "Top cell" \
            note   "Outline of the tiled top, its area and each block's" \
            value  [list top_outline_um     [dict get $sizing top_outline_um]] \
            value  [list top_area_pred_um2  [dict get $sizing top_area_pred_um2]] \
            text   [list top_blocks_um2     [dict get $sizing top_blocks_um2]] \
            note   "IF lines from the first buffers to the filter, i_p q_p i_n q_n, and the\
                RF and LO inputs from the ports to the networks, rf_p rf_n lo_p lo_n" \
            value  [list top_if_line_ohm    [dict get $sizing top_if_line_ohm]] \
            value  [list top_input_ohm      [dict get $sizing top_input_ohm]] \
            note   "Image term of the IF lines' difference: corner, frequency and dB" \
            text   [list top_if_term        [dict get $sizing top_if_term]]
        if {[dict exists $sizing top_compared]} {
            lappend rows note "Units per row of the filter's capacitors, and the top of each:\
                [join [dict get $sizing top_compared] {, }]"
        }
        foreach passed [dict get $sizing top_passed] {
            lappend rows note "Not taken, $passed"
        }
    }
    set lines [list "# [string repeat = 78]" \
        "# sizing.tcl   Sizing of $name, generated by spaq generate" \
        "# [string repeat = 78]"]
    if {[dict exists $sizing if_lower_levels]} {
        set at [lsearch -exact $rows "Wiring estimate"]
        set notes {}
        foreach shortfall [dict get $sizing if_lower_levels] {
            lappend notes note "Not taken, $shortfall"
        }
        set rows [linsert $rows [expr {$at - 1}] {*}$notes]
    }
    foreach {kind row} $rows {
        switch -- $kind {
            title {
                lappend lines "" "# $rule" "# $row" "# $rule" ""
            }
            note {
                lappend lines "# $row"
            }
            nested {
                lassign $row key value
                lappend lines [format "set %-18s %s" $key [format_nested $value]]
            }
            value {
                lassign $row key value
                lappend lines [format "set %-18s %s" $key [format_values $value]]
            }
            text {
                lassign $row key value
                lappend lines [format "set %-18s %s" $key [list $value]]
            }
        }
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a sizing.tcl back as a dict, in the same restricted reader as the
# design points
proc spaq::sizing_file::load {file} {
    if {![file readable $file]} {
        fail "sizing $file not found, run spaq generate first"
    }
    set values [spaq::design::evaluate $file]
    foreach key {unit_rppd_ohm unit_cmim_f rc_scale if_stages if_band_hz if_pole_hz
                 if_c_units if_r_series if_r_parallel if_r_ohm if_c_f if_src_ohm
                 if_load_ohm if_load_f if_irr_pred_db if_level if_rppd_head_ohm
                 if_row_db if_ideal_pole_hz if_mim_um2 if_area_um2
                 if_wire_series_ohm if_wire_cap_ohm if_wire_across_f
                 if_wire_shunts if_wire_couplings} {
        if {![dict exists $values $key]} {
            fail "$file has no $key"
        }
    }

    # Wiring estimate as the dict that the prediction takes
    set wiring [dict create shunts [dict get $values if_wire_shunts] \
        couplings [dict get $values if_wire_couplings]]
    foreach {key name} {if_wire_series_ohm series_ohm if_wire_cap_ohm cap_series_ohm
                        if_wire_across_f across_f} {
        set rows [dict get $values $key]
        if {[llength $rows] != [dict get $values if_stages]} {
            fail "$file gives $key for [llength $rows] stages"
        }
        set s 1
        foreach row $rows {
            if {[llength $row] != 4} {
                fail "$file gives $key stage $s as \"$row\""
            }
            for {set k 0} {$k < 4} {incr k} {
                dict set wiring $name $s $k [lindex $row $k]
            }
            incr s
        }
    }
    dict set values if_wiring $wiring
    return $values
}

# ------------------------------------------------------------------------------
# Design point of a sizing
# ------------------------------------------------------------------------------

# CRC-32 of a design file's text
proc spaq::sizing_file::design_crc {file} {
    return [zlib crc32 [spaq::read_text $file "design file" {SPAQ SIZING}]]
}

# The sizing file of a design point, refused when it was made from another
# design file than the one the name takes now (expected, "" for any) or
# from an earlier text of its own
proc spaq::sizing_file::current {file root expected} {
    set values [load $file]
    if {![dict exists $values design_file] || ![dict exists $values design_crc]} {
        fail "$file names no design file, run spaq generate again"
    }
    set design_file [dict get $values design_file]
    set path [file join $root $design_file]
    if {$expected ne "" && [file normalize $expected] ne [file normalize $path]} {
        fail "$file was made from $design_file, not from [relative $expected $root], run spaq generate [relative $expected $root]"
    }
    if {![file exists $path]} {
        fail "$file was made from $design_file, which is missing"
    }
    if {[design_crc $path] != [dict get $values design_crc]} {
        fail "$file is older than $design_file, which has changed since, run spaq generate $design_file"
    }
    return $file
}

# A path under root as seen from root, other paths as they are
proc spaq::sizing_file::relative {path root} {
    set path [file normalize $path]
    set root [file normalize $root]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}


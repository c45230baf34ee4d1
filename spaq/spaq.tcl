#!/usr/bin/env tclsh
# ==============================================================================
# spaq.tcl   Spaq command line and generation
# ==============================================================================

namespace eval spaq {
    variable here          [file dirname [file normalize [info script]]]
    variable root          [file dirname $here]
    variable build         [file join $root build]
    variable configuration downconverter

    # Share of the core area row kept free of the predicted top
    variable core_margin   0.05
}

foreach module {design units polyphase quadrature bases devices headroom multiplier_sizing bias_sizing
                if_estimate if_sizing sizing_file netlist benches if_tiling network_tiling network_estimate
                network_sizing cell_tiling multiplier_tiling bias_tiling buffer_tiling top_tiling if_layout_check guard
                report standin line_ladder line_extract} {
    source [file join $spaq::here $module.tcl]
}

proc spaq::fail {message} {
    return -code error -errorcode {SPAQ} $message
}

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

proc spaq::build_dir {} {
    variable build
    return $build
}

proc spaq::limits_file {} {
    variable root
    variable configuration
    return [file join $root signoff $configuration.limits.toml]
}

proc spaq::report_dir {} {
    variable configuration
    return [file join [build_dir] signoff $configuration]
}

proc spaq::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# Design file that a name takes, as make takes it, from designs/ before
# tests/cases/, or "" when neither holds it
proc spaq::design_file {name} {
    variable root
    foreach folder {designs tests/cases} {
        set file [file join $root $folder $name.tcl]
        if {[file exists $file]} {
            return $file
        }
    }
    return ""
}

# Sizing file of a generated design point, refused when stale
proc spaq::sizing_of {name} {
    variable root
    return [spaq::sizing_file::current [file join [build_dir] $name sizing.tcl] $root [design_file $name]]
}

# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

# Generate a design point into build_dir/NAME. Everything is written to a
# temporary folder beside it and renamed onto NAME only when every step has
# passed, so a failed run leaves no partial output. A refusal names the
# design file and removes the earlier sizing of NAME.
proc spaq::generate {file {build_dir ""} {limits_file ""}} {
    if {$build_dir eq ""} {
        set build_dir [build_dir]
    }
    if {$limits_file eq ""} {
        set limits_file [limits_file]
    }
    set design [spaq::design::parse $file]
    set name [dict get $design name]
    variable root
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "$file: design name $name is not lower case letters, digits and underscores"
    }
    set units [spaq::units::values $limits_file [pdk_root]]

    file mkdir $build_dir
    set temporary [file join $build_dir .generate_${name}_[pid]]
    set target [file join $build_dir $name]
    set replaced [file join $build_dir .replaced_${name}_[pid]]
    file delete -force $temporary $replaced
    file mkdir $temporary
    set saved_devices $spaq::bases::devices
    try {
        set tables [spaq::devices::characterise [dict get $units corners] [file join $temporary devices]]
        set sizing [fitted_top $design $units $tables [file join $temporary bases]]
        dict set sizing design_file [spaq::sizing_file::relative $file $root]
        dict set sizing design_crc [spaq::sizing_file::design_crc $file]
        spaq::sizing_file::write $sizing $name [file join $temporary sizing.tcl]
        spaq::netlist::write_netlist $sizing $name [file join $temporary $name.spice]
        spaq::netlist::write_if_ac $sizing $name [file join $temporary benches if_ac.sp]
        foreach kind {rf lo} {
            spaq::benches::write_quadrature_ac $kind $sizing $name \
                [file join $temporary benches ${kind}_ac.sp]
        }
        spaq::benches::write_supply $sizing $design $name [file join $temporary benches supply.sp]
        spaq::if_tiling::write $name $temporary
        spaq::multiplier_tiling::write_multiplier $sizing [file join $temporary layout]
        spaq::bias_tiling::write_bias $sizing [file join $temporary layout]
        spaq::buffer_tiling::write $sizing [file join $temporary layout]
        spaq::top_tiling::write $sizing [file join $temporary layout]
        write_buses $sizing $name [file join $temporary layout buses.txt]
        if {[file exists $target]} {
            file rename $target $replaced
        }
        file rename $temporary $target
        file delete -force $replaced
    } on error {message options} {
        file delete -force $temporary [file join $target sizing.tcl]
        if {[lindex [dict get $options -errorcode] 0] eq "SPAQ"} {
            set message "[spaq::sizing_file::relative $file $root]: $message"
        }
        return -options $options $message
    } finally {
        set spaq::bases::devices $saved_devices
    }
    return $sizing
}

# The IF filter's lowest impedance level whose top fits the core area row
# less core_margin, with the blocks sized at that level. At each level the
# filter is sized in every arrangement of its capacitor rows, and the one
# whose top is smallest is kept. A level whose top does not fit is passed
# over for the next.
proc spaq::fitted_top {design units tables folder} {
    variable core_margin
    set limit [expr {(1.0 - $core_margin) * [dict get $units core_area_um2]}]
    set first 0
    set passed {}
    while {1} {
        # Filters of every arrangement at the lowest level that any reaches
        set options {}
        set refusal ""
        foreach per_row $spaq::if_sizing::arrangements {
            try {
                lappend options [spaq::if_sizing::size $design $units low $first $per_row]
            } trap {SPAQ} {message options_of_error} {
                if {$refusal eq "" || $per_row == $spaq::if_tiling::caps_per_row} {
                    set refusal [list $message $options_of_error]
                }
            }
        }
        if {[llength $options] == 0} {
            lassign $refusal message options_of_error
            if {[llength $passed] > 0} {
                set message "[join $passed {; }]; $message"
            }
            return -options $options_of_error $message
        }
        set level [tcl::mathfunc::min {*}[lmap option $options {dict get $option if_level}]]
        set options [lmap option $options {
            if {[dict get $option if_level] != $level} continue
            set option
        }]

        # Blocks sized with the first filter, then the smallest top kept
        set sizing [operating_point $design $units [lindex $options 0] $tables $folder]
        set best ""
        set compared {}
        foreach option $options {
            set area [dict get [spaq::top_tiling::predict [dict merge $sizing $option]] top_area_pred_um2]
            lappend compared [format "%d a row %.0f um2" [dict get $option if_caps_per_row] $area]
            if {$best eq "" || $area < $best_area} {
                set best $option
                set best_area $area
            }
        }
        if {$best ne [lindex $options 0]} {
            set sizing [operating_point $design $units $best $tables $folder]
        }
        set top [spaq::top_tiling::predict $sizing]
        set area [dict get $top top_area_pred_um2]
        if {$area <= $limit} {
            dict set sizing top_passed $passed
            dict set sizing top_compared $compared
            return [top_terms [dict merge $sizing $top] $units]
        }
        set blocks [join [lmap {name value} [dict get $top top_blocks_um2] {format "%s %.0f um2" $name $value}] ", "]
        lappend passed [format "level %d: top %.0f um2 over %.0f um2, the core_area row less %.0f percent (%s)" \
            $level $area $limit [expr {100.0 * $core_margin}] $blocks]
        set first [expr {$level + 1}]
    }
}

# The top's input lines enter the networks' prediction and its IF lines
# the filter's, each as source resistance, and the IF lines' image term is
# taken at the upper band edge
proc spaq::top_terms {sizing units} {
    foreach kind {rf lo} {
        set sizing [spaq::network_sizing::predict $sizing $kind $units]
    }
    dict set sizing if_irr_pred_db [spaq::if_sizing::predicted_floors $sizing]
    lassign [spaq::top_tiling::if_line_term $sizing [dict get $sizing top_if_line_ohm]] corner frequency_hz term_db
    dict set sizing top_if_term [list $corner $frequency_hz [format %.2f $term_db]]
    return $sizing
}

# The networks are sized with the multiplier bases at an operating point,
# and the multiplier's currents follow from the networks' gains. Both are
# sized again with the bases at the multiplier's point until the tail and
# degeneration repeat.
proc spaq::operating_point {design units filter tables folder} {
    set previous {}
    for {set pass 0} {$pass < 3} {incr pass} {
        set sizing [dict merge $filter [spaq::network_sizing::size $design $units $folder]]
        set sizing [dict merge $sizing [spaq::multiplier_sizing::size $design $units $sizing $tables]]
        set choice [list [dict get $sizing mult_tail_units] [dict get $sizing mult_deg_parallel]]
        if {$choice eq $previous} {
            return $sizing
        }
        set previous $choice
        set tail_a [dict get $sizing levels typical currents tail]
        spaq::bases::operate rf [expr {$tail_a / 2.0}] [dict get $sizing levels typical nodes rf_base] \
            [dict get $sizing levels typical nodes quad_emitter] \
            [spaq::headroom::degeneration_ohm $sizing [dict get $units corners typical rppd_ohm]]
        spaq::bases::operate lo [expr {$tail_a / 4.0}] [dict get $sizing levels typical nodes lo_base] \
            [dict get $sizing levels typical nodes load] 0
    }
    fail "the multiplier's operating point and the networks' base load do not settle in three passes"
}

# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

proc spaq::prediction_lines {name sizing_file} {
    set sizing [spaq::sizing_file::load $sizing_file]
    lassign [dict get $sizing if_band_hz] lower_hz upper_hz
    set level [dict get $sizing if_level]
    set lines [list [format "IF filter of %s, %d stages, %.4g to %.4g MHz, impedance level %d (%.0f ohm)" \
        $name [dict get $sizing if_stages] [expr {$lower_hz / 1e6}] [expr {$upper_hz / 1e6}] \
        $level [expr {$spaq::if_sizing::r_first_ohm * pow($spaq::if_sizing::level_step, $level)}]]]
    lappend lines [format "%-6s %9s %8s %10s %10s %9s %9s %10s %11s" stage pole_mhz c_units r_string r_ohm \
        c_pf wire_ohm across_ff rc_err_pct]
    set wiring [dict get $sizing if_wiring]
    set stage 1
    foreach pole_hz [dict get $sizing if_pole_hz] units [dict get $sizing if_c_units] \
            series [dict get $sizing if_r_series] parallel [dict get $sizing if_r_parallel] \
            r_ohm [dict get $sizing if_r_ohm] c_f [dict get $sizing if_c_f] \
            error [spaq::if_sizing::stage_errors $sizing] {
        lappend lines [format "%-6d %9.3f %8d %10s %10.1f %9.3f %9.1f %10.1f %+11.2f" $stage \
            [expr {$pole_hz / 1e6}] $units "${parallel}x$series" $r_ohm [expr {$c_f * 1e12}] \
            [spaq::if_sizing::stage_mean $wiring series_ohm $stage] \
            [expr {[spaq::if_sizing::stage_mean $wiring across_f $stage] * 1e15}] [expr {100.0 * $error}]]
        incr stage
    }
    lappend lines [format "MIM %.0f um2 with dummies (share %.0f um2 of the chip's %.0f um2), area %.0f um2" \
        [dict get $sizing if_mim_um2] $spaq::if_sizing::mim_share_um2 $spaq::if_sizing::mim_limit_um2 \
        [dict get $sizing if_area_um2]]
    if {[dict exists $sizing top_area_pred_um2]} {
        lappend lines [format "top %.0f um2 predicted (%s um)" [dict get $sizing top_area_pred_um2] \
            [join [dict get $sizing top_outline_um] " "]]
    }
    if {[dict exists $sizing top_if_line_ohm]} {
        lassign [dict get $sizing top_if_line_ohm] i_p q_p i_n q_n
        lassign [dict get $sizing top_if_term] corner frequency_hz term_db
        lappend lines [format "IF lines i_p %.3f, i_n %.3f, q_p %.3f, q_n %.3f ohm, means I %.3f and Q %.3f ohm,\
            image term %.1f dB at %.4g MHz and %s" $i_p $i_n $q_p $q_n [expr {($i_p + $i_n) / 2.0}] \
            [expr {($q_p + $q_n) / 2.0}] $term_db [expr {$frequency_hz / 1e6}] $corner]
        lassign [dict get $sizing top_input_ohm] rf_p rf_n lo_p lo_n
        lappend lines [format "inputs rf_p %.3f, rf_n %.3f, lo_p %.3f, lo_n %.3f ohm, in series with the 25 ohm sources" \
            $rf_p $rf_n $lo_p $lo_n]
    }
    lappend lines [format "source %.1f ohm, load %.1f kohm and %.0f fF per joined output" \
        [dict get $sizing if_src_ohm] [expr {[dict get $sizing if_load_ohm] / 1e3}] \
        [expr {[dict get $sizing if_load_f] * 1e15}]]
    lappend lines [format "%-10s %9s %14s   (with the wiring estimate, row %.1f dB)" corner rc_scale \
        irr_pred_db [dict get $sizing if_row_db]]
    foreach corner {typical slow_hot fast_cold} scale [dict get $sizing rc_scale] \
            irr [dict get $sizing if_irr_pred_db] {
        lappend lines [format "%-10s %9.3f %14.2f" $corner $scale $irr]
    }
    if {![dict exists $sizing rf_stages]} {
        return $lines
    }
    foreach kind {rf lo} title {RF LO} {
        lassign [dict get $sizing ${kind}_band_hz] low_hz high_hz
        lappend lines "" [format "%s network, %d stages, carrier %.4g GHz, swept %.4g to %.4g GHz, area %.0f um2" \
            $title [dict get $sizing ${kind}_stages] [expr {[dict get $sizing ${kind}_carrier_hz] / 1e9}] \
            [expr {$low_hz / 1e9}] [expr {$high_hz / 1e9}] [dict get $sizing ${kind}_area_um2]]
        lappend lines [format "%-6s %12s %12s %10s %7s" stage ideal_ghz built_ghz rppd cmim_rf]
        set stage 1
        foreach ideal [dict get $sizing ${kind}_ideal_pole_hz] built [dict get $sizing ${kind}_pole_hz] \
                parallel [dict get $sizing ${kind}_r_parallel] units [dict get $sizing ${kind}_c_units] {
            lappend lines [format "%-6d %12.4f %12.4f %10s %7d" $stage [expr {$ideal / 1e9}] \
                [expr {$built / 1e9}] "${parallel}x1" $units]
            incr stage
        }
        lappend lines [format "%-10s %14s %10s %12s %9s   (row %.1f dB)" corner seq_pred_db phase_deg \
            amplitude_db gain_db [dict get $sizing ${kind}_row_db]]
        foreach corner {typical slow_hot fast_cold} seq [dict get $sizing ${kind}_seq_pred_db] \
                phase [dict get $sizing ${kind}_phase_pred_deg] amplitude [dict get $sizing ${kind}_amplitude_pred_db] \
                gain [dict get $sizing ${kind}_gain_pred_db] {
            lappend lines [format "%-10s %14.2f %10.2f %12.3f %9.2f" $corner $seq $phase $amplitude $gain]
        }
    }
    lappend lines "" [format "Sign rule: wanted %s dB, image %s dB, LO crossed %s dB (typical slow_hot fast_cold)" \
        [join [lmap v [dict get $sizing sign_wanted_db] {format %+.2f $v}] /] \
        [join [lmap v [dict get $sizing sign_image_db] {format %.1f $v}] /] \
        [join [lmap v [dict get $sizing sign_crossed_gain_db] {format %.1f $v}] /]]
    if {![dict exists $sizing mult_tail_units]} {
        return $lines
    }
    set parallel [dict get $sizing mult_deg_parallel]
    lappend lines "" [format "Multiplier: tail of %d hv_mirror units, %s, loads of %dx%d rppd" \
        [dict get $sizing mult_tail_units] \
        [expr {$parallel == 0 ? "no degeneration" : "degeneration of $parallel rppd in parallel"}] \
        [dict get $sizing load_parallel] [dict get $sizing load_series]]
    lappend lines [format "%-10s %8s %8s %9s %9s %9s %9s %9s" corner tail_ma idd_ma vce_max_v margin_v \
        gain_db iip3_dbm p1db_dbm]
    foreach corner {typical slow_hot fast_cold} index {0 1 2} \
            largest [spaq::multiplier_sizing::largest_vce $sizing] {
        lappend lines [format "%-10s %8.3f %8.2f %9.3f %9.3f %9.2f %9.2f %9.2f" $corner \
            [lindex [dict get $sizing tail_pred_ma] $index] [lindex [dict get $sizing idd_pred_ma] $index] \
            $largest [lindex [dict get $sizing tail_margin_v] $index] \
            [lindex [dict get $sizing gain_pred_db] $index] [lindex [dict get $sizing iip3_pred_dbm] $index] \
            [lindex [dict get $sizing p1db_pred_dbm] $index]]
    }
    return $lines
}

# Buses and trunks of the tiled filter, one line each
proc spaq::write_buses {sizing name file} {
    set rule [string repeat = 78]
    set lines [list "# $rule" "# buses.txt   Buses and trunks of $name, generated by spaq generate" \
        "# $rule" "" [format "%-10s %-7s %9s %10s" net layer width_um length_um]]
    foreach bus [dict get $sizing if_buses] {
        lassign $bus net layer width_um length_um
        lappend lines [format "%-10s %-7s %9.2f %10.2f" $net $layer $width_um $length_um]
    }
    spaq::netlist::write_file $file $lines
}

# Extracted top with the ladders of a line record written to OUTPUT_FILE,
# and lines of what changed
proc spaq::ladder {netlist_file record_file output_file} {
    set text [read_text $netlist_file "extracted netlist" {SPAQ LADDER}]
    set record [spaq::line_ladder::parse [read_text $record_file "line record" {SPAQ LADDER}] $record_file]
    set netlist [spaq::line_ladder::insert $text $record counts]
    set channel [open $output_file w]
    puts -nonewline $channel $netlist
    close $channel
    set lines [list "spaq: wrote $output_file"]
    dict for {net values} [dict remove $counts changed] {
        dict with values {
            lappend lines "$net: $moved npn13G2 moved, $capacitors capacitors split into $pieces, $resistors resistors"
        }
    }
    lappend lines "[dict get $counts changed] elements changed or added"
    return $lines
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc spaq::usage {} {
    return [join {
        "usage: spaq COMMAND ..."
        ""
        "  generate FILE               size a design point into build/NAME/"
        "  predict NAME                print its sizing and predictions"
        "  report NAME \[RUN_FOLDER\]    predictions beside a sign-off run's figures"
        "  check-layout NAME           the tiled IF filter against its sizing"
        "  check-guard \[MAG_FILE ...\]  guard rings of the HBT cells"
        "  check-guard --top MAG_FILE \[FOLDER ...\]"
        "                              guard rings of the HBT cells below a top cell"
        "  check-sign \[RUN_FOLDER\]     the mixer's sign rule on a run's phases"
        "  standin \[OPTION ...\] FILE \[RUN_FOLDER\]"
        "                              stand-in decks of the extracted chain, options:"
        "    --variants LIST           schematic, a block, all or top (default every one)"
        "    --corners LIST            corners of the limits file (default every one)"
        "    --short NETS              wire resistors of the nets at 1 mohm, or all"
        "    --short-others NETS       wire resistors of no named net at 1 mohm"
        "    --uncap NETS              capacitors on the nets removed, or all"
        "    --tones SET               pair, floor, edge_wanted or edge_image"
        "    --name SUFFIX             deck folder VARIANT_SUFFIX\[_SET\]_CORNER"
        "    --ladder FILE             line record of the top's ladders, or none"
        "                              (default build/NAME/layout/lines.txt)"
        "  ladder NETLIST RECORD OUTPUT"
        "                              extracted top with the ladders of a line record"
        "  help                        this text"
        ""
        "A design point, designs/NAME.tcl, sets:"
        "  lo_hz        LO frequency, Hz"
        "  if_band_hz   IF band as {low high}, Hz"
        "  rf_stages    stages of the RF network, 1 or 2"
        "  lo_stages    stages of the LO network, 1 or 2"
        "  if_stages    stages of the IF filter"
        "  vdd          supply, V"
        "  current_ma   supply current budget, mA"
        "  gain_db      conversion gain target, dB, met with 3 dB margin at the worst corner"
        "  iip3_dbm     input IP3 target, dBm, met with 3 dB margin"
        "  rc_spread    relative spread of the RC products that the poles cover"
    } \n]
}

proc spaq::main {arguments} {
    lassign $arguments command value run_dir
    set commands {generate predict report check-layout check-guard check-sign standin ladder help}
    if {$command eq "help" && [llength $arguments] == 1} {
        puts [usage]
        return 0
    }
    if {[llength $arguments] > 0 && $command ni $commands} {
        puts stderr "spaq: unknown command \"$command\""
        puts stderr [usage]
        return 1
    }
    if {[llength $arguments] != 2 && !($command eq "report" && [llength $arguments] == 3)
            && $command ni {check-guard standin} && !($command eq "check-sign" && [llength $arguments] == 1)
            && !($command eq "ladder" && [llength $arguments] == 4)
            || ($command eq "ladder" && [llength $arguments] != 4)} {
        puts stderr [usage]
        return 1
    }
    if {$run_dir eq ""} {
        set run_dir [report_dir]
    }
    try {
        switch -- $command {
            generate {
                set name [file rootname [file tail $value]]
                generate $value
                puts "spaq: wrote [file join [build_dir] $name]"
                puts [join [prediction_lines $name [file join [build_dir] $name sizing.tcl]] \n]
            }
            predict {
                puts [join [prediction_lines $value [sizing_of $value]] \n]
            }
            report {
                puts [join [spaq::report::lines $value [sizing_of $value] $run_dir] \n]
            }
            check-layout {
                set folder [file join [build_dir] $value]
                spaq::if_layout_check::magic_log [file join $folder layout if_polyphase.log]
                puts [join [spaq::if_layout_check::units [sizing_of $value] \
                    [file join $folder layout if_polyphase.mag]] \n]
            }
            standin {
                if {[llength $arguments] == 1} {
                    puts stderr [usage]
                    return 1
                }
                set parsed [spaq::standin::arguments [lrange $arguments 1 end]]
                set options [dict get $parsed options]
                set folder [dict get $parsed run_dir]
                if {$folder eq ""} {
                    set folder [report_dir]
                }
                dict for {deck_dir tally} [spaq::standin::write [dict get $parsed file] $folder \
                        [dict get $parsed variants] $options] {
                    set changed ""
                    if {[dict exists $options edits]} {
                        set changed " ([dict get $tally shorted] wire resistors at 1 mohm,\
                            [dict get $tally removed] capacitors removed)"
                    }
                    puts "spaq: wrote [file join $deck_dir standin.sp]$changed"
                }
            }
            ladder {
                lassign $arguments - netlist_file record_file output_file
                puts [join [ladder $netlist_file $record_file $output_file] \n]
            }
            check-sign {
                set folder [expr {$value eq "" ? [report_dir] : $value}]
                puts [join [spaq::report::check_sign $folder] \n]
            }
            check-guard {
                if {$value ne "--top"} {
                    set result [spaq::guard::check [lrange $arguments 1 end]]
                } elseif {[llength $arguments] > 2} {
                    set result [spaq::guard::check_top [lindex $arguments 2] [lrange $arguments 3 end]]
                } else {
                    puts stderr [usage]
                    return 1
                }
                puts [join [dict get $result lines] \n]
                if {![dict get $result passed]} {
                    return 1
                }
            }
            default {
                puts stderr [usage]
                return 1
            }
        }
    } trap {SPAQ} {message} {
        puts stderr "spaq: $message"
        return 1
    } on error {message options} {
        puts stderr "spaq: $message"
        puts stderr [dict get $options -errorinfo]
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [spaq::main $argv]
}

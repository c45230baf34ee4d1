# ==============================================================================
# report.tcl   Predicted figures beside the last signoff run
# ==============================================================================

package require json

namespace eval spaq::report {
    variable corners {typical slow_hot fast_cold}
    variable row     if_image_rejection
    variable figure  if_ac.irr_min_db
    variable header  {row where value unit netlist}
}

proc spaq::report::fail {message} {
    return -code error -errorcode {SPAQ REPORT} $message
}

proc spaq::report::read_file {file what} {
    return [spaq::read_text $file "signoff $what" {SPAQ REPORT}]
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

# The one reader of a signoff run folder. report.json must hold the spec
# check; spec/values.csv gives the row's value at each corner. Returns a dict
# of run_dir, verdict, and each corner's value, "missing" where it has none.
proc spaq::report::measured {run_dir row} {
    variable corners
    variable header
    set report_file [file join $run_dir report.json]
    set text [read_file $report_file report]
    if {[catch {json::validate $text} valid] || !$valid
        || [catch {json::json2dict $text} report]} {
        fail "signoff report $report_file is not valid JSON"
    }
    if {[catch {dict size $report}] || ![dict exists $report checks spec]
            || ![dict exists $report verdict]} {
        fail "signoff report $report_file has no verdict or spec check"
    }

    set values_file [file join $run_dir spec values.csv]
    set lines [split [string trim [read_file $values_file values]] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        fail "signoff values $values_file has no header \"[join $header ,]\""
    }
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "signoff values $values_file line $number is not understood: $line"
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {![spaq::units::is_number $value]} {
            fail "signoff values $values_file gives $row at $where as \"$value\""
        }
        dict set found $where $value
    }

    set measured [dict create run_dir $run_dir verdict [dict get $report verdict]]
    foreach corner $corners {
        if {[dict exists $found $corner]} {
            dict set measured $corner [dict get $found $corner]
        } else {
            dict set measured $corner missing
        }
    }
    return $measured
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc spaq::report::cell {value} {
    if {$value eq "missing"} {
        return missing
    }
    return [format %.2f $value]
}

# Predicted beside measured at each corner, with their difference
proc spaq::report::comparison {predicted measured {unit db}} {
    variable corners
    set lines [list [format "%-10s %14s %13s %15s" corner predicted_$unit measured_$unit difference_$unit]]
    foreach corner $corners prediction $predicted {
        set value [dict get $measured $corner]
        set difference [expr {$value eq "missing" ? "missing" : $value - $prediction}]
        lappend lines [format "%-10s %14s %13s %15s" $corner [cell $prediction] \
            [cell $value] [cell $difference]]
    }
    return $lines
}

# Lines of the report of one design
proc spaq::report::lines {name sizing_file run_dir} {
    variable corners
    variable row
    variable figure
    set sizing [spaq::sizing_file::load $sizing_file]
    set predicted [dict get $sizing if_irr_pred_db]
    if {[llength $predicted] != [llength $corners]} {
        fail "$sizing_file gives [llength $predicted] predictions for [llength $corners] corners"
    }
    set measured [measured $run_dir $row]

    set lines [list "IF image rejection of $name ($figure, row $row), predicted with the wiring estimate"]
    lappend lines {*}[comparison $predicted $measured]
    if {[dict exists $sizing rf_seq_pred_db]} {
        foreach kind {rf lo} title {RF LO} {
            set rows [dict create rf rf_sequence_rejection lo lo_sequence_rejection]
            set row [dict get $rows $kind]
            set seen [measured $run_dir $row]
            lappend lines "" "$title sequence rejection of $name (${kind}_ac.seq_rej_min_db, row $row), predicted with the wiring estimate and base load"
            lappend lines {*}[comparison [dict get $sizing ${kind}_seq_pred_db] $seen]
        }
        lappend lines "" "Sign rule on the phases that rf_ac and lo_ac printed (dB against twice one product)"
        lappend lines [format "%-10s %11s %11s  %s" corner wanted_db image_db result]
        foreach corner $corners {
            set result [sign_rule $run_dir $corner]
            if {[dict get $result state] eq "missing"} {
                lappend lines [format "%-10s %11s %11s  %s" $corner missing missing [dict get $result reason]]
            } else {
                set failures [dict get $result failures]
                lappend lines [format "%-10s %11.2f %11.2f  %s" $corner [dict get $result wanted_db] \
                    [dict get $result image_db] [expr {[llength $failures] ? [join $failures "; "] : "holds"}]]
            }
        }
    }
    if {[dict exists $sizing idd_pred_ma]} {
        lappend lines {*}[multiplier_lines $name $sizing $run_dir]
    }
    lappend lines "run folder [dict get $measured run_dir] (verdict [dict get $measured verdict])"
    return $lines
}

# Supply current, tail current and the gain and linearity estimates of
# the multiplier's sizing beside the rows that measure them
proc spaq::report::multiplier_lines {name sizing run_dir} {
    variable corners
    set lines [list "" "Supply current of $name (supply.idd_ma, row supply_current), predicted by the headroom solver"]
    lappend lines {*}[comparison [dict get $sizing idd_pred_ma] [measured $run_dir supply_current] ma]
    lappend lines "" "Largest Vce of $name (supply.vce_max_v, row hbt_vce), predicted by the headroom solver"
    lappend lines {*}[comparison [spaq::multiplier_sizing::largest_vce $sizing] [measured $run_dir hbt_vce] v]
    lappend lines "" "Tail current of one multiplier, predicted (no bench measures it)"
    lappend lines [format "%-10s %14s %13s" corner predicted_ma measured_ma]
    foreach corner $corners value [dict get $sizing tail_pred_ma] {
        lappend lines [format "%-10s %14.3f %13s" $corner $value missing]
    }
    foreach {key row title} {gain_pred_db conversion_gain "Conversion gain"
                             iip3_pred_dbm iip3 "IIP3"
                             p1db_pred_dbm input_p1db "Input P1dB"} {
        set unit [lindex [split $key _] end]
        lappend lines "" "$title of $name (row $row), estimated by the multiplier's sizing"
        lappend lines {*}[comparison [dict get $sizing $key] [measured $run_dir $row] $unit]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Sign rule on measured phases
# ------------------------------------------------------------------------------

# Figures "name = number" of one bench run of a signoff run folder
proc spaq::report::bench_figures {run_dir bench corner} {
    set file [file join $run_dir spec $bench $corner run.log]
    set values [dict create]
    foreach line [split [read_file $file "run log"] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> name value]} {
            if {![spaq::units::is_number $value]} {
                fail "$file gives $name as \"$value\""
            }
            dict set values $name $value
        }
    }
    return $values
}

# The sign rule at one corner from the phase of Q against I and the
# largest amplitude error that rf_ac and lo_ac printed. Returns state ok
# with the figures and failures, or state missing with the reason.
proc spaq::report::sign_rule {run_dir corner} {
    set pairs {}
    foreach bench {rf_ac lo_ac} {
        if {[catch {bench_figures $run_dir $bench $corner} values]} {
            return [dict create state missing reason $values]
        }
        foreach name {phase_qi_deg amplitude_error_max_db} {
            if {![dict exists $values $name]} {
                return [dict create state missing reason "$bench at $corner printed no $name"]
            }
        }
        lappend pairs [spaq::quadrature::pair_from [dict get $values phase_qi_deg] \
            [dict get $values amplitude_error_max_db]]
    }
    lassign $pairs rf lo
    set figures [spaq::quadrature::rule $rf $rf $lo]
    return [dict merge $figures [dict create state ok failures [spaq::quadrature::rule_failures $figures]]]
}

# Lines of spaq check-sign, and an error naming each corner that misses
proc spaq::report::check_sign {run_dir} {
    variable corners
    set lines {}
    set misses {}
    foreach corner $corners {
        set result [sign_rule $run_dir $corner]
        if {[dict get $result state] eq "missing"} {
            lappend misses "$corner: [dict get $result reason]"
            continue
        }
        lappend lines [format "check-sign: %-10s wanted %+.2f dB, image %.2f dB" $corner \
            [dict get $result wanted_db] [dict get $result image_db]]
        foreach failure [dict get $result failures] {
            lappend misses "$corner: $failure"
        }
    }
    if {[llength $misses] > 0} {
        fail "check-sign: FAIL, [join $misses {; }]"
    }
    lappend lines "check-sign: PASS, the measured RF and LO phases add the wanted signal and cancel the image at [llength $corners] corners"
    return $lines
}

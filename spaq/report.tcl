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

# Lines of the report of one design
proc spaq::report::lines {name sizing_file run_dir} {
    variable corners
    variable row
    variable figure
    set sizing [spaq::sizing::load $sizing_file]
    set predicted [dict get $sizing if_irr_pred_db]
    if {[llength $predicted] != [llength $corners]} {
        fail "$sizing_file gives [llength $predicted] predictions for [llength $corners] corners"
    }
    set measured [measured $run_dir $row]

    set lines [list "IF image rejection of $name ($figure, row $row), predicted with the wiring estimate"]
    lappend lines [format "%-10s %14s %13s %15s" corner predicted_db measured_db difference_db]
    foreach corner $corners prediction $predicted {
        set value [dict get $measured $corner]
        if {$value eq "missing"} {
            set difference missing
        } else {
            set difference [expr {$value - $prediction}]
        }
        lappend lines [format "%-10s %14s %13s %15s" $corner [cell $prediction] \
            [cell $value] [cell $difference]]
    }
    lappend lines "run folder [dict get $measured run_dir] (verdict [dict get $measured verdict])"
    return $lines
}

# ==============================================================================
# report.tcl   Predicted figures beside the last signoff run
# ==============================================================================

package require json

namespace eval spaq::report {
    variable corners  {typical slow_hot fast_cold}
    variable netlists {layout schematic}
    variable header   {row where value unit netlist}

    # Rows of the specification that the sizing does not predict
    variable unpredicted {
        image_rejection          conversion.irr_min_db          db     "Image rejection"
        image_rejection_yield    mismatch.irr_ok                share  "Image rejection yield"
        image_rejection_stretch  conversion.irr_min_db          db     "Image rejection goal"
        lo_if_isolation          conversion.lo_if_isolation_db  db     "LO-to-IF isolation"
        rf_if_isolation          conversion.rf_if_isolation_db  db     "RF-to-IF isolation"
    }

    # Area of the top cell, predicted by the sizing and measured by lvs
    variable area_key       top_area_pred_um2
    variable area_figure    downconverter.area_um2
    variable area_row       core_area
    variable area_tolerance 0.05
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

# report.json of a run folder as a dict
proc spaq::report::record {run_dir} {
    set file [file join $run_dir report.json]
    set text [read_file $file report]
    if {[catch {json::validate $text} valid] || !$valid
        || [catch {json::json2dict $text} report]} {
        fail "signoff report $file is not valid JSON"
    }
    return $report
}

# The design that a run signed off, the NAME of the build/NAME/ paths among
# the inputs of its report.json. The leaf cells of build/cells name none.
proc spaq::report::run_design {run_dir} {
    set file [file join $run_dir report.json]
    set report [record $run_dir]
    if {![dict exists $report inputs] || [catch {dict keys [dict get $report inputs]} paths]} {
        fail "signoff report $file has no inputs"
    }
    set designs {}
    foreach path $paths {
        if {[regexp {^build/([^/]+)/} $path -> design] && $design ne "cells"
                && $design ni $designs} {
            lappend designs $design
        }
    }
    if {[llength $designs] == 0} {
        fail "signoff report $file names no design among its inputs"
    }
    if {[llength $designs] > 1} {
        fail "signoff report $file names the designs [join $designs { and }] among its inputs, not one"
    }
    return [lindex $designs 0]
}

# Figures of spec/values.csv as row, place, netlist and value. Every line
# must give a number at a corner, or at a cell's bounding box for an area,
# measured on the schematic or the layout.
proc spaq::report::figures {run_dir} {
    variable corners
    variable netlists
    variable header
    set file [file join $run_dir spec values.csv]
    set lines [split [string trim [read_file $file values]] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        fail "signoff values $file has no header \"[join $header ,]\""
    }
    set figures [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "signoff values $file line $number is not understood: $line"
        }
        lassign $fields row where value unit netlist
        if {![spaq::units::is_number $value]} {
            fail "signoff values $file gives $row at $where as \"$value\""
        }
        if {$where ni $corners && ![regexp {^the bounding box of \S+$} $where]} {
            fail "signoff values $file line $number gives $row at $where, not at a corner"
        }
        if {$netlist ni $netlists} {
            fail "signoff values $file line $number gives $row on \"$netlist\", not on the schematic or the layout"
        }
        if {[dict exists $figures $row $where $netlist]} {
            fail "signoff values $file line $number gives $row at $where on the $netlist a second time"
        }
        dict set figures $row $where $netlist $value
    }
    return $figures
}

# The one reader of a signoff run folder. report.json must hold the spec
# check. Returns a dict of run_dir, verdict, and each corner's figures of
# the row by netlist, empty where it has none.
proc spaq::report::measured {run_dir row} {
    variable corners
    set report [record $run_dir]
    if {[catch {dict size $report}] || ![dict exists $report checks spec]
            || ![dict exists $report verdict]} {
        fail "signoff report [file join $run_dir report.json] has no verdict or spec check"
    }
    set figures [figures $run_dir]

    set measured [dict create run_dir $run_dir verdict [dict get $report verdict]]
    foreach corner $corners {
        if {[dict exists $figures $row $corner]} {
            dict set measured $corner [dict get $figures $row $corner]
        } else {
            dict set measured $corner {}
        }
    }
    return $measured
}

# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

# A sizing value at each corner, missing at every corner where the sizing
# has none
proc spaq::report::prediction {name sizing key} {
    variable corners
    if {![dict exists $sizing $key]} {
        return [lrepeat [llength $corners] missing]
    }
    set values [dict get $sizing $key]
    if {[llength $values] != [llength $corners]} {
        fail "sizing of $name gives [llength $values] values of $key for [llength $corners] corners"
    }
    return $values
}

proc spaq::report::largest_vce {name sizing} {
    variable corners
    foreach group [dict keys $spaq::headroom::groups] {
        if {[lindex [prediction $name $sizing vce_${group}_v] 0] eq "missing"} {
            return [lrepeat [llength $corners] missing]
        }
    }
    return [spaq::multiplier_sizing::largest_vce $sizing]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc spaq::report::cell {value} {
    if {$value eq "missing"} {
        return missing
    }
    return [format %.2f $value]
}

# Predicted beside measured at each corner, with their difference and the
# netlist measured. A corner with figures of both netlists gets a line for
# each, the layout first.
proc spaq::report::comparison {predicted measured unit} {
    variable corners
    variable netlists
    set columns "%-10s %16s %15s %17s  %s"
    set lines [list [format $columns corner predicted_$unit measured_$unit difference_$unit measured_on]]
    foreach corner $corners prediction $predicted {
        set found [dict get $measured $corner]
        if {[dict size $found] == 0} {
            lappend lines [format $columns $corner [cell $prediction] missing missing none]
        }
        foreach netlist $netlists {
            if {![dict exists $found $netlist]} {
                continue
            }
            set value [dict get $found $netlist]
            set difference [expr {$prediction eq "missing" ? "missing" : $value - $prediction}]
            lappend lines [format $columns $corner [cell $prediction] [cell $value] \
                [cell $difference] $netlist]
        }
    }
    return $lines
}

# Title and comparison of one row of the specification
proc spaq::report::table {title figure row unit predicted how run_dir} {
    if {[lsearch -exact -not $predicted missing] < 0} {
        set how "not predicted by the sizing"
    }
    return [list "$title ($figure, row $row), $how" \
        {*}[comparison $predicted [measured $run_dir $row] $unit]]
}

# Lines of the report of one design. A report that misses the area is
# printed here before the error, because spaq::main prints only the lines
# returned and exits non-zero only on an error.
proc spaq::report::lines {name sizing_file run_dir} {
    set report [compose $name $sizing_file $run_dir]
    set misses [dict get $report misses]
    if {[llength $misses] > 0} {
        puts [join [dict get $report lines] \n]
        fail [join $misses "; "]
    }
    return [dict get $report lines]
}

# Lines of the report of one design and the misses of its area check. A run
# of another design is refused.
proc spaq::report::compose {name sizing_file run_dir} {
    variable corners
    variable unpredicted
    set design [run_design $run_dir]
    if {$design ne $name} {
        fail "signoff run $run_dir signed off the design $design, not $name"
    }
    set sizing [spaq::sizing_file::load $sizing_file]
    set measured [measured $run_dir if_image_rejection]

    # Filter and networks
    set lines [table "IF image rejection of $name" if_ac.irr_min_db if_image_rejection db \
        [prediction $name $sizing if_irr_pred_db] "predicted with the wiring estimate" $run_dir]
    foreach kind {rf lo} title {RF LO} {
        lappend lines "" {*}[table "$title sequence rejection of $name" ${kind}_ac.seq_rej_min_db \
            ${kind}_sequence_rejection db [prediction $name $sizing ${kind}_seq_pred_db] \
            "predicted with the wiring estimate and base load" $run_dir]
    }
    if {[dict exists $sizing rf_seq_pred_db]} {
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

    # Multiplier, top cell's area and the rows no sizing predicts
    lappend lines {*}[multiplier_lines $name $sizing $run_dir]
    set area [area_lines $name $sizing $run_dir]
    lappend lines "" {*}[dict get $area lines]
    foreach {row figure unit title} $unpredicted {
        lappend lines "" {*}[table "$title of $name" $figure $row $unit \
            [lrepeat [llength $corners] missing] "not predicted by the sizing" $run_dir]
    }
    lappend lines "run folder [dict get $measured run_dir] (verdict [dict get $measured verdict])"
    return [dict create lines $lines misses [dict get $area misses]]
}

# Supply current, tail current and the gain and linearity estimates of
# the multiplier's sizing beside the rows that measure them
proc spaq::report::multiplier_lines {name sizing run_dir} {
    variable corners
    set lines [list "" {*}[table "Supply current of $name" supply.idd_ma supply_current ma \
        [prediction $name $sizing idd_pred_ma] "predicted by the headroom solver" $run_dir]]
    lappend lines "" {*}[table "Largest Vce of $name" supply.vce_max_v hbt_vce v \
        [largest_vce $name $sizing] "predicted by the headroom solver" $run_dir]
    if {[dict exists $sizing tail_pred_ma]} {
        lappend lines "" "Tail current of one multiplier, predicted (no bench measures it)"
        lappend lines [format "%-10s %14s %13s" corner predicted_ma measured_ma]
        foreach corner $corners value [prediction $name $sizing tail_pred_ma] {
            lappend lines [format "%-10s %14.3f %13s" $corner $value missing]
        }
    }
    foreach {key row figure title} {gain_pred_db  conversion_gain conversion.gain_min_db "Conversion gain"
                                    iip3_pred_dbm iip3            twotone.iip3_dbm       "IIP3"
                                    p1db_pred_dbm input_p1db      compression.p1db_dbm   "Input P1dB"} {
        set unit [lindex [split $key _] end]
        lappend lines "" {*}[table "$title of $name" $figure $row $unit \
            [prediction $name $sizing $key] "estimated by the multiplier's sizing" $run_dir]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Area of the top cell
# ------------------------------------------------------------------------------

# A positive number as state ok with its value, or state missing with the
# reason, what being the words that name the figure
proc spaq::report::area_value {value what} {
    if {![spaq::units::is_number $value] || $value <= 0} {
        return [dict create state missing reason "$what as \"$value\", not a positive number"]
    }
    return [dict create state ok value $value]
}

proc spaq::report::predicted_area {name sizing} {
    variable area_key
    if {![dict exists $sizing $area_key]} {
        return [dict create state missing reason "the sizing of $name has no $area_key"]
    }
    return [area_value [dict get $sizing $area_key] "the sizing of $name gives $area_key"]
}

# The lvs figure among the figures of report.json. spec/values.csv gives
# the same number only when the spec check measured its row.
proc spaq::report::measured_area {run_dir} {
    variable area_figure
    set file [file join $run_dir report.json]
    set report [record $run_dir]
    if {![dict exists $report figures $area_figure]} {
        return [dict create state missing reason "signoff report $file gives no $area_figure"]
    }
    return [area_value [dict get $report figures $area_figure] "signoff report $file gives $area_figure"]
}

# Predicted area of the top cell beside the measured one, their difference
# relative to the measured area and the result. Returns the lines and the
# misses, none when the two agree within the tolerance.
proc spaq::report::area_lines {name sizing run_dir} {
    variable area_figure
    variable area_row
    variable area_tolerance
    set percent [expr {100.0 * $area_tolerance}]
    set columns "%16s %15s %17s  %s"
    set lines [list [format "Core area of %s (%s, row %s), predicted by the sizing within %g percent" \
            $name $area_figure $area_row $percent] \
        [format $columns predicted_um2 measured_um2 difference_pct result]]

    set predicted [predicted_area $name $sizing]
    set measured [measured_area $run_dir]
    set cells {}
    set misses {}
    foreach figure [list $predicted $measured] {
        if {[dict get $figure state] eq "missing"} {
            lappend cells missing
            lappend misses "core area: [dict get $figure reason]"
        } else {
            lappend cells [cell [dict get $figure value]]
        }
    }
    if {[llength $misses] > 0} {
        lappend lines [format $columns {*}$cells missing fail]
        return [dict create lines $lines misses $misses]
    }

    set predicted [dict get $predicted value]
    set measured [dict get $measured value]
    set ratio [expr {($predicted - $measured) / double($measured)}]
    set difference [format %+.2f [expr {100.0 * $ratio}]]
    set result [expr {abs($ratio) <= $area_tolerance ? "pass" : "fail"}]
    lappend lines [format $columns {*}$cells $difference $result]
    if {$result eq "fail"} {
        lappend misses [format "core area: predicted %.2f um2 and measured %.2f um2 differ by %s percent, more than %g percent" \
            $predicted $measured $difference $percent]
    }
    return [dict create lines $lines misses $misses]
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

# ==============================================================================
# report.test   Tests of the predicted and measured report
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizing_file [file join $test_build report reference sizing.tcl]
file delete -force [file dirname $sizing_file]
file mkdir [file dirname $sizing_file]
spaq::sizing::write [reference_sizing] reference $sizing_file

# Report rows as lists of words
proc report_rows {case} {
    global cases sizing_file
    lmap line [spaq::report::lines reference $sizing_file [file join $cases $case]] {
        regexp -all -inline {\S+} $line
    }
}

proc measured {case} {
    global cases
    set result [spaq::report::measured [file join $cases $case] if_image_rejection]
    dict set result run_dir [file tail [dict get $result run_dir]]
    return $result
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test report-1.1 {each corner's value, the verdict and the run folder} -body {
    measured report_ok
} -result {run_dir report_ok verdict OPEN typical 52.5 slow_hot 50.75 fast_cold 54.0}

test report-1.2 {a corner without a value is missing} -body {
    measured report_missing_figure
} -result {run_dir report_missing_figure verdict OPEN typical 52.5 slow_hot missing fast_cold missing}

test report-1.3 {a missing run folder fails} -body {
    measured report_none
} -returnCodes error -match glob -result {signoff report */report_none/report.json not found}

test report-1.4 {a garbled report fails} -body {
    measured report_garbled
} -returnCodes error -match glob -result {signoff report */report_garbled/report.json is not valid JSON}

test report-1.5 {a value that is not a number fails} -body {
    measured report_text_figure
} -returnCodes error -match glob -result {*values.csv gives if_image_rejection at typical as "52.5 dB"}

test report-1.6 {a report without the spec check fails} -body {
    measured report_no_spec
} -returnCodes error -match glob -result {*report.json has no verdict or spec check}

test report-1.7 {a missing values file fails} -body {
    measured report_no_values
} -returnCodes error -match glob -result {signoff values */report_no_values/spec/values.csv not found}

test report-1.8 {a values line with too few fields fails} -body {
    measured report_garbled_values
} -returnCodes error -match glob -result {*values.csv line 2 is not understood: *}

test report-1.9 {a values file without its header fails} -body {
    measured report_no_header
} -returnCodes error -match glob -result {*values.csv has no header*}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# Predictions of the reference with wiring, each with its difference to
# the measured figures of report_ok
proc expected_rows {measured} {
    set rows {}
    foreach corner {typical slow_hot fast_cold} \
            predicted [dict get [reference_sizing] if_irr_pred_db] value $measured {
        if {$value eq "missing"} {
            lappend rows [list $corner [format %.2f $predicted] missing missing]
        } else {
            lappend rows [list $corner [format %.2f $predicted] [format %.2f $value] \
                [format %.2f [expr {$value - $predicted}]]]
        }
    }
    return $rows
}

test report-2.1 {predicted beside measured with the difference and the run folder} -body {
    set rows [report_rows report_ok]
    expr {[lrange $rows 1 4] eq [list {corner predicted_db measured_db difference_db} \
        {*}[expected_rows {52.5 50.75 54.0}]]
        && [lrange [lindex $rows 5] 0 1] eq {run folder}
        && [lrange [lindex $rows 5] end-1 end] eq {(verdict OPEN)}
        && [string match {*predicted with the wiring estimate} [join [lindex $rows 0]]]}
} -result 1

test report-2.2 {a missing figure prints as missing, never as zero} -body {
    expr {[lrange [report_rows report_missing_figure] 2 4] eq [expected_rows {52.5 missing missing}]}
} -result 1

test report-2.4 {unequal predictions and figures keep their corners} -body {
    set rows [lrange [report_rows report_ok] 2 4]
    list [lindex $rows 0 0] [lindex $rows 1 0] [lindex $rows 2 0] \
        [expr {[lindex $rows 0 2] != [lindex $rows 1 2]}]
} -result {typical slow_hot fast_cold 1}

test report-2.3 {a missing sizing fails} -body {
    spaq::report::lines reference [file join $test_build report none sizing.tcl] \
        [file join $cases report_ok]
} -returnCodes error -match glob -result {sizing */none/sizing.tcl not found, run spaq generate first}

cleanupTests

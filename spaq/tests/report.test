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

test report-2.1 {predicted beside measured with the difference and the run folder} -body {
    set rows [report_rows report_ok]
    list {*}[lrange $rows 1 4] [lrange [lindex $rows 5] 0 1] [lrange [lindex $rows 5] end-1 end]
} -result {{corner predicted_db measured_db difference_db} {typical 53.23 52.50 -0.73} {slow_hot 51.06 50.75 -0.31} {fast_cold 53.27 54.00 0.73} {run folder} {(verdict OPEN)}}

test report-2.2 {a missing figure prints as missing, never as zero} -body {
    lrange [report_rows report_missing_figure] 2 4
} -result {{typical 53.23 52.50 -0.73} {slow_hot 51.06 missing missing} {fast_cold 53.27 missing missing}}

test report-2.3 {a missing sizing fails} -body {
    spaq::report::lines reference [file join $test_build report none sizing.tcl] \
        [file join $cases report_ok]
} -returnCodes error -match glob -result {sizing */none/sizing.tcl not found, run spaq generate first}

cleanupTests

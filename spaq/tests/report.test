# ==============================================================================
# report.test   Tests of the predicted and measured report
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizing_file [file join $test_build report reference sizing.tcl]
file delete -force [file dirname $sizing_file]
file mkdir [file dirname $sizing_file]
spaq::sizing_file::write [reference_sizing] reference $sizing_file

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

# Multiplier sizing with unequal figures at each corner
set multiplier_sizing [dict create idd_pred_ma {8.0 7.5 9.0} tail_pred_ma {1.13 1.02 1.26} \
    gain_pred_db {2.3 0.2 3.8} iip3_pred_dbm {7.1 7.8 6.7} p1db_pred_dbm {-7.3 -5.4 -8.7}]
foreach group [dict keys $spaq::headroom::groups] value {1.26 0.76 1.08 0.95 1.09 0.77} {
    dict set multiplier_sizing vce_${group}_v [list $value [expr {$value - 0.1}] [expr {$value + 0.1}]]
}

test report-2.5 {supply current and largest Vce beside the schematic's figures, a corner missing} -body {
    set lines [spaq::report::multiplier_lines reference $multiplier_sizing [file join $cases report_supply]]
    list [lindex $lines 3] [lindex $lines 4] [lindex $lines 5] [lindex $lines 9]
} -result {{typical              8.00          8.32            0.32} {slow_hot             7.50       missing         missing} {fast_cold            9.00          9.20            0.20} {typical              1.26          1.26            0.00}}

test report-2.6 {tail current and the estimates print as missing without their benches} -body {
    set lines [spaq::report::multiplier_lines reference $multiplier_sizing [file join $cases report_supply]]
    list [lindex $lines 15] [llength [lsearch -all -glob [lrange $lines 19 end] {*missing*missing}]]
} -result {{typical             1.130       missing} 9}

# ------------------------------------------------------------------------------
# Sign rule on measured phases
# ------------------------------------------------------------------------------

# A run folder with rf_ac and lo_ac logs. Each entry of changes is
# {bench corner line}, a line that replaces the bench's figures there, or
# {bench corner} alone to leave that log out.
proc sign_run {name changes} {
    global test_build
    set folder [file join $test_build sign $name]
    file delete -force $folder
    foreach bench {rf_ac lo_ac} {
        foreach corner {typical slow_hot fast_cold} {
            set text "phase_qi_deg = 90.2\namplitude_error_max_db = 0.01\n"
            set skip 0
            foreach change $changes {
                if {[lrange $change 0 1] eq [list $bench $corner]} {
                    if {[llength $change] == 2} {
                        set skip 1
                    } else {
                        set text "[lindex $change 2]\n"
                    }
                }
            }
            if {!$skip} {
                write_text [file join $folder spec $bench $corner run.log] $text
            }
        }
    }
    return $folder
}

test report-3.1 {measured phases that hold the rule pass at every corner} -body {
    lindex [spaq::report::check_sign [sign_run ok {}]] end
} -result {check-sign: PASS, the measured RF and LO phases add the wanted signal and cancel the image at 3 corners}

test report-3.2 {an LO whose Q lags I fails the rule} -body {
    spaq::report::check_sign [sign_run reversed {{lo_ac slow_hot "phase_qi_deg = -89.8\namplitude_error_max_db = 0.0"}}]
} -returnCodes error -match glob -result {check-sign: FAIL, slow_hot: wanted signal * dB from twice one product*}

test report-3.3 {an amplitude error just inside and just past the 0.5 dB of the wanted signal} -body {
    # (1 + g) / 2 = 10^(0.5 / 20) puts the limit at g = 0.974 dB
    set inside [catch {spaq::report::check_sign [sign_run inside \
        {{rf_ac typical "phase_qi_deg = 90.0\namplitude_error_max_db = 0.95"}}]}]
    set past [catch {spaq::report::check_sign [sign_run past \
        {{rf_ac typical "phase_qi_deg = 90.0\namplitude_error_max_db = 1.00"}}]}]
    list $inside $past
} -result {0 1}

test report-3.4 {a missing log, a missing figure and a garbled figure fail} -body {
    set results {}
    foreach changes {{{lo_ac fast_cold}} {{rf_ac typical "phase_qi_deg = 90.0"}}
                     {{rf_ac slow_hot "phase_qi_deg = ninety\namplitude_error_max_db = 0.0"}}} {
        lappend results [catch {spaq::report::check_sign [sign_run bad $changes]} message]
        lappend results [string match "check-sign: FAIL, *" $message]
    }
    set results
} -result {1 1 1 1 1 1}

cleanupTests

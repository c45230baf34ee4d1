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
    lmap line [dict get [spaq::report::compose reference $sizing_file [file join $cases $case]] lines] {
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
} -result {run_dir report_ok verdict OPEN typical {layout 52.5} slow_hot {layout 50.75} fast_cold {layout 54.0}}

test report-1.2 {a corner without a value is missing} -body {
    measured report_missing_figure
} -result {run_dir report_missing_figure verdict OPEN typical {layout 52.5} slow_hot {} fast_cold {}}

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

test report-1.10 {a netlist other than the schematic or the layout fails} -body {
    measured report_unknown_netlist
} -returnCodes error -match glob -result {*values.csv line 3 gives supply_current on "extracted", not on the schematic or the layout}

test report-1.11 {a figure at a place other than a corner fails} -body {
    measured report_no_corner
} -returnCodes error -match glob -result {*values.csv line 3 gives core_area at nominal, not at a corner}

test report-1.12 {a figure given twice at one corner on one netlist fails} -body {
    measured report_twice
} -returnCodes error -match glob -result {*values.csv line 4 gives supply_current at typical on the schematic a second time}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# Predictions of the reference with wiring, each with its difference to
# the measured figures of report_ok, laid out
proc expected_rows {measured} {
    set rows {}
    foreach corner {typical slow_hot fast_cold} \
            predicted [dict get [reference_sizing] if_irr_pred_db] value $measured {
        if {$value eq "missing"} {
            lappend rows [list $corner [format %.2f $predicted] missing missing none]
        } else {
            lappend rows [list $corner [format %.2f $predicted] [format %.2f $value] \
                [format %.2f [expr {$value - $predicted}]] layout]
        }
    }
    return $rows
}

# Title and lines of one row's table in a report
proc row_table {rows row} {
    set index [lsearch -glob $rows "* row $row),*"]
    if {$index < 0} {
        error "the report has no table of the row $row"
    }
    set lines [list [join [lindex $rows $index]]]
    foreach words [lrange $rows $index+1 end] {
        if {$words eq {}} {
            break
        }
        lappend lines $words
    }
    return $lines
}

test report-2.1 {predicted beside measured with the difference and the run folder} -body {
    set rows [report_rows report_ok]
    expr {[lrange $rows 1 4] eq [list {corner predicted_db measured_db difference_db measured_on} \
        {*}[expected_rows {52.5 50.75 54.0}]]
        && [lrange [lindex $rows end] 0 1] eq {run folder}
        && [lrange [lindex $rows end] end-1 end] eq {(verdict OPEN)}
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
} -result {{typical                8.00            8.32              0.32  schematic} {slow_hot               7.50         missing           missing  none} {fast_cold              9.00            9.20              0.20  schematic} {typical                1.26            1.26              0.00  schematic}}

test report-2.6 {tail current and the estimates print as missing without their benches} -body {
    set lines [spaq::report::multiplier_lines reference $multiplier_sizing [file join $cases report_supply]]
    list [lindex $lines 15] [llength [lsearch -all -glob [lrange $lines 19 end] {*missing*missing*none}]]
} -result {{typical             1.130       missing} 9}

test report-2.7 {a prediction that misses a corner fails} -body {
    spaq::report::multiplier_lines reference [dict replace $multiplier_sizing idd_pred_ma {8.0 7.5}] \
        [file join $cases report_supply]
} -returnCodes error -result {sizing of reference gives 2 values of idd_pred_ma for 3 corners}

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

# ------------------------------------------------------------------------------
# Design of the run
# ------------------------------------------------------------------------------

test report-4.1 {a run of another design is refused, naming both} -body {
    report_rows report_other_design
} -returnCodes error -match glob -result {signoff run */report_other_design signed off the design low_band, not reference}

test report-4.2 {the reference's run is refused to a report of another design} -body {
    spaq::report::lines low_band $sizing_file [file join $cases report_ok]
} -returnCodes error -match glob -result {signoff run */report_ok signed off the design reference, not low_band}

test report-4.3 {a run whose record names no design is refused} -body {
    report_rows report_no_design
} -returnCodes error -match glob -result {signoff report */report_no_design/report.json names no design among its inputs}

test report-4.4 {a run whose record names two designs is refused to either} -body {
    set messages {}
    foreach name {reference low_band} {
        catch {spaq::report::lines $name $sizing_file [file join $cases report_two_designs]} message
        lappend messages [string map [list [file join $cases report_two_designs] RUN] $message]
    }
    set messages
} -result {{signoff report RUN/report.json names the designs reference and low_band among its inputs, not one} {signoff report RUN/report.json names the designs reference and low_band among its inputs, not one}}

test report-4.5 {a record without inputs is refused} -body {
    report_rows report_no_inputs
} -returnCodes error -match glob -result {signoff report */report_no_inputs/report.json has no inputs}

test report-4.6 {a missing record fails} -body {
    spaq::report::run_design [file join $cases report_none]
} -returnCodes error -match glob -result {signoff report */report_none/report.json not found}

test report-4.7 {a garbled record fails} -body {
    spaq::report::run_design [file join $cases report_garbled]
} -returnCodes error -match glob -result {signoff report */report_garbled/report.json is not valid JSON}

test report-4.8 {the design of a run is read past the leaf cells} -body {
    spaq::report::run_design [file join $cases report_ok]
} -result reference

# ------------------------------------------------------------------------------
# Tables of every row
# ------------------------------------------------------------------------------

# Names of the rows of the specification, in its order
proc spec_rows {} {
    global repo
    set rows {}
    set in_spec 0
    foreach line [split [read_text [file join $repo signoff downconverter.limits.toml]] \n] {
        if {[regexp {^\[\[(\w+)\]\]$} [string trim $line] -> section]} {
            set in_spec [expr {$section eq "spec"}]
        } elseif {$in_spec && [regexp {^name\s*=\s*"(\w+)"$} [string trim $line] -> name]} {
            lappend rows $name
        }
    }
    if {[llength $rows] == 0} {
        error "no rows read from downconverter.limits.toml"
    }
    return $rows
}

test report-5.1 {image_rejection has its table, printed as missing} -body {
    row_table [report_rows report_ok] image_rejection
} -result {{Image rejection of reference (conversion.irr_min_db, row image_rejection), not predicted by the sizing} {corner predicted_db measured_db difference_db measured_on} {typical missing missing missing none} {slow_hot missing missing missing none} {fast_cold missing missing missing none}}

test report-5.2 {image_rejection_yield has its table, printed as missing} -body {
    row_table [report_rows report_ok] image_rejection_yield
} -result {{Image rejection yield of reference (mismatch.irr_ok, row image_rejection_yield), not predicted by the sizing} {corner predicted_share measured_share difference_share measured_on} {typical missing missing missing none} {slow_hot missing missing missing none} {fast_cold missing missing missing none}}

test report-5.3 {core_area has its table, printed as missing} -body {
    row_table [report_rows report_ok] core_area
} -result {{Core area of reference (downconverter.area_um2, row core_area), predicted by the sizing within 5 percent} {predicted_um2 measured_um2 difference_pct result} {missing 459120.00 missing fail}}

test report-5.4 {every row of the specification has one table} -body {
    set rows [report_rows report_ok]
    lmap row [spec_rows] {
        set count [llength [lsearch -all -glob $rows "* row $row),*"]]
        if {$count == 1} continue
        list $row $count
    }
} -result {}

test report-5.5 {figures of the schematic are labelled so} -body {
    set rows [report_rows report_supply]
    list [lrange [row_table $rows supply_current] 2 end] [lrange [row_table $rows hbt_vce] 2 end]
} -result {{{typical missing 8.32 missing schematic} {slow_hot missing missing missing none} {fast_cold missing 9.20 missing schematic}} {{typical missing 1.26 missing schematic} {slow_hot missing 1.10 missing schematic} {fast_cold missing 1.37 missing schematic}}}

test report-5.6 {figures of the layout are labelled so, never schematic} -body {
    set rows [report_rows report_ok]
    list [lmap words [lrange [row_table $rows if_image_rejection] 2 end] {lindex $words end}] \
        [string match *schematic* [join $rows]]
} -result {{layout layout layout} 0}

test report-5.7 {a corner measured on both netlists prints the layout first, then the schematic} -body {
    lrange [row_table [report_rows report_netlists] supply_current] 2 end
} -result {{typical missing 8.61 missing layout} {typical missing 8.32 missing schematic} {slow_hot missing 7.71 missing schematic} {fast_cold missing 9.47 missing layout} {fast_cold missing 9.20 missing schematic}}

test report-5.8 {a row the sizing does not predict says so and prints no zero} -body {
    set table [row_table [report_rows report_ok] rf_sequence_rejection]
    list [lindex $table 0] [llength [lsearch -all -glob [lrange $table 2 end] {*missing missing missing none}]]
} -result {{RF sequence rejection of reference (rf_ac.seq_rej_min_db, row rf_sequence_rejection), not predicted by the sizing} 3}

# ------------------------------------------------------------------------------
# Area of the top cell
# ------------------------------------------------------------------------------

# downconverter.area_um2 of report_area_ok
set area_measured 402816.5

# Sizing of the reference as generated, with the predicted area of the top
# cell or without it when area is empty
proc area_sizing {area} {
    global repo test_build
    set file [file join $test_build report_area reference sizing.tcl]
    file delete -force [file dirname $file]
    file mkdir [file dirname $file]
    set design_file [file join $repo designs reference.tcl]
    set sizing [dict replace [reference_sizing] design_file designs/reference.tcl \
        design_crc [spaq::sizing_file::design_crc $design_file]]
    spaq::sizing_file::write $sizing reference $file
    set lines [lsearch -all -inline -not -regexp [split [read_text $file] \n] {^set\s+top_area_pred_um2\s}]
    if {$area ne ""} {
        lappend lines [format "set %-18s %s" top_area_pred_um2 $area]
    }
    write_text $file "[join $lines \n]\n"
    return $file
}

# Area line of the report of a case with the predicted area, and the
# misses with the cases folder as CASES
proc area_report {area case} {
    global cases
    set report [spaq::report::compose reference [area_sizing $area] [file join $cases $case]]
    set rows [lmap line [dict get $report lines] {regexp -all -inline {\S+} $line}]
    list [lindex [row_table $rows core_area] 2] \
        [string map [list $cases CASES] [dict get $report misses]]
}

test report-6.1 {a predicted area equal to the measured one passes at 0 percent} -body {
    area_report $area_measured report_area_ok
} -result {{402816.50 402816.50 +0.00 pass} {}}

test report-6.2 {4.9 percent over and under the measured area pass} -body {
    lmap factor {1.049 0.951} {
        area_report [expr {$area_measured * $factor}] report_area_ok
    }
} -result {{{422554.51 402816.50 +4.90 pass} {}} {{383078.49 402816.50 -4.90 pass} {}}}

test report-6.3 {5.1 percent over and under the measured area fail, naming both figures} -body {
    lmap factor {1.051 0.949} {
        area_report [expr {$area_measured * $factor}] report_area_ok
    }
} -result {{{423360.14 402816.50 +5.10 fail} {{core area: predicted 423360.14 um2 and measured 402816.50 um2 differ by +5.10 percent, more than 5 percent}}} {{382272.86 402816.50 -5.10 fail} {{core area: predicted 382272.86 um2 and measured 402816.50 um2 differ by -5.10 percent, more than 5 percent}}}}

test report-6.4 {a run without the top cell's area fails, naming the figure} -body {
    area_report $area_measured report_area_missing
} -result {{402816.50 missing missing fail} {{core area: signoff report CASES/report_area_missing/report.json gives no downconverter.area_um2}}}

test report-6.5 {a garbled area in the run fails, quoting it} -body {
    area_report $area_measured report_area_garbled
} -result {{402816.50 missing missing fail} {{core area: signoff report CASES/report_area_garbled/report.json gives downconverter.area_um2 as "402816.5 um2", not a positive number}}}

test report-6.6 {a sizing without top_area_pred_um2 fails, naming the key} -body {
    area_report "" report_area_ok
} -result {{missing 402816.50 missing fail} {{core area: the sizing of reference has no top_area_pred_um2}}}

test report-6.7 {a predicted area that is not a number fails} -body {
    area_report 4.1e5um2 report_area_ok
} -result {{missing 402816.50 missing fail} {{core area: the sizing of reference gives top_area_pred_um2 as "4.1e5um2", not a positive number}}}

test report-6.8 {the area at the top cell's bounding box is read from the values} -body {
    dict get [spaq::report::figures [file join $cases report_area_ok]] core_area
} -result {{the bounding box of downconverter} {layout 402816.5}}

test report-6.9 {a report that agrees on the area prints nothing itself and returns its lines} -body {
    lindex [spaq::report::lines reference [area_sizing $area_measured] [file join $cases report_area_ok]] end
} -match glob -output {} -result {run folder */report_area_ok (verdict OPEN)}

test report-6.10 {a report that misses the area prints whole, then fails naming the miss} -body {
    spaq::report::lines reference [area_sizing ""] [file join $cases report_area_ok]
} -returnCodes error -match glob -output {IF image rejection of reference*Core area of reference*missing*402816.50*missing*fail
*run folder */report_area_ok (verdict OPEN)
} -result {core area: the sizing of reference has no top_area_pred_um2}

test report-6.11 {spaq report exits non-zero on a missed area and zero on agreement, printing the report} -setup {
    set saved $spaq::build
    set spaq::build [file join $test_build report_area]
} -body {
    set statuses {}
    foreach area [list [expr {$area_measured * 1.051}] $area_measured] {
        area_sizing $area
        lappend statuses [spaq::main [list report reference [file join $cases report_area_ok]]]
    }
    set statuses
} -cleanup {
    set spaq::build $saved
} -match glob -output {IF image rejection of reference*+5.10  fail*run folder *
IF image rejection of reference*+0.00  pass*run folder *
} -errorOutput {spaq: core area: predicted 423360.14 um2 and measured 402816.50 um2 differ by +5.10 percent, more than 5 percent
} -result {1 0}

cleanupTests

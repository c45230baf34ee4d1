# ==============================================================================
# spaq.test   Tests of generation and the command line
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cli_build [file join $test_build cli]
file delete -force $cli_build

# Entries of a build folder, hidden ones included
proc entries {folder} {
    set paths [concat [glob -nocomplain -directory $folder *] \
        [glob -nocomplain -directory $folder -types hidden *]]
    set names [lmap path $paths {file tail $path}]
    lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]
}

# Run the command line in this process with its build folder under build/tests
proc spaq_main {arguments} {
    global cli_build
    set saved $spaq::build
    set spaq::build $cli_build
    try {
        return [spaq::main $arguments]
    } finally {
        set spaq::build $saved
    }
}

# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

test spaq-1.1 {generate writes the sizing, the netlist and the bench} -body {
    spaq::generate [file join $repo designs reference.tcl] $cli_build
    list [entries $cli_build] [file exists [file join $cli_build reference sizing.tcl]] \
        [file exists [file join $cli_build reference reference.spice]] \
        [file exists [file join $cli_build reference benches if_ac.sp]]
} -result {reference 1 1 1}

test spaq-1.2 {generated sizing equals the in-process sizing in the arrangement it chose} -body {
    set values [spaq::sizing_file::load [file join $cli_build reference sizing.tcl]]
    set design [spaq::design::parse [file join $repo designs reference.tcl]]
    set sizing [spaq::if_sizing::size $design [reference_units] low 0 [dict get $values if_caps_per_row]]
    dict set sizing top_if_line_ohm [dict get $values top_if_line_ohm]
    set predicted [lmap value [spaq::if_sizing::predicted_floors $sizing] {spaq::units::plain $value}]
    list [dict get $values if_caps_per_row] [dict get $values if_c_units] [dict get $values if_r_series] \
        [dict get $values if_r_parallel] [expr {[dict get $values if_irr_pred_db] eq $predicted}]
} -result {4 {20 8 3 2} {7 11 9 13} {4 4 2 3} 1}

test spaq-1.3 {a second generate replaces the folder} -body {
    write_text [file join $cli_build reference stale.txt] "left from an earlier run\n"
    spaq::generate [file join $repo designs reference.tcl] $cli_build
    list [entries $cli_build] [file exists [file join $cli_build reference stale.txt]]
} -result {reference 0}

test spaq-1.4 {a step that fails removes the earlier sizing and leaves no temporary folder} -setup {
    rename spaq::netlist::write_if_ac saved_write_if_ac
    proc spaq::netlist::write_if_ac {args} {
        error "bench writer stopped by the test"
    }
} -body {
    set status [catch {spaq::generate [file join $repo designs reference.tcl] $cli_build} message]
    list $status $message [entries $cli_build] \
        [file exists [file join $cli_build reference sizing.tcl]] \
        [file exists [file join $cli_build reference benches if_ac.sp]]
} -cleanup {
    rename spaq::netlist::write_if_ac {}
    rename saved_write_if_ac spaq::netlist::write_if_ac
    spaq::generate [file join $repo designs reference.tcl] $cli_build
} -result {1 {bench writer stopped by the test} reference 0 1}

test spaq-1.5 {a kit that is not installed stops before any output} -body {
    set folder [file join $test_build cli_nokit]
    file delete -force $folder
    set status [catch {
        spaq::generate [file join $repo designs reference.tcl] $folder [file join $cases limits_nokit.toml]
    } message]
    list $status [string match {kit models */nokit/* not found} $message] [entries $folder]
} -result {1 1 {}}

test spaq-1.6 {a missing PDK_ROOT stops with a message} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    spaq::pdk_root
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test spaq-2.1 {predict prints the sizing, the wiring and the predictions} -body {
    spaq_main {predict reference}
} -match regexp -output {^IF filter of reference, 4 stages, 15 to 45 MHz, impedance level 0 \(1000 ohm\)
stage +pole_mhz +c_units +r_string +r_ohm +c_pf +wire_ohm +across_ff +rc_err_pct
1 +12\.534 +20 +4x7 +1039\.2 +12\.064 +13\.1 +2\.4 +\+1\.11
2 +20\.022 +8 +4x11 +1633\.0 +4\.826 +13\.4 +2\.3 +-0\.91
3 +32\.577 +3 +2x9 +2672\.2 +1\.810 +26\.2 +0\.9 +-0\.09
4 +50\.860 +2 +3x13 +2573\.3 +1\.206 +16\.5 +1\.9 +\+0\.26
MIM 60000 um2 with dummies \(share 160000 um2 of the chip's 174800 um2\), area 240706 um2
top 459118 um2 predicted \(-37\.6 -243\.82 498\.34 612\.84 um\)
IF lines i_p 5\.348, i_n 5\.055, q_p 5\.134, q_n 5\.111 ohm, means I 5\.201 and Q 5\.122 ohm, image term -81\.5 dB at 45 MHz and fast_cold
inputs rf_p 3\.441, rf_n 2\.904, lo_p 3\.441, lo_n 2\.904 ohm, in series with the 25 ohm sources
source 67\.6 ohm, load 107\.4 kohm and 100 fF per joined output
corner +rc_scale +irr_pred_db +\(with the wiring estimate, row 45\.0 dB\)
typical +1\.000 +51\.95
slow_hot +1\.206 +52\.14
fast_cold +0\.821 +51\.95

RF network, 2 stages, carrier 5\.2 GHz, swept 5\.125 to 5\.25 GHz, area \d+ um2
.*
Sign rule: wanted .* dB, image .* dB, LO crossed .* dB \(typical slow_hot fast_cold\)

Multiplier: tail of \d+ hv_mirror units, .*, loads of 2x2 rppd
corner +tail_ma +idd_ma +vce_max_v +margin_v +gain_db +iip3_dbm +p1db_dbm
typical( +-?[0-9.]+){7}
slow_hot( +-?[0-9.]+){7}
fast_cold( +-?[0-9.]+){7}
$} -result 0

test spaq-2.2 {predict of a design that was not generated fails} -body {
    spaq_main {predict no_such_design}
} -match glob -errorOutput {spaq: sizing */no_such_design/sizing.tcl not found, run spaq generate first*} -result 1

test spaq-2.3 {report without a signoff run fails} -body {
    spaq_main {report reference}
} -match glob -errorOutput {spaq: signoff report */signoff/downconverter/report.json not found*} -result 1

test spaq-2.5 {report takes a run folder} -body {
    spaq_main [list report reference [file join $cases report_ok]]
} -match regexp -output {^IF image rejection of reference .*\ntypical +[0-9.]+ +52\.50 .*run folder .*report_ok \(verdict OPEN\)\n$} -result 0

test spaq-2.6 {report with a fourth word prints the usage} -body {
    spaq_main [list report reference [file join $cases report_ok] extra]
} -errorOutput "[spaq::usage]\n" -result 1

test spaq-2.7 {buses.txt lists every bus with its layer, width and length} -body {
    set lines [split [string trim [read_text [file join $cli_build reference layout buses.txt]]] \n]
    set rows [lrange $lines 4 end]
    list [lindex $lines 4] [llength [lsearch -all -regexp $rows {^if1_i_p +metal3 +1\.20 }]] \
        [llength [lsearch -all -regexp $rows {^if1_i_p +metal2 +3\.00 }]]
} -match glob -result {{net *layer *width_um *length_um} * 1}

test spaq-2.4 {an unknown subcommand is named before the usage} -body {
    spaq_main {tile reference}
} -errorOutput "spaq: unknown command \"tile\"\n[spaq::usage]\n" -result 1

test spaq-2.9 {help prints the usage with every command and design variable, and passes} -body {
    set text [spaq::usage]
    list [lmap command {generate predict report check-layout check-guard check-sign standin ladder help} {
            regexp "\n  $command " $text}] \
        [lmap name [dict keys $spaq::design::inputs] {regexp "\n  $name +\\S" $text}] \
        [regexp {gain_db +conversion gain target, dB} $text] [regexp {vdd +supply, V} $text]
} -result {{1 1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1 1 1} 1 1}

test spaq-2.10 {help goes to the output with exit 0, no command to the error output with exit 1} -body {
    list [spaq_main {help}] [spaq_main {}]
} -output "[spaq::usage]\n" -errorOutput "[spaq::usage]\n" -result {0 1}

test spaq-2.11 {report refuses a run of another design and names both} -body {
    spaq_main [list report reference [file join $cases report_other_design]]
} -match glob -errorOutput {spaq: signoff run *report_other_design signed off the design low_band, not reference*} -result 1

test spaq-2.8 {the shell wrapper passes arguments and the exit code} -body {
    set status [catch {exec [file join $repo bin spaq]} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -result [list 1 1 [spaq::usage]]

# ------------------------------------------------------------------------------
# Stale builds
# ------------------------------------------------------------------------------

set stale_file [file join $cli_build points stale.tcl]
write_text $stale_file [read_text [file join $repo designs reference.tcl]]

test spaq-4.1 {the sizing names its design file and the text it was made from} -body {
    spaq::generate $stale_file $cli_build
    set values [spaq::sizing_file::load [file join $cli_build stale sizing.tcl]]
    list [dict get $values design_file] \
        [expr {[dict get $values design_crc] == [zlib crc32 [read_text $stale_file]]}]
} -result {build/tests/cli/points/stale.tcl 1}

test spaq-4.2 {predict refuses a sizing whose design file has changed since} -body {
    write_text $stale_file [string map {"rc_spread   0.21" "rc_spread   0.22"} [read_text $stale_file]]
    spaq_main {predict stale}
} -match glob -errorOutput {spaq: */stale/sizing.tcl is older than build/tests/cli/points/stale.tcl, which has changed since, run spaq generate build/tests/cli/points/stale.tcl*} -result 1

test spaq-4.3 {a refused generation removes the earlier sizing and names the design file} -body {
    write_text $stale_file [string map {"vdd         3.3" "vdd         1.2"} [read_text $stale_file]]
    set status [catch {spaq::generate $stale_file $cli_build} message]
    list $status [string match {build/tests/cli/points/stale.tcl: *} $message] \
        [file exists [file join $cli_build stale sizing.tcl]] [spaq_main {predict stale}]
} -match glob -errorOutput {spaq: sizing */stale/sizing.tcl not found, run spaq generate first*} -result {1 1 0 1}

test spaq-4.4 {report and check-layout refuse a sizing made from another design file of the name} -setup {
    set sizing_file [file join $cli_build reference sizing.tcl]
    set kept [read_text $sizing_file]
    write_text $sizing_file [string map {"designs/reference.tcl" "tests/cases/five_stage_last.tcl"} $kept]
    set log [file join $cli_build reference layout if_polyphase.log]
    write_text $log "Magic 8.3 revision 1 - a clean log\n"
} -body {
    list [spaq_main [list report reference [file join $cases report_ok]]] [spaq_main {check-layout reference}]
} -cleanup {
    write_text $sizing_file $kept
    file delete $log
} -match glob -errorOutput {spaq: */reference/sizing.tcl was made from tests/cases/five_stage_last.tcl, not from designs/reference.tcl, run spaq generate designs/reference.tcl
spaq: */reference/sizing.tcl was made from tests/cases/five_stage_last.tcl, not from designs/reference.tcl, run spaq generate designs/reference.tcl
} -result {1 1}

# ------------------------------------------------------------------------------
# make test
# ------------------------------------------------------------------------------

test spaq-5.1 {make test prints the project's checks first and ends with the sign-off verdict} -body {
    set logs [file join $test_build make_test]
    file delete -force $logs
    set lines [split [string trim [exec make -s -C $repo -o all test \
        "SUITE=echo 1 passed, 0 failed" "CHECK_SIGN=echo check-sign: PASS" \
        "CHECK_GUARD=echo check-guard: PASS" \
        SIGNOFF=tests/cases/signoff_stub.sh SIGNOFF_LOGS=$logs]] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end]
} -result {{1 passed, 0 failed} {check-sign: PASS} {check-guard: PASS} {SIGNOFF OPEN downconverter (not signed off): stub}}

test spaq-5.2 {make of a design point that no folder holds names both folders} -body {
    set status [catch {exec make -s -C $repo DESIGN=nosuch predict} output]
    list $status [regexp {no design point nosuch: neither designs/nosuch\.tcl nor tests/cases/nosuch\.tcl exists \(designs/ holds reference\)} $output]
} -result {1 1}

cleanupTests

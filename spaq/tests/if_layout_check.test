# ==============================================================================
# if_layout_check.test   Tests of the filter's cells path and layout check
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set layout_build  [file join $test_build layout]
set missing_build [file join $test_build layout_missing]
set deep_build    [file join $test_build layout_deep one two]
file delete -force $layout_build $missing_build [file join $test_build layout_deep]

set sizing_file [file join $layout_build reference sizing.tcl]
set layout_dir  [file join $layout_build reference layout]
set mag_file    [file join $layout_dir if_polyphase.mag]

# Run Magic on if_polyphase.tcl in its folder as the Makefile does. A missing
# magic or a failed run is an error, so the test fails.
proc run_magic {folder} {
    if {[auto_execok magic] eq ""} {
        error "magic not found on PATH"
    }
    set magicrc [file join [spaq::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec magic -dnull -noconsole -rcfile $magicrc if_polyphase.tcl \
                < /dev/null >& if_polyphase.log
        } message]
    } finally {
        cd $here
    }
    if {$status != 0} {
        error "magic failed in $folder: $message"
    }
}

# Run spaq check-layout in this process on a build folder under build/tests
proc check_layout {build name} {
    set saved $spaq::build
    set spaq::build $build
    try {
        return [spaq::main [list check-layout $name]]
    } finally {
        set spaq::build $saved
    }
}

# Addpath lines of a script as pairs of line and path
proc addpaths {script} {
    regexp -all -inline -line {^addpath (.*)$} $script
}

# Copy of the reference .mag with one regsub applied, which must match once
proc edited_mag {name pattern replacement} {
    global layout_build mag_file
    set count [regsub $pattern [read_text $mag_file] $replacement text]
    if {$count != 1} {
        error "edit $name matched $count times"
    }
    set file [file join $layout_build edits $name.mag]
    write_text $file $text
    return $file
}

# Use line of an instance with its timestamp, transform and box lines
proc use_block {name} {
    return "\nuse \\S+ +${name}(?: \\S+)?\ntimestamp \[^\n\]*\ntransform \[^\n\]*\nbox \[^\n\]*"
}

# ------------------------------------------------------------------------------
# Cells path
# ------------------------------------------------------------------------------

spaq::generate [file join $repo designs reference.tcl] $layout_build
set layout_script [read_text [file join $layout_dir if_polyphase.tcl]]
set layout_sizing [spaq::sizing_file::load $sizing_file]

# Active units of a stage and kind from the sizing
proc sized {kind stage} {
    global layout_sizing
    set index [expr {$stage - 1}]
    if {$kind eq "cap_cmim"} {
        return [expr {4 * [lindex [dict get $layout_sizing if_c_units] $index]}]
    }
    return [expr {4 * [lindex [dict get $layout_sizing if_r_series] $index]
        * [lindex [dict get $layout_sizing if_r_parallel] $index]}]
}

# Totals of the check's pass line
set layout_active 0
for {set stage 1} {$stage <= [dict get $layout_sizing if_stages]} {incr stage} {
    incr layout_active [expr {[sized cap_cmim $stage] + [sized rppd $stage]}]
}
set layout_dummies [regexp -all {\nidentify x[cr][0-9]+_dummy_[0-9]+\n} $layout_script]
set layout_pass "layout PASS, $layout_active active units as sized and $layout_dummies dummies"

test if_layout_check-1.1 {the generated script names no absolute path} -body {
    regexp -all -inline -line {(?:^|\s)/\S*} $layout_script
} -result {}

test if_layout_check-1.2 {its one addpath is relative and resolves to the cells folder} -body {
    set paths [addpaths $layout_script]
    set path [lindex $paths 1]
    list [expr {[llength $paths] / 2}] [file pathtype $path] \
        [expr {[file normalize [file join $layout_dir $path]] eq [file join $repo cells]}]
} -result {1 relative 1}

test if_layout_check-1.3 {a deeper build folder gets a longer path to the same cells} -body {
    file mkdir [file join $deep_build reference]
    file copy $sizing_file [file join $deep_build reference sizing.tcl]
    spaq::if_tiling::write reference [file join $deep_build reference]
    set folder [file join $deep_build reference layout]
    set path [lindex [addpaths [read_text [file join $folder if_polyphase.tcl]]] 1]
    list [expr {$path ne [lindex [addpaths $layout_script] 1]}] [file pathtype $path] \
        [expr {[file normalize [file join $folder $path]] eq [file join $repo cells]}]
} -result {1 relative 1}

# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

test if_layout_check-2.1 {the reference's layout passes the check} -body {
    run_magic $layout_dir
    check_layout $layout_build reference
} -match glob -output "units of *\n$layout_pass\n" -result 0

test if_layout_check-2.2 {the written .mag reads its cells from the relative path} -body {
    set paths {}
    foreach line [split [read_text $mag_file] \n] {
        if {[regexp {^use \S+ +\S+ (\S+)$} $line -> path]} {
            lappend paths [file pathtype $path] \
                [expr {[file normalize [file join $layout_dir $path]] eq [file join $repo cells]}]
        }
    }
    set paths
} -result {relative 1 relative 1}

# The scratch project holds unit_rppd.mag only. Tiling writes its script
# with the path to that cells folder, as generate does in the real one.
test if_layout_check-2.3 {a leaf cell missing from the path fails the layout step} -setup {
    set saved_root $spaq::if_tiling::root
    set spaq::if_tiling::root $missing_build
    file mkdir [file join $missing_build cells] [file join $missing_build build reference]
    file copy [file join $repo cells unit_rppd.mag] [file join $missing_build cells]
    file copy $sizing_file [file join $missing_build build reference sizing.tcl]
} -body {
    spaq::if_tiling::write reference [file join $missing_build build reference]
    run_magic [file join $missing_build build reference layout]
    check_layout [file join $missing_build build] reference
} -cleanup {
    set spaq::if_tiling::root $saved_root
} -match glob -errorOutput {spaq: Magic did not place every cell, *if_polyphase.log has * error lines,\
    first line * "Cell unit_cmim couldn't be read"
} -result 1

# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------

test if_layout_check-3.1 {one active unit fewer fails} -body {
    spaq::if_layout_check::units $sizing_file [edited_mag fewer [use_block xc2_q_n_1] ""]
} -returnCodes error -match glob -result [format {units of *
stage  kind       expected   found  dummies
*
2      cap_cmim  %9d %7d *
layout FAIL, stage 2 cap_cmim %d of %d} [sized cap_cmim 2] [expr {[sized cap_cmim 2] - 1}] \
    [expr {[sized cap_cmim 2] - 1}] [sized cap_cmim 2]]

test if_layout_check-3.2 {one active unit more fails} -body {
    set block [lindex [regexp -inline [use_block xr3_i_n_1_1] [read_text $mag_file]] 0]
    set string [expr {[lindex [dict get $layout_sizing if_r_parallel] 2] + 1}]
    regsub {xr3_i_n_1_1} $block xr3_i_n_${string}_1 extra
    spaq::if_layout_check::units $sizing_file [edited_mag more [use_block xr3_i_n_1_1] "&$extra"]
} -returnCodes error -match glob -result [format {*
3      rppd      %9d %7d *
layout FAIL, stage 3 rppd %d of %d} [sized rppd 3] [expr {[sized rppd 3] + 1}] \
    [expr {[sized rppd 3] + 1}] [sized rppd 3]]

test if_layout_check-3.3 {a dummy fewer is counted and passes} -body {
    lindex [spaq::if_layout_check::units $sizing_file [edited_mag dummy [use_block xr4_dummy_\\d+] ""]] end
} -result "layout PASS, $layout_active active units as sized and [expr {$layout_dummies - 1}] dummies"

test if_layout_check-3.4 {a cell other than the two units fails} -body {
    spaq::if_layout_check::units $sizing_file \
        [edited_mag foreign {\nuse unit_cmim( +xc1_i_p_2)\n} "\nuse cap_cmim\\1\n"]
} -returnCodes error -match glob -result {*line *, xc1_i_p_2 is a cap_cmim, not one of unit_cmim, unit_rppd}

test if_layout_check-3.5 {an absolute path in a use line fails} -body {
    spaq::if_layout_check::units $sizing_file \
        [edited_mag absolute {\n(use unit_rppd +xr1_dummy_1)(?: \S+)?\n} "\n\\1 [file join $repo cells]\n"]
} -returnCodes error -match glob -result "*line *, unit_rppd is read from the absolute path [file join $repo cells]"

test if_layout_check-3.6 {a unit that kept Magic's own name fails} -body {
    spaq::if_layout_check::units $sizing_file \
        [edited_mag unnamed {\n(use unit_cmim +)xc3_i_p_1\n} "\n\\1unit_cmim_0\n"]
} -returnCodes error -match glob -result {*line *, unit_cmim unit_cmim_0 is not named as a unit of the filter}

test if_layout_check-3.7 {a unit of a stage past the sizing fails} -body {
    spaq::if_layout_check::units $sizing_file \
        [edited_mag stage {\n(use unit_rppd +)xr4_i_p_1_1\n} "\n\\1xr5_i_p_1_1\n"]
} -returnCodes error -match glob -result {*line *, xr5_i_p_1_1 lies in stage 5 of 4}

test if_layout_check-3.8 {a cap placed as an rppd fails} -body {
    spaq::if_layout_check::units $sizing_file \
        [edited_mag kind {\nuse unit_cmim( +xc4_q_p_1)\n} "\nuse unit_rppd\\1\n"]
} -returnCodes error -match glob -result {*line *, xc4_q_p_1 is a unit_rppd, not a unit_cmim}

test if_layout_check-3.9 {a sizing with a stage short fails} -body {
    set file [file join $layout_build edits short_sizing.tcl]
    write_text $file [regsub {(set if_c_units +\{[0-9 ]+) [0-9]+(\})} [read_text $sizing_file] {\1\2}]
    spaq::if_layout_check::units $file $mag_file
} -returnCodes error -match glob -result {*short_sizing.tcl: if_c_units has 3 values for 4 stages}

test if_layout_check-3.10 {an instance name used twice fails} -body {
    set block [lindex [regexp -inline [use_block xc1_i_p_1] [read_text $mag_file]] 0]
    spaq::if_layout_check::units $sizing_file [edited_mag twice [use_block xc1_i_p_1] "&$block"]
} -returnCodes error -match glob -result {*line *, xc1_i_p_1 is used twice}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test if_layout_check-4.1 {a missing .mag fails} -body {
    spaq::if_layout_check::units $sizing_file [file join $layout_build no_such.mag]
} -returnCodes error -match glob -result {layout */no_such.mag not found}

test if_layout_check-4.2 {a .mag without use lines fails} -body {
    spaq::if_layout_check::units $sizing_file [file join $cases layout_no_uses.mag]
} -returnCodes error -match glob -result {*layout_no_uses.mag has no use lines}

test if_layout_check-4.3 {a .mag without its magic header fails} -body {
    spaq::if_layout_check::units $sizing_file [file join $cases layout_garbled.mag]
} -returnCodes error -match glob -result {*layout_garbled.mag is not a Magic layout, its first line is not magic}

test if_layout_check-4.4 {a use line cut short fails} -body {
    spaq::if_layout_check::units $sizing_file [file join $cases layout_truncated_use.mag]
} -returnCodes error -match glob -result {*layout_truncated_use.mag line 9, use line "use unit_cmim" not understood}

test if_layout_check-4.5 {a missing sizing fails} -body {
    spaq::if_layout_check::units [file join $layout_build no_such_sizing.tcl] $mag_file
} -returnCodes error -match glob -result {sizing */no_such_sizing.tcl not found*}

test if_layout_check-4.6 {a missing Magic log fails the command} -body {
    check_layout $layout_build no_such_design
} -match glob -errorOutput {spaq: Magic log */no_such_design/layout/if_polyphase.log not found
} -result 1

test if_layout_check-4.7 {a log that is not Magic's fails} -body {
    spaq::if_layout_check::magic_log [file join $cases layout_no_uses.mag]
} -returnCodes error -match glob -result {*layout_no_uses.mag is not a Magic log}

test if_layout_check-4.8 {a log with a child of bad format fails} -body {
    set file [file join $layout_build edits format_error.log]
    write_text $file "[read_text [file join $layout_dir if_polyphase.log]]File unit_cmim contained format error\n"
    spaq::if_layout_check::magic_log $file
} -returnCodes error -match glob -result {*format_error.log has 1 error lines, first line * "File unit_cmim contained format error"}

cleanupTests

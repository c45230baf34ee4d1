# ==============================================================================
# guard.test   Tests of the guard-ring check
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set guard_build [file join $test_build guard]
file delete -force $guard_build

set quad_mag         [file join $repo cells hbt_quad.mag]
set quad_devices     {xd1 xq1 xq3 xq4 xq2 xd2}
set pair_mag         [file join $repo cells hbt_pair.mag]
set pair_devices     {xd1 xa1 xb1 xb2 xa2 xd2}
set follower_mag     [file join $repo cells emitter_follower.mag]
set follower_devices {xd1 xq1 xq2 xd2}

# Run the command line in this process with its build folder under build/tests
proc guard_main {args} {
    global guard_build
    set saved $spaq::build
    set spaq::build $guard_build
    try {
        return [spaq::main [list check-guard {*}$args]]
    } finally {
        set spaq::build $saved
    }
}

# Check one file with a stand-in for Magic, a shell line
proc with_magic {line {seconds ""}} {
    global quad_mag
    set saved [list $spaq::guard::magic $spaq::guard::magic_seconds]
    set spaq::guard::magic [list sh -c $line]
    if {$seconds ne ""} {
        set spaq::guard::magic_seconds $seconds
    }
    try {
        return [guard_main $quad_mag]
    } finally {
        lassign $saved spaq::guard::magic spaq::guard::magic_seconds
    }
}

# Shell line that prints the given guard lines as Magic would
proc printed {lines} {
    return [join [lmap line $lines {format {echo '%s'} $line}] {; }]
}

# Pass lines of a drawn cell, one per device
proc passing {cell devices} {
    join [lmap device $devices {format \
        {%s %s (npn13G2): pass, closed ptap ring with contacts, 0.540 um from its substrate tie} \
        $cell $device}] \n
}

# Cell that places hbt_quad, read from the given folder
proc wrapper {folder} {
    set lines [list magic "tech ihp-sg13g2" "timestamp 1797983630" "use hbt_quad  x1 $folder" \
        "timestamp 1797983630" "transform 1 0 0 0 1 0" "box -409 -407 3309 452" "<< end >>"]
    return "[join $lines \n]\n"
}

# Facts of a cell for the judge: one device tie and ptap and contact boxes,
# in units of 5 nm, so that the ring space is 108 units
proc facts {tie taps contacts} {
    dict create cell test scale 0.005 devices [list [list xq1 npn13G2 $tie]] \
        taps $taps contacts $contacts
}

# Ring of width 80 with its inner edge the given space around the tie box
proc ring {tie space} {
    lassign $tie x1 y1 x2 y2
    set a [expr {$x1 - $space}]
    set b [expr {$y1 - $space}]
    set c [expr {$x2 + $space}]
    set d [expr {$y2 + $space}]
    list [list [expr {$a - 80}] [expr {$b - 80}] $a [expr {$d + 80}]] \
        [list $c [expr {$b - 80}] [expr {$c + 80}] [expr {$d + 80}]] \
        [list $a [expr {$b - 80}] $c $b] [list $a $d $c [expr {$d + 80}]]
}

set tie {0 0 1000 1000}

# ------------------------------------------------------------------------------
# Drawn cells and faulty copies
# ------------------------------------------------------------------------------

test guard-1.1 {the drawn hbt_quad passes, one line per device in row order} -body {
    guard_main $quad_mag
} -output "[passing hbt_quad $quad_devices]
check-guard: PASS, 6 devices in 1 cell
" -result 0

test guard-1.2 {without a file the project's HBT cells are checked} -body {
    guard_main
} -output "[passing hbt_quad $quad_devices]
[passing hbt_pair $pair_devices]
[passing emitter_follower $follower_devices]
check-guard: PASS, 16 devices in 3 cells
" -result 0

test guard-1.3 {a ring with a gap of one grid step fails} -body {
    guard_main [file join $cases hbt_quad_gap.mag]
} -match glob -output {hbt_quad_gap xd1 (npn13G2): FAIL, the ptap around it is not a closed ring
*check-guard: FAIL, 6 of 6 devices in 1 cell lack a closed ptap ring with contacts at 0.54 um
} -result 1

test guard-1.4 {a ring one grid step too close fails} -body {
    guard_main [file join $cases hbt_quad_close.mag]
} -match glob -output {hbt_quad_close xd1 (npn13G2): FAIL, ptap 0.535 um from its substrate tie, under the kit's 0.54 um
*check-guard: FAIL, 6 of 6 devices*} -result 1

test guard-1.5 {a ring without contacts fails} -body {
    guard_main [file join $cases hbt_quad_nocont.mag]
} -match glob -output {hbt_quad_nocont xd1 (npn13G2): FAIL, its ring has no contacts
*check-guard: FAIL, 6 of 6 devices*} -result 1

test guard-1.6 {a passing cell does not hide a failing one} -body {
    guard_main $quad_mag [file join $cases hbt_quad_gap.mag]
} -match glob -output "*check-guard: FAIL, 6 of 12 devices in 2 cells lack*" -result 1

test guard-1.7 {Magic's scratch cell stays out of the working folder} -body {
    guard_main $quad_mag
    list [file exists guard_scratch.mag] [file exists [file join $repo guard_scratch.mag]]
} -output "*" -match glob -result {0 0}

test guard-1.8 {the drawn hbt_pair passes, one line per device in row order} -body {
    guard_main $pair_mag
} -output "[passing hbt_pair $pair_devices]
check-guard: PASS, 6 devices in 1 cell
" -result 0

test guard-1.9 {a ring of hbt_pair with a gap of one grid step fails} -body {
    guard_main [file join $cases hbt_pair_gap.mag]
} -match glob -output {hbt_pair_gap xd1 (npn13G2): FAIL, the ptap around it is not a closed ring
*check-guard: FAIL, 6 of 6 devices in 1 cell lack a closed ptap ring with contacts at 0.54 um
} -result 1

test guard-1.10 {a ring of hbt_pair one grid step too close fails} -body {
    guard_main [file join $cases hbt_pair_close.mag]
} -match glob -output {hbt_pair_close xd1 (npn13G2): FAIL, ptap 0.535 um from its substrate tie, under the kit's 0.54 um
*check-guard: FAIL, 6 of 6 devices*} -result 1

test guard-1.11 {a ring of hbt_pair without contacts fails} -body {
    guard_main [file join $cases hbt_pair_nocont.mag]
} -match glob -output {hbt_pair_nocont xd1 (npn13G2): FAIL, its ring has no contacts
*check-guard: FAIL, 6 of 6 devices*} -result 1

test guard-1.12 {the drawn emitter_follower passes beside the ties of its sinks} -body {
    guard_main $follower_mag
} -output "[passing emitter_follower $follower_devices]
check-guard: PASS, 4 devices in 1 cell
" -result 0

test guard-1.13 {a ring of emitter_follower with a gap of one grid step fails} -body {
    guard_main [file join $cases emitter_follower_gap.mag]
} -match glob -output {emitter_follower_gap xd1 (npn13G2): FAIL, the ptap around it is not a closed ring
*check-guard: FAIL, 4 of 4 devices in 1 cell lack a closed ptap ring with contacts at 0.54 um
} -result 1

test guard-1.14 {a ring of emitter_follower one grid step too close fails} -body {
    guard_main [file join $cases emitter_follower_close.mag]
} -match glob -output {emitter_follower_close xd1 (npn13G2): FAIL, ptap 0.535 um from its substrate tie, under the kit's 0.54 um
*check-guard: FAIL, 4 of 4 devices*} -result 1

test guard-1.15 {a ring of emitter_follower without contacts fails} -body {
    guard_main [file join $cases emitter_follower_nocont.mag]
} -match glob -output {emitter_follower_nocont xd1 (npn13G2): FAIL, its ring has no contacts
*check-guard: FAIL, 4 of 4 devices*} -result 1

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test guard-2.1 {a missing file fails} -body {
    guard_main [file join $guard_build no_such.mag]
} -match glob -output {*/no_such.mag: FAIL, not found
check-guard: FAIL, 1 of 1 files could not be judged
} -result 1

test guard-2.2 {a cell that Magic reads with a format error fails} -body {
    guard_main [file join $cases hbt_quad_garbled.mag]
} -match glob -output {*hbt_quad_garbled.mag: FAIL, Magic: File hbt_quad_garbled contained format error
check-guard: FAIL, 1 of 1 files could not be judged
} -result 1

test guard-2.3 {a file that is no Magic layout fails} -body {
    guard_main [file join $cases layout_garbled.mag]
} -match glob -output {*layout_garbled.mag: FAIL, not a Magic layout, its first line is not magic
*} -result 1

test guard-2.4 {a cell cut short fails} -body {
    set file [file join $guard_build cut_short.mag]
    write_text $file [string range [read_text $quad_mag] 0 1999]
    guard_main $file
} -match glob -output {*cut_short.mag: FAIL, cut short, its last line is not << end >>
*} -result 1

test guard-2.5 {a cell with no npn13G2 fails} -body {
    guard_main [file join $repo cells unit_rppd.mag]
} -match glob -output {*unit_rppd.mag: FAIL, no npn13G2 in cell unit_rppd
*} -result 1

test guard-2.6 {a cell whose subcell holds the devices fails} -body {
    set file [file join $guard_build wrapper.mag]
    write_text $file [wrapper [file join $repo cells]]
    guard_main $file
} -match glob -output {*wrapper.mag: FAIL, Magic: x1 (hbt_quad) holds an npn13G2; check that cell on its own
*} -result 1

test guard-2.7 {a subcell that Magic cannot read fails} -body {
    set file [file join $guard_build lost.mag]
    write_text $file [wrapper [file join $guard_build nowhere]]
    guard_main $file
} -match glob -output {*lost.mag: FAIL, Magic: File */nowhere/hbt_quad.mag couldn't be read
*} -result 1

test guard-2.8 {npn paint drawn in the cell itself fails} -body {
    set file [file join $guard_build npn_paint.mag]
    write_text $file [string map {"<< psubdiff >>" "<< pbase >>\nrect 0 0 100 100\n<< psubdiff >>"} \
        [read_text $quad_mag]]
    guard_main $file
} -match glob -output {*npn_paint.mag: FAIL, Magic: npn_paint holds npn paint of its own;\
    only the kit's npn13G2 cell is judged
*} -result 1

test guard-2.9 {no PDK_ROOT fails} -setup {
    set saved_pdk $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    guard_main $quad_mag
} -cleanup {
    set ::env(PDK_ROOT) $saved_pdk
} -match glob -output {*hbt_quad.mag: FAIL, PDK_ROOT is not set
*} -result 1

# ------------------------------------------------------------------------------
# Magic missing, crashing or not understood
# ------------------------------------------------------------------------------

test guard-3.1 {a missing Magic fails} -setup {
    set saved_magic $spaq::guard::magic
    set spaq::guard::magic no_such_magic_program
} -body {
    guard_main $quad_mag
} -cleanup {
    set spaq::guard::magic $saved_magic
} -match glob -output {*hbt_quad.mag: FAIL, Magic (no_such_magic_program) not found on PATH
*} -result 1

test guard-3.2 {a crashing Magic fails} -body {
    with_magic {kill -SEGV $$}
} -match glob -output {*hbt_quad.mag: FAIL, Magic crashed (SIGSEGV)*} -result 1

test guard-3.3 {a Magic that exits with an error fails} -body {
    with_magic {echo 'guard: begin x'; exit 3}
} -match glob -output {*hbt_quad.mag: FAIL, Magic exited with status 3*} -result 1

test guard-3.4 {a Magic that hangs fails at its time limit} -body {
    with_magic {sleep 10} 1
} -match glob -output {*hbt_quad.mag: FAIL, Magic took over 1 s
*} -result 1

test guard-3.5 {a guard line that is not understood fails} -body {
    with_magic [printed {{guard: begin x} {guard: cell c} {guard: scale 0.005}
        {guard: device xq1 npn13G2 0 0 10} {guard: done 1 0 0}}]
} -match glob -output {*FAIL, Magic output line 4 "guard: device xq1 npn13G2 0 0 10" not understood
*} -result 1

test guard-3.6 {Magic stopping before its done line fails} -body {
    with_magic [printed {{guard: begin x} {guard: cell c} {guard: scale 0.005}
        {guard: device xq1 npn13G2 0 0 10 10}}]
} -match glob -output {*FAIL, Magic stopped before its done line*} -result 1

test guard-3.7 {counts that differ from the lines fail} -body {
    with_magic [printed {{guard: begin x} {guard: cell c} {guard: scale 0.005}
        {guard: device xq1 npn13G2 0 0 10 10} {guard: done 2 0 0}}]
} -match glob -output {*FAIL, Magic reported 2/0/0 devices, taps and contacts but printed 1/0/0
*} -result 1

test guard-3.8 {an error that Magic's side reports fails} -body {
    with_magic [printed {{guard: begin x} {guard: error the cell was not read}}]
} -match glob -output {*FAIL, Magic: the cell was not read
*} -result 1

test guard-3.9 {an error line of Magic's own fails} -body {
    with_magic [printed {{guard: begin x} {File hbt_quad contained format error} {guard: cell c}
        {guard: scale 0.005} {guard: done 0 0 0}}]
} -match glob -output {*FAIL, Magic: File hbt_quad contained format error
*} -result 1

test guard-3.10 {a box with no area fails} -body {
    with_magic [printed {{guard: begin x} {guard: cell c} {guard: scale 0.005}
        {guard: device xq1 npn13G2 10 0 10 10} {guard: done 1 0 0}}]
} -match glob -output {*FAIL, Magic output "guard: device xq1 npn13G2 10 0 10 10" is no box
*} -result 1

# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

test guard-4.1 {a ring at the ring space passes} -body {
    lindex [spaq::guard::judge [facts $tie [ring $tie 108] {{-158 100 -142 900}}]] 0 2
} -result {}

test guard-4.2 {a ring one unit inside the ring space fails} -body {
    lindex [spaq::guard::judge [facts $tie [ring $tie 107] {{-157 100 -141 900}}]] 0 2
} -result {{ptap 0.535 um from its substrate tie, under the kit's 0.54 um}}

test guard-4.3 {a ring open by one unit at a corner fails} -body {
    set taps [ring $tie 108]
    lset taps 3 0 [expr {[lindex $taps 3 0] + 1}]
    lset taps 0 3 [expr {[lindex $taps 0 3] - 80}]
    lindex [spaq::guard::judge [facts $tie $taps {{-158 100 -142 900}}]] 0 2
} -result {{the ptap around it is not a closed ring}}

test guard-4.4 {a contact on ptap apart from the ring does not count} -body {
    lindex [spaq::guard::judge [facts $tie [ring $tie 108] {{-1000 100 -900 900}}]] 0 2
} -result {{its ring has no contacts}}

test guard-4.5 {a corner of the ring inside the ring space fails} -body {
    lindex [spaq::guard::judge [facts $tie [concat [ring $tie 108] {{1050 1050 1100 1100}}] \
        {{-158 100 -142 900}}]] 0 2
} -result {{ptap 0.354 um from its substrate tie, under the kit's 0.54 um}}

test guard-4.6 {ptap over the substrate tie fails} -body {
    lindex [spaq::guard::judge [facts $tie [concat [ring $tie 108] [list $tie]] \
        {{-158 100 -142 900}}]] 0 2
} -result {{ptap covers its substrate tie} {ptap 0.000 um from its substrate tie, under the kit's 0.54 um}}

test guard-4.7 {a device outside the ring fails} -body {
    set result [spaq::guard::judge [dict create cell test scale 0.005 \
        devices [list [list xq1 npn13G2 $tie] [list xq2 npn13G2 {3000 0 4000 1000}]] \
        taps [ring $tie 108] contacts {{-158 100 -142 900}}]]
    lmap device $result {lindex $device 2}
} -result {{} {{the ptap around it is not a closed ring}}}

test guard-4.8 {no ptap at all fails} -body {
    lindex [spaq::guard::judge [facts $tie {} {}]] 0 2
} -result {{no ptap ring in the cell}}

# ------------------------------------------------------------------------------
# Top cells
# ------------------------------------------------------------------------------

set cells_folder [file join $repo cells]

# Copy of a cell without its ptap ring, the psubdiff and psubdiffcont paint
proc ringless {file} {
    set lines {}
    set kept 1
    foreach line [split [read_text $file] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set kept [expr {$layer ni {psubdiff psubdiffcont}}]
        }
        if {$kept} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Top that places each given cell once at the origin
proc top_of {cells} {
    set lines [list magic "tech ihp-sg13g2" "timestamp 1798015198"]
    foreach cell $cells {
        lappend lines "use $cell  x$cell" "timestamp 1798015198" "transform 1 0 0 0 1 0" "box 0 0 100 100"
    }
    lappend lines "<< end >>"
    return "[join $lines \n]\n"
}

test guard-5.1 {the walk finds each HBT cell below a top once, in the order of its use lines} -body {
    spaq::guard::hbt_cells [file join $cases guard_top_blocks.mag] [list $cells_folder]
} -result [list hbt_quad [file join $cells_folder hbt_quad.mag] \
    emitter_follower [file join $cells_folder emitter_follower.mag] \
    hbt_pair [file join $cells_folder hbt_pair.mag]]

test guard-5.2 {a cell is taken from the top's folder, then from the given folders in their order} -body {
    set first [file join $guard_build walk_first]
    set second [file join $guard_build walk_second]
    write_text [file join $first top.mag] [top_of {hbt_quad hbt_pair unit_rppd}]
    file copy -force $quad_mag [file join $first hbt_quad.mag]
    file mkdir $second
    file copy -force $pair_mag $quad_mag $second
    spaq::guard::hbt_cells [file join $first top.mag] [list $second $cells_folder]
} -result [list hbt_quad [file join $guard_build walk_first hbt_quad.mag] \
    hbt_pair [file join $guard_build walk_second hbt_pair.mag]]

test guard-5.3 {a top that places an npn13G2 itself is one of the HBT cells} -body {
    spaq::guard::hbt_cells $quad_mag {}
} -result [list hbt_quad $quad_mag]

test guard-5.4 {a use line without a cell fails the walk} -body {
    set file [file join $guard_build bare_use.mag]
    write_text $file [string map {"use hbt_quad  xhbt_quad" "use"} [top_of hbt_quad]]
    spaq::guard::hbt_cells $file [list $cells_folder]
} -returnCodes error -match glob -result {*bare_use.mag line 4, use line "use" not understood}

test guard-5.5 {a small top passes and judges exactly its two HBT cells} -body {
    guard_main --top [file join $cases guard_top_small.mag]
} -output "[passing hbt_quad $quad_devices]
[passing emitter_follower $follower_devices]
check-guard of guard_top_small: PASS, 10 devices in 2 cells
" -result 0

test guard-5.6 {a top that places a copy of hbt_quad without its ring fails} -body {
    set folder [file join $guard_build ringless]
    write_text [file join $folder hbt_quad.mag] [ringless $quad_mag]
    guard_main --top [file join $cases guard_top_small.mag] $folder $cells_folder
} -output "[join [lmap device $quad_devices {
    format {hbt_quad %s (npn13G2): FAIL, no ptap ring in the cell} $device}] \n]
[passing emitter_follower $follower_devices]
check-guard of guard_top_small: FAIL, 6 of 10 devices in 2 cells lack a closed ptap ring with contacts at 0.54 um
" -result 1

test guard-5.7 {a top that names a missing cell fails} -body {
    guard_main --top [file join $cases guard_top_lost.mag]
} -output "check-guard of guard_top_lost: FAIL, cell lo_buffer of guard_top_lost not found in $cases or $cells_folder
" -result 1

test guard-5.8 {a top with no HBT cell below it fails} -body {
    guard_main --top [file join $cases guard_top_plain.mag]
} -output "check-guard of guard_top_plain: FAIL, no npn13G2 in guard_top_plain or the cells below it
" -result 1

test guard-5.9 {a missing top fails} -body {
    guard_main --top [file join $guard_build no_such_top.mag]
} -output "check-guard of no_such_top: FAIL, [file join $guard_build no_such_top.mag] not found
" -result 1

test guard-5.10 {a cell below the top that is no Magic layout fails} -body {
    set file [file join $guard_build garbled_top.mag]
    write_text $file [top_of {hbt_quad layout_garbled}]
    guard_main --top $file $cases $cells_folder
} -output "check-guard of garbled_top: FAIL, [file join $cases layout_garbled.mag] not a Magic layout,\
    its first line is not magic
" -result 1

test guard-5.11 {--top without a file prints the usage and fails} -body {
    guard_main --top
} -match glob -errorOutput {usage: spaq COMMAND*} -result 1

cleanupTests

# ==============================================================================
# guard.tcl   Guard-ring check of the HBT cells
# ==============================================================================

namespace eval spaq::guard {
    # HBT cells and leaf-cell folder of the project, relative to its root
    variable cells       {cells/hbt_quad.mag cells/hbt_pair.mag cells/emitter_follower.mag}
    variable cell_folder cells

    # Devices of the kit, placed from its GDS and not from a .mag
    variable device_pattern {^npn13G2[LV]?$}

    # Space from a ring's Activ to a device's own substrate tie: pSD.b
    # (0.31 um) between the device's pSD, which encloses its tie by npnG2.c
    # (0.20 um), and the ring's, which Magic draws pSD.c1 (0.03 um) around it
    variable ring_space_um 0.54

    variable magic         {magic}
    variable magic_seconds 300
    variable kit_library   {ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds}
    variable magicrc       {ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc}

    # Lines of Magic's own that mean the cell was not read as written
    variable magic_errors {
        {couldn't be read}
        {format error}
        {has technology}
        {malformed}
        {unrecognized}
        {bad line}
        {^Error}
    }
}

proc spaq::guard::fail {message} {
    return -code error -errorcode {SPAQ GUARD} $message
}

# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

# A .mag file that Magic could take for a cell: readable, with its magic
# header and its end line
proc spaq::guard::readable {file} {
    if {![file isfile $file]} {
        fail "not found"
    }
    if {![file readable $file]} {
        fail "not readable"
    }
    set text [spaq::read_text $file layout {SPAQ GUARD}]
    set lines [split [string trimright $text] \n]
    if {[lindex $lines 0] ne "magic"} {
        fail "not a Magic layout, its first line is not magic"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        fail "cut short, its last line is not << end >>"
    }
    return $text
}

# Run check_guard_magic.tcl on one file and return Magic's output. A missing
# Magic, a crash or a time-out is an error.
proc spaq::guard::run_magic {file} {
    variable magic
    variable magic_seconds
    variable kit_library
    variable magicrc
    variable device_pattern
    set pdk [file normalize [spaq::pdk_root]]
    set kit [file join $pdk {*}$kit_library]
    set rc [file join $pdk {*}$magicrc]
    foreach {what path} [list "kit library" $kit "Magic rc file" $rc] {
        if {![file readable $path]} {
            fail "$what $path not found"
        }
    }
    if {[auto_execok [lindex $magic 0]] eq ""} {
        fail "Magic ([lindex $magic 0]) not found on PATH"
    }
    set scratch [file join [spaq::build_dir] guard scratch_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set script [file join $spaq::here check_guard_magic.tcl]
    try {
        set status [catch {
            exec env GUARD_FILE=[file normalize $file] GUARD_KIT=$kit GUARD_SCRATCH=$scratch \
                GUARD_DEVICES=$device_pattern \
                timeout $magic_seconds {*}$magic -dnull -noconsole -rcfile $rc $script \
                < /dev/null 2>@1
        } output options]
    } finally {
        file delete -force $scratch
    }
    if {$status != 0} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                if {[lindex $code 2] == 124} {
                    fail "Magic took over $magic_seconds s"
                }
                fail "Magic exited with status [lindex $code 2]: [last_lines $output]"
            }
            CHILDKILLED {
                fail "Magic crashed ([lindex $code 2]): [last_lines $output]"
            }
            default {
                fail "Magic could not be run: $output"
            }
        }
    }
    return $output
}

proc spaq::guard::last_lines {output} {
    return [join [lrange [split [string trim $output] \n] end-2 end] " | "]
}

# ------------------------------------------------------------------------------
# Magic's report
# ------------------------------------------------------------------------------

# Facts of Magic's "guard:" lines as a dict: cell, scale (um per unit),
# devices {name cell box}, taps {box}, contacts {box}. Every guard line must be
# understood, and Magic's own error lines after the kit library is read fail.
proc spaq::guard::parse {output} {
    variable magic_errors
    set integer {(-?\d+)}
    set box_pattern "$integer $integer $integer $integer"
    set facts [dict create cell "" scale "" devices {} taps {} contacts {}]
    set begun 0
    set done ""
    set number 0
    foreach line [split $output \n] {
        incr number
        if {![regexp {^guard:(.*)$} $line -> rest]} {
            if {$begun && $done eq ""} {
                foreach pattern $magic_errors {
                    if {[regexp $pattern $line]} {
                        fail "Magic: [string trim $line]"
                    }
                }
            }
            continue
        }
        if {$done ne ""} {
            fail "Magic output line $number \"$line\" follows its done line"
        }
        if {[regexp {^ begin (.+)$} $rest]} {
            set begun 1
        } elseif {[regexp {^ error (.*)$} $rest -> message]} {
            fail "Magic: $message"
        } elseif {!$begun} {
            fail "Magic output line $number \"$line\" comes before its begin line"
        } elseif {[regexp {^ cell (\S+)$} $rest -> cell]} {
            dict set facts cell $cell
        } elseif {[regexp {^ scale (\S+)$} $rest -> scale] && [string is double -strict $scale] && $scale > 0} {
            dict set facts scale $scale
        } elseif {[regexp "^ device (\\S+) (\\S+) $box_pattern\$" $rest -> name cell x1 y1 x2 y2]} {
            dict lappend facts devices [list $name $cell [valid_box $line $x1 $y1 $x2 $y2]]
        } elseif {[regexp "^ (tap|contact) $box_pattern\$" $rest -> kind x1 y1 x2 y2]} {
            dict lappend facts ${kind}s [valid_box $line $x1 $y1 $x2 $y2]
        } elseif {[regexp {^ done (\d+) (\d+) (\d+)$} $rest -> devices taps contacts]} {
            set done [list $devices $taps $contacts]
        } else {
            fail "Magic output line $number \"$line\" not understood"
        }
    }
    if {!$begun} {
        fail "Magic printed no begin line: [last_lines $output]"
    }
    if {$done eq ""} {
        fail "Magic stopped before its done line: [last_lines $output]"
    }
    foreach key {cell scale} {
        if {[dict get $facts $key] eq ""} {
            fail "Magic printed no $key line"
        }
    }
    set counted [list [llength [dict get $facts devices]] [llength [dict get $facts taps]] \
        [llength [dict get $facts contacts]]]
    if {$counted ne $done} {
        fail "Magic reported [join $done /] devices, taps and contacts but printed [join $counted /]"
    }
    return $facts
}

proc spaq::guard::valid_box {line x1 y1 x2 y2} {
    if {$x1 >= $x2 || $y1 >= $y2} {
        fail "Magic output \"$line\" is no box"
    }
    return [list $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Squared distance between two boxes, in units squared
proc spaq::guard::distance2 {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

# Judge each device of a cell. The space around a device's tie is flooded on
# a grid cut at every box edge; the flood must not reach the border, the
# ptap that stops it must hold a contact, and no ptap may come within the
# ring space of the tie. Returns {name cell reasons distance_um} per device.
proc spaq::guard::judge {facts} {
    variable ring_space_um
    set scale [dict get $facts scale]
    set limit [expr {round($ring_space_um / $scale)}]
    set taps [dict get $facts taps]
    set contacts [dict get $facts contacts]
    set material [concat $taps $contacts]
    set devices [lsort -integer -index {2 0} [lsort -integer -index {2 1} [dict get $facts devices]]]

    # Grid
    set xs {}
    set ys {}
    foreach box [concat $material [lmap device $devices {lindex $device 2}]] {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set covered [dict create]
    set contact_cells {}
    foreach box $material kind [concat [lrepeat [llength $taps] tap] [lrepeat [llength $contacts] contact]] {
        lassign [grid_span $xs $ys $box] i1 j1 i2 j2
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set covered $i,$j 1
            }
        }
        if {$kind eq "contact"} {
            lappend contact_cells $i1,$j1
        }
    }

    set results {}
    foreach device $devices {
        lassign $device name cell tie
        set reasons {}
        set nearest ""
        foreach box $material {
            set d2 [distance2 $tie $box]
            if {$nearest eq "" || $d2 < $nearest} {
                set nearest $d2
            }
        }
        set distance_um [expr {$nearest eq "" ? "" : sqrt($nearest) * $scale}]

        if {[llength $material] == 0} {
            lappend reasons "no ptap ring in the cell"
        } else {
            # Flood of the space around the tie
            lassign [grid_span $xs $ys $tie] i1 j1 i2 j2
            set queue {}
            set flooded [dict create]
            for {set i $i1} {$i < $i2} {incr i} {
                for {set j $j1} {$j < $j2} {incr j} {
                    if {![dict exists $covered $i,$j]} {
                        dict set flooded $i,$j 1
                        lappend queue $i $j
                    }
                }
            }
            set open 0
            set walls [dict create]
            while {[llength $queue] > 0} {
                set queue [lassign $queue i j]
                if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
                    set open 1
                    break
                }
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set key [expr {$i + $di}],[expr {$j + $dj}]
                    if {[dict exists $covered $key]} {
                        dict set walls $key 1
                    } elseif {![dict exists $flooded $key]} {
                        dict set flooded $key 1
                        lappend queue [expr {$i + $di}] [expr {$j + $dj}]
                    }
                }
            }
            if {$open} {
                lappend reasons "the ptap around it is not a closed ring"
            } elseif {[dict size $flooded] == 0} {
                lappend reasons "ptap covers its substrate tie"
            } else {
                # The ring is the ptap joined to the walls of the flood
                set ring $walls
                set queue [join [lmap key [dict keys $walls] {split $key ,}]]
                while {[llength $queue] > 0} {
                    set queue [lassign $queue i j]
                    foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                        set key [expr {$i + $di}],[expr {$j + $dj}]
                        if {[dict exists $covered $key] && ![dict exists $ring $key]} {
                            dict set ring $key 1
                            lappend queue [expr {$i + $di}] [expr {$j + $dj}]
                        }
                    }
                }
                set held 0
                foreach key $contact_cells {
                    if {[dict exists $ring $key]} {
                        incr held
                    }
                }
                if {$held == 0} {
                    lappend reasons "its ring has no contacts"
                }
            }
            if {$nearest < $limit * $limit} {
                lappend reasons [format "ptap %.3f um from its substrate tie, under the kit's %.2f um" \
                    $distance_um $ring_space_um]
            }
        }
        lappend results [list $name $cell $reasons $distance_um]
    }
    return $results
}

# Index range i1 j1 i2 j2 of the grid cells that a box covers
proc spaq::guard::grid_span {xs ys box} {
    lassign $box x1 y1 x2 y2
    return [list [lsearch -exact -integer -sorted $xs $x1] [lsearch -exact -integer -sorted $ys $y1] \
        [lsearch -exact -integer -sorted $xs $x2] [lsearch -exact -integer -sorted $ys $y2]]
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

# Cells of the hierarchy below a top, the top included, whose own .mag places
# a device of the kit, as a dict of cell and file in the order of a
# depth-first walk. Each cell is looked up in the top's folder and then in the
# given folders. The folder that a use line names is not followed, so that a
# copy in a given folder stands in for the cell that the layout places.
proc spaq::guard::hbt_cells {top folders} {
    set cell [file rootname [file tail $top]]
    set folders [list [file dirname $top] {*}$folders]
    set found [dict create]
    set visited [dict create $cell 1]
    walk $cell $top $folders visited found
    if {[dict size $found] == 0} {
        fail "no npn13G2 in $cell or the cells below it"
    }
    return $found
}

# One cell of the walk, then the cells that it places
proc spaq::guard::walk {cell file folders visited_name found_name} {
    variable device_pattern
    upvar 1 $visited_name visited $found_name found
    try {
        set text [readable $file]
    } trap {SPAQ GUARD} {message} {
        fail "$file $message"
    }

    # Use lines
    set children {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^use(\s|$)} $line]} {
            continue
        }
        if {![regexp {^use\s+(\S+)} $line -> child]} {
            fail "$file line $number, use line \"$line\" not understood"
        }
        if {[regexp $device_pattern $child]} {
            dict set found $cell $file
        } elseif {$child ni $children} {
            lappend children $child
        }
    }

    foreach child $children {
        if {[dict exists $visited $child]} {
            continue
        }
        dict set visited $child 1
        set child_file ""
        foreach folder $folders {
            if {[file exists [file join $folder $child.mag]]} {
                set child_file [file join $folder $child.mag]
                break
            }
        }
        if {$child_file eq ""} {
            fail "cell $child of $cell not found in [either $folders]"
        }
        walk $child $child_file $folders visited found
    }
}

# Items as "a", "a or b", "a, b or c"
proc spaq::guard::either {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] or [lindex $items end]"
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

# Check each file, or the project's HBT cells. Returns a dict: lines, one per
# device or unjudged file and a last verdict line, and passed.
proc spaq::guard::check {{files {}}} {
    variable cells
    if {[llength $files] == 0} {
        set files [lmap cell $cells {file join $spaq::root $cell}]
        set shown $cells
    } else {
        set shown $files
    }
    return [verdict check-guard $files $shown]
}

# Check every HBT cell below a top, its cells looked up in the top's folder
# and then in the given folders or the project's cells
proc spaq::guard::check_top {top {folders {}}} {
    variable cell_folder
    if {[llength $folders] == 0} {
        set folders [list [file join $spaq::root $cell_folder]]
    }
    set title "check-guard of [file rootname [file tail $top]]"
    try {
        set found [hbt_cells $top $folders]
    } trap {SPAQ} {message} {
        return [dict create lines [list "$title: FAIL, $message"] passed 0]
    }
    return [verdict $title [dict values $found] [dict values $found]]
}

# Judge each file and end with a verdict line that begins with the title
proc spaq::guard::verdict {title files shown} {
    variable ring_space_um

    set lines {}
    set devices 0
    set bad_devices 0
    set judged 0
    set bad_files 0
    foreach file $files name $shown {
        try {
            readable $file
            set facts [parse [run_magic $file]]
            if {[llength [dict get $facts devices]] == 0} {
                fail "no npn13G2 in cell [dict get $facts cell]"
            }
        } trap {SPAQ} {message} {
            lappend lines "$name: FAIL, $message"
            incr bad_files
            continue
        }
        incr judged
        foreach result [judge $facts] {
            lassign $result device cell reasons distance_um
            incr devices
            if {[llength $reasons] == 0} {
                lappend lines [format "%s %s (%s): pass, closed ptap ring with contacts, %.3f um from its substrate tie" \
                    [dict get $facts cell] $device $cell $distance_um]
            } else {
                incr bad_devices
                lappend lines "[dict get $facts cell] $device ($cell): FAIL, [join $reasons {; }]"
            }
        }
    }

    set cell_word [expr {$judged == 1 ? "cell" : "cells"}]
    if {$bad_devices == 0 && $bad_files == 0} {
        lappend lines "$title: PASS, $devices devices in $judged $cell_word"
        return [dict create lines $lines passed 1]
    }
    set parts {}
    if {$bad_devices > 0} {
        lappend parts [format "%d of %d devices in %d %s lack a closed ptap ring with contacts at %.2f um" \
            $bad_devices $devices $judged $cell_word $ring_space_um]
    }
    if {$bad_files > 0} {
        lappend parts "$bad_files of [llength $files] files could not be judged"
    }
    lappend lines "$title: FAIL, [join $parts {, }]"
    return [dict create lines $lines passed 0]
}

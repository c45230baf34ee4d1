# ==============================================================================
# check_guard_magic.tcl   Magic side of spaq check-guard
# ==============================================================================
#
# Run by spaq/guard.tcl in Magic's batch mode, with the cell in GUARD_FILE,
# the kit's primitive library in GUARD_KIT, a scratch folder in GUARD_SCRATCH
# and the pattern of the kit's device cells in GUARD_DEVICES. Magic reads the
# cell and prints what it found on lines that start with "guard:", in
# internal units. The judging is done in guard.tcl.

set tap_types      {psubdiff ptapdiff hvpsubdiff hvptapdiff}
set contact_types  {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
set npn_types      {pbase pbasec nemitterc gemitterc hvnemitterc}

# Magic's orientations as the matrix a b d e of x' = a x + b y, y' = d x + e y
set orientations {
    0    {1 0 0 1}    90   {0 1 -1 0}    180  {-1 0 0 -1}   270  {0 -1 1 0}
    0h   {-1 0 0 1}   90h  {0 -1 -1 0}   180h {1 0 0 -1}    270h {0 1 1 0}
}

proc report {args} {
    puts stdout "guard: [join $args]"
    flush stdout
}

proc transformed {matrix box} {
    lassign $matrix a b d e
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y}]
        lappend ys [expr {$d * $x + $e * $y}]
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# First device cell below a cell definition, or ""
proc nested_device {definition} {
    foreach child [cellname list children $definition] {
        if {[regexp $::device_pattern $child]} {
            return $child
        }
        set nested [nested_device $child]
        if {$nested ne ""} {
            return $nested
        }
    }
    return ""
}

# Paint of the given types in the loaded cell's own plane, as the box of the
# selection or "" when there is none
proc own_paint {types} {
    select top cell
    unexpand
    select clear
    select area [join $types ,]
    if {[lindex [what -listall] 0] eq ""} {
        return ""
    }
    return [select bbox]
}

# Rectangles of the selection, read back from the cell file that 'select
# save' writes. Their bounding box must equal the selection's, which also
# checks the scale.
proc selected_rects {scratch types selected} {
    set path [file join $scratch guard_scratch]
    select save $path
    set channel [open $path.mag r]
    set lines [split [read $channel] \n]
    close $channel

    lassign [tech lambda] lambda_a lambda_b
    set scale_a 1
    set scale_b 1
    set type ""
    set rects {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> scale_a scale_b]} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$type in $types} {
                set factor [expr {double($scale_a) * $lambda_b / ($scale_b * $lambda_a)}]
                set box {}
                foreach value [list $x1 $y1 $x2 $y2] {
                    set internal [expr {$value * $factor}]
                    if {$internal != round($internal)} {
                        error "scratch cell value $value is off the internal grid"
                    }
                    lappend box [expr {round($internal)}]
                }
                lappend rects $type $box
            }
            continue
        }
        if {[regexp {^tri } $line] && $type in $types} {
            error "$type has a slanted edge; only Manhattan rings are judged"
        }
    }

    set found [list]
    foreach {type box} $rects {
        lassign $box x1 y1 x2 y2
        if {[llength $found] == 0} {
            set found $box
        } else {
            lassign $found fx1 fy1 fx2 fy2
            set found [list [expr {min($x1, $fx1)}] [expr {min($y1, $fy1)}] \
                [expr {max($x2, $fx2)}] [expr {max($y2, $fy2)}]]
        }
    }
    if {$found ne $selected} {
        error "the ring's rectangles span {$found}, Magic's selection {$selected}"
    }
    return $rects
}

if {[catch {
    set file           $env(GUARD_FILE)
    set scratch        $env(GUARD_SCRATCH)
    set device_pattern $env(GUARD_DEVICES)

    gds readonly true
    gds read $env(GUARD_KIT)
    report begin $file
    load $file

    # Magic reads subcells only when they are expanded
    select top cell
    expand
    set name [cellname list self]
    report cell $name
    units internal
    report scale [cif scale out]

    # Devices and their own substrate ties
    select top cell
    set instances {}
    foreach instance [instance list children] {
        if {[catch {instance list celldef $instance} definition] || $definition eq ""} {
            continue
        }
        lappend instances $instance $definition
    }
    set ties [dict create]
    foreach {instance definition} $instances {
        if {![regexp $device_pattern $definition] || [dict exists $ties $definition]} {
            continue
        }
        load $definition
        select top cell
        set outline [box values]
        set tie [own_paint [concat $tap_types $contact_types]]
        if {$tie eq ""} {
            set tie $outline
        }
        dict set ties $definition [list $outline $tie]
        load $name
    }
    load $name
    set count 0
    foreach {instance definition} $instances {
        if {![regexp $device_pattern $definition]} {
            set nested [nested_device $definition]
            if {$nested ne ""} {
                error "$instance ($definition) holds an $nested; check that cell on its own"
            }
            continue
        }
        set orientation [instance list orientation $instance]
        if {![dict exists $orientations $orientation]} {
            error "$instance has the orientation $orientation, which is not understood"
        }
        set matrix [dict get $orientations $orientation]
        lassign [dict get $ties $definition] outline tie
        select cell $instance
        lassign [box values] px1 py1
        lassign [transformed $matrix $outline] ox1 oy1
        lassign [transformed $matrix $tie] tx1 ty1 tx2 ty2
        set dx [expr {$px1 - $ox1}]
        set dy [expr {$py1 - $oy1}]
        report device $instance $definition [expr {$tx1 + $dx}] [expr {$ty1 + $dy}] \
            [expr {$tx2 + $dx}] [expr {$ty2 + $dy}]
        incr count
    }

    # npn drawn in the cell itself
    if {[own_paint $npn_types] ne ""} {
        error "$name holds npn paint of its own; only the kit's npn13G2 cell is judged"
    }

    # Ring paint of the cell itself
    set rects {}
    set selected [own_paint [concat $tap_types $contact_types]]
    if {$selected ne ""} {
        set rects [selected_rects $scratch [concat $tap_types $contact_types] $selected]
    }
    set taps 0
    set contacts 0
    foreach {type box} $rects {
        if {$type in $contact_types} {
            report contact {*}$box
            incr contacts
        } else {
            report tap {*}$box
            incr taps
        }
    }
    report done $count $taps $contacts
} message]} {
    report error [string map {\n " "} $message]
}
quit -noprompt

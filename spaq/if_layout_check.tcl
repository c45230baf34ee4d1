# ==============================================================================
# if_layout_check.tcl   Unit counts and Magic log of the tiled filter
# ==============================================================================

namespace eval spaq::if_layout_check {
    variable phases {i_p q_p i_n q_n}
    variable cells  {c unit_cmim r unit_rppd}
    variable kinds  {c cap_cmim r rppd}

    # Magic goes on after a child it cannot read and saves the filter
    # without it, so these lines of its log fail the layout.
    variable log_errors {
        {couldn't be read$}
        {contained format error$}
        {^There isn't a selected subcell}
        {^Error parsing}
    }
}

proc spaq::if_layout_check::fail {message} {
    return -code error -errorcode {SPAQ LAYOUT} $message
}

proc spaq::if_layout_check::read_file {file what} {
    if {[file isdirectory $file]} {
        fail "$what $file not found"
    }
    return [spaq::read_text $file $what {SPAQ LAYOUT}]
}

# ------------------------------------------------------------------------------
# Magic log
# ------------------------------------------------------------------------------

proc spaq::if_layout_check::magic_log {file} {
    variable log_errors
    set text [read_file $file "Magic log"]
    if {![regexp -line {^Magic \d+\.\d+ revision} $text]} {
        fail "$file is not a Magic log"
    }
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach pattern $log_errors {
            if {[regexp $pattern $line]} {
                lappend found "line $number \"$line\""
                break
            }
        }
    }
    if {[llength $found] > 0} {
        fail "Magic did not place every cell, $file has [llength $found] error lines,\
            first [lindex $found 0]"
    }
}

# ------------------------------------------------------------------------------
# Use lines
# ------------------------------------------------------------------------------

# Use lines of a .mag as line number, cell, instance name and path
proc spaq::if_layout_check::uses {file} {
    variable cells
    set text [read_file $file layout]
    if {[lindex [split $text \n] 0] ne "magic"} {
        fail "$file is not a Magic layout, its first line is not magic"
    }
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^use\s} $line]} {
            continue
        }
        if {![regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$} $line -> cell name path]} {
            fail "$file line $number, use line \"$line\" not understood"
        }
        if {$cell ni [dict values $cells]} {
            fail "$file line $number, $name is a $cell, not one of [join [dict values $cells] {, }]"
        }
        if {$path ne "" && [file pathtype $path] ne "relative"} {
            fail "$file line $number, $cell is read from the absolute path $path"
        }
        lappend result $number $cell $name $path
    }
    if {[llength $result] == 0} {
        fail "$file has no use lines"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------

# Active units of each stage and kind in the .mag against the sizing, dummies
# counted alongside. Returns the table, and raises it as the error when a
# count differs.
proc spaq::if_layout_check::units {sizing_file mag_file} {
    variable phases
    variable cells
    variable kinds
    set sizing [spaq::sizing_file::load $sizing_file]

    # Expected counts
    set stages [dict get $sizing if_stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        fail "$sizing_file: if_stages $stages is not a positive integer"
    }
    foreach key {if_c_units if_r_series if_r_parallel} {
        set values [dict get $sizing $key]
        if {[llength $values] != $stages} {
            fail "$sizing_file: $key has [llength $values] values for $stages stages"
        }
        foreach value $values {
            if {![string is integer -strict $value] || $value < 1} {
                fail "$sizing_file: $key value $value is not a positive integer"
            }
        }
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set index [expr {$stage - 1}]
        set expected(c,$stage) [expr {4 * [lindex [dict get $sizing if_c_units] $index]}]
        set expected(r,$stage) [expr {4 * [lindex [dict get $sizing if_r_series] $index]
            * [lindex [dict get $sizing if_r_parallel] $index]}]
        foreach kind {c r} {
            set found($kind,$stage) 0
            set dummies($kind,$stage) 0
        }
    }

    # Found counts
    set cap_pattern [format {^xc([1-9][0-9]*)_(?:%s)_[0-9]+$} [join $phases |]]
    set rppd_pattern [format {^xr([1-9][0-9]*)_(?:%s)_[0-9]+_[0-9]+$} [join $phases |]]
    set names [dict create]
    foreach {number cell name path} [uses $mag_file] {
        if {[dict exists $names $name]} {
            fail "$mag_file line $number, $name is used twice"
        }
        dict set names $name $number
        if {[regexp {^x([cr])([1-9][0-9]*)_dummy_[0-9]+$} $name -> kind stage]} {
            set count dummies
        } elseif {[regexp $cap_pattern $name -> stage]} {
            set kind c
            set count found
        } elseif {[regexp $rppd_pattern $name -> stage]} {
            set kind r
            set count found
        } else {
            fail "$mag_file line $number, $cell $name is not named as a unit of the filter"
        }
        if {$cell ne [dict get $cells $kind]} {
            fail "$mag_file line $number, $name is a $cell, not a [dict get $cells $kind]"
        }
        if {$stage > $stages} {
            fail "$mag_file line $number, $name lies in stage $stage of $stages"
        }
        incr ${count}($kind,$stage)
    }

    # Table
    set lines [list "units of $mag_file against $sizing_file" \
        [format "%-6s %-9s %9s %7s %8s" stage kind expected found dummies]]
    set wrong {}
    set active 0
    set spare 0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        foreach kind {c r} {
            set name [dict get $kinds $kind]
            lappend lines [format "%-6d %-9s %9d %7d %8d" $stage $name \
                $expected($kind,$stage) $found($kind,$stage) $dummies($kind,$stage)]
            incr active $found($kind,$stage)
            incr spare $dummies($kind,$stage)
            if {$found($kind,$stage) != $expected($kind,$stage)} {
                lappend wrong "stage $stage $name $found($kind,$stage) of $expected($kind,$stage)"
            }
        }
    }
    if {[llength $wrong] > 0} {
        lappend lines "layout FAIL, [join $wrong {, }]"
        fail [join $lines \n]
    }
    lappend lines "layout PASS, $active active units as sized and $spare dummies"
    return $lines
}

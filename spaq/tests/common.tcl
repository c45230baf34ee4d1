# ==============================================================================
# common.tcl   Shared set-up of the Spaq tcltest files
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*

set test_dir   [file dirname [file normalize [info script]]]
set repo       [file dirname [file dirname $test_dir]]
set cases      [file join $repo tests cases]
set test_build [file join $repo build tests]

if {[namespace which spaq::main] eq ""} {
    source [file join $repo spaq spaq.tcl]
}

# ------------------------------------------------------------------------------
# Shared results
# ------------------------------------------------------------------------------

# Unit values and sizing of the reference design, computed once per run
proc reference_units {} {
    global repo
    if {![info exists ::reference_units]} {
        set ::reference_units [spaq::units::values \
            [file join $repo signoff downconverter.limits.toml] [spaq::pdk_root]]
    }
    return $::reference_units
}

proc reference_sizing {} {
    global repo
    if {![info exists ::reference_sizing]} {
        set design [spaq::design::parse [file join $repo designs reference.tcl]]
        set ::reference_sizing [spaq::if_sizing::size $design [reference_units]]
    }
    return $::reference_sizing
}

# Reference sizing without its wiring estimate
proc reference_unwired {} {
    return [dict remove [reference_sizing] if_wiring]
}

# Device tables of the three corners, characterised once per run
proc reference_tables {} {
    global test_build
    if {![info exists ::reference_tables]} {
        set ::reference_tables [spaq::devices::characterise [dict get [reference_units] corners] \
            [file join $test_build devices]]
    }
    return $::reference_tables
}

# The reference design as make generates it, read back from its sizing.tcl
proc reference_generated {} {
    global repo
    if {![info exists ::reference_generated]} {
        set ::reference_generated [spaq::sizing_file::load [file join $repo build reference sizing.tcl]]
    }
    return $::reference_generated
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# Fresh run folder under build/tests with the kit's .spiceinit
proc run_folder {name} {
    global test_build
    set folder [file join $test_build $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [spaq::pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    return $folder
}

# Run ngspice in batch on a deck in its run folder. A missing ngspice, an
# error line or a failed run is an error, so the test fails.
proc run_ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    write_text [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1
        } output]
    } finally {
        cd $here
    }
    write_text [file join $folder deck.log] $output
    if {$status != 0} {
        error "ngspice failed in $folder: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported \"$line\" in $folder"
        }
    }
    return $output
}

# Lines "name = number" of an ngspice output as a dict. A line of that form
# whose value is not a number is an error.
proc figures {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9()\[\].]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice printed \"$line\", not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc figure {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    return [dict get $values $name]
}

# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc within_ratio {value expected ratio} {
    return [expr {abs($value / $expected - 1.0) <= $ratio}]
}

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# A case that the design or the code is known to miss. It runs on every
# pass and prints its outcome, and all.tcl lists it apart from the counts,
# so that it neither fails the suite nor drops out of sight.
proc listed_miss {name description script expected} {
    set status [catch {uplevel 1 $script} result]
    if {$status == 0 && $result eq $expected} {
        set outcome "now holds"
    } else {
        set outcome "missed, got \"$result\", expected \"$expected\""
    }
    lappend ::listed_misses "$name ($description): $outcome"
    puts "listed miss $name: $outcome"
}

# ------------------------------------------------------------------------------
# Tiling scripts
# ------------------------------------------------------------------------------

# Instances of the written script as "cell prefix" -> count, the prefix
# being the instance name without its number
proc leaves {script} {
    set result [dict create]
    set lines [split $script \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp {^getcell (\S+)} [lindex $lines $i] -> cell]} {
            set name [lindex [lindex $lines [expr {$i + 1}]] 1]
            regsub {_[0-9]+$} $name {} prefix
            dict incr result "$cell $prefix"
        }
    }
    return [lsort -stride 2 $result]
}

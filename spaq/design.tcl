# ==============================================================================
# design.tcl   Design point reader and checks
# ==============================================================================

namespace eval spaq::design {
    # Name          Kind
    variable inputs {
        lo_hz       positive
        if_band_hz  band
        rf_stages   stages
        lo_stages   stages
        if_stages   stages
        vdd         positive
        current_ma  positive
        gain_db     number
        iip3_dbm    number
        rc_spread   spread
    }
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

# Text of a file; a missing one fails with "WHAT FILE not found"
proc spaq::read_text {file what errorcode} {
    if {![file readable $file]} {
        return -code error -errorcode $errorcode "$what $file not found"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Restricted reading
# ------------------------------------------------------------------------------

# Evaluate a file of set commands in a safe interpreter with every command
# but set hidden, and return its variables as a dict
proc spaq::design::evaluate {file} {
    set script [spaq::read_text $file "design point" {SPAQ DESIGN}]

    set child [interp create -safe]
    try {
        foreach command [$child eval {info commands}] {
            if {$command ne "set"} {
                interp hide $child $command
            }
        }
        foreach name [interp invokehidden $child info vars] {
            interp invokehidden $child unset $name
        }
        if {[catch {$child eval $script} message]} {
            fail "$file: $message"
        }
        set values [dict create]
        foreach name [lsort [interp invokehidden $child info vars]] {
            if {[interp invokehidden $child array exists $name]} {
                fail "$file: $name is an array, not a value"
            }
            dict set values $name [$child eval [list set $name]]
        }
    } finally {
        interp delete $child
    }
    return $values
}

proc spaq::design::fail {message} {
    return -code error -errorcode {SPAQ DESIGN} $message
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc spaq::design::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc spaq::design::check_number {file name value} {
    if {![is_number $value]} {
        fail "$file: $name is \"$value\", not a number"
    }
    return [expr {double($value)}]
}

proc spaq::design::check {file name kind value} {
    switch -- $kind {
        number {
            return [check_number $file $name $value]
        }
        positive {
            set number [check_number $file $name $value]
            if {$number <= 0} {
                fail "$file: $name is $value, not above 0"
            }
            return $number
        }
        spread {
            set number [check_number $file $name $value]
            if {$number < 0 || $number >= 1} {
                fail "$file: $name is $value, outside 0 to below 1"
            }
            return $number
        }
        stages {
            if {[is_number $value] && [scan $value %g] < 1} {
                fail "$file: $name is $value, below 1"
            }
            if {![regexp {^\+?[0-9]+$} $value]} {
                fail "$file: $name is \"$value\", not a whole number"
            }
            scan $value %d count
            return $count
        }
        band {
            if {[catch {llength $value} count] || $count != 2} {
                fail "$file: $name is \"$value\", not two band edges"
            }
            set edges {}
            foreach edge $value {
                set number [check_number $file $name $edge]
                if {$number <= 0} {
                    fail "$file: $name edge $edge is not above 0"
                }
                lappend edges $number
            }
            lassign $edges lower_hz upper_hz
            if {$upper_hz <= $lower_hz} {
                fail "$file: $name is \"$value\", upper edge [lindex $value 1]\
                    is not above lower edge [lindex $value 0]"
            }
            return $edges
        }
    }
    error "unknown input kind $kind"
}

# Read and check a design point. Returns a dict of name, file and every input.
proc spaq::design::parse {file} {
    variable inputs
    set values [evaluate $file]

    dict for {name value} $values {
        if {![dict exists $inputs $name]} {
            fail "$file: unknown name $name"
        }
    }
    set design [dict create name [file rootname [file tail $file]] file $file]
    dict for {name kind} $inputs {
        if {![dict exists $values $name]} {
            fail "$file: missing value $name"
        }
        dict set design $name [check $file $name $kind [dict get $values $name]]
    }
    return $design
}

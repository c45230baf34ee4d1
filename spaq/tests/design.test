# ==============================================================================
# design.test   Tests of the design point reader
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Message of a design point that must fail, or "passed" if it reads
proc design_error {case} {
    global cases
    if {[catch {spaq::design::parse [file join $cases $case.tcl]} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "SPAQ"} {
            return "crashed: $message"
        }
        return [string map [list [file join $cases $case.tcl] $case] $message]
    }
    return passed
}

# ------------------------------------------------------------------------------
# Normal reading
# ------------------------------------------------------------------------------

test design-1.1 {reference design point reads with its ten values} -body {
    set design [spaq::design::parse [file join $repo designs reference.tcl]]
    list [dict get $design name] [dict get $design lo_hz] [dict get $design if_band_hz] \
        [dict get $design if_stages] [dict get $design rc_spread] [dict size $design]
} -result {reference 5170000000.0 {15000000.0 45000000.0} 4 0.21 12}

test design-1.2 {a stage count of 1 is the lowest allowed} -body {
    dict get [spaq::design::parse [file join $cases stages_one.tcl]] if_stages
} -result 1

test design-1.3 {an RC spread of 0 is the lowest allowed} -body {
    dict get [spaq::design::parse [file join $cases spread_zero.tcl]] rc_spread
} -result 0.0

# ------------------------------------------------------------------------------
# Design points that must stop
# ------------------------------------------------------------------------------

test design-2.1 {unknown name} -body {
    design_error unknown_name
} -result {unknown_name: unknown name lo_power}

test design-2.2 {missing value} -body {
    design_error missing_value
} -result {missing_value: missing value rc_spread}

test design-2.3 {band edges upper first} -body {
    design_error band_descending
} -result {band_descending: if_band_hz is "45e6 15e6", upper edge 15e6 is not above lower edge 45e6}

test design-2.4 {band edges equal, just past the limit} -body {
    design_error band_equal
} -result {band_equal: if_band_hz is "45e6 45e6", upper edge 45e6 is not above lower edge 45e6}

test design-2.5 {band with one edge} -body {
    design_error band_one_edge
} -result {band_one_edge: if_band_hz is "15e6", not two band edges}

test design-2.6 {stage count below 1} -body {
    design_error stages_zero
} -result {stages_zero: if_stages is 0, below 1}

test design-2.7 {stage count not a whole number} -body {
    design_error stages_fraction
} -result {stages_fraction: rf_stages is "2.0", not a whole number}

test design-2.8 {value with a unit} -body {
    design_error non_numeric
} -result {non_numeric: vdd is "3.3V", not a number}

test design-2.9 {value with an SI suffix} -body {
    design_error si_suffix
} -result {si_suffix: lo_hz is "5.17G", not a number}

test design-2.10 {LO frequency of 0, just past the limit} -body {
    design_error lo_zero
} -result {lo_zero: lo_hz is 0, not above 0}

test design-2.11 {RC spread just below 0} -body {
    design_error spread_negative
} -result {spread_negative: rc_spread is -0.01, outside 0 to below 1}

test design-2.12 {RC spread of 1, just past the limit} -body {
    design_error spread_one
} -result {spread_one: rc_spread is 1, outside 0 to below 1}

test design-2.13 {a design point cannot run a command} -body {
    design_error command
} -result {command: invalid command name "exec"}

test design-2.14 {a design point cannot compute a value} -body {
    design_error substitution
} -result {substitution: invalid command name "expr"}

test design-2.15 {a missing design point file fails} -body {
    design_error no_such_design
} -result {design point no_such_design not found}

test design-2.16 {current budget of 0, just past the limit} -body {
    design_error current_zero
} -result {current_zero: current_ma is 0, not above 0}

test design-2.17 {supply below 0} -body {
    design_error vdd_negative
} -result {vdd_negative: vdd is -3.3, not above 0}

test design-2.18 {band edge at 0 Hz, just past the limit} -body {
    design_error band_zero
} -result {band_zero: if_band_hz edge 0 is not above 0}

test design-2.19 {RF stage count below 0 is below 1, not a fraction} -body {
    design_error rf_stages_negative
} -result {rf_stages_negative: rf_stages is -1, below 1}

test design-2.20 {RF stage count of 0, just past the limit} -body {
    design_error rf_stages_zero
} -result {rf_stages_zero: rf_stages is 0, below 1}

test design-2.21 {LO stage count below 0} -body {
    design_error lo_stages_negative
} -result {lo_stages_negative: lo_stages is -1, below 1}

test design-2.22 {LO stage count of 0, just past the limit} -body {
    design_error lo_stages_zero
} -result {lo_stages_zero: lo_stages is 0, below 1}

test design-2.23 {IF stage count below 0} -body {
    design_error if_stages_negative
} -result {if_stages_negative: if_stages is -1, below 1}

test design-2.24 {stage count of two and a half is not a whole number} -body {
    design_error stages_half
} -result {stages_half: rf_stages is "2.5", not a whole number}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Every bad design point stops with exit code 1, a message naming the value
# and nothing under build
test design-3.1 {spaq generate stops on each bad design point and writes nothing} -body {
    set build [spaq::build_dir]
    set results {}
    foreach case {unknown_name missing_value band_descending band_equal band_one_edge
                  stages_zero stages_fraction non_numeric si_suffix lo_zero
                  spread_negative spread_one command substitution current_zero
                  vdd_negative band_zero rf_stages_negative rf_stages_zero lo_stages_negative
                  lo_stages_zero if_stages_negative stages_half} {
        set before [lsort [glob -nocomplain -directory $build -types hidden *]]
        set status [catch {
            exec tclsh [file join $repo spaq spaq.tcl] generate [file join $cases $case.tcl]
        } output options]
        set code [lindex [dict get $options -errorcode] 2]
        set after [lsort [glob -nocomplain -directory $build -types hidden *]]
        if {$code ne "1" || ![string match "spaq: *$case.tcl: *" $output]
                || [file exists [file join $build $case]] || $before ne $after} {
            lappend results "$case: exit $code, \"$output\""
        }
    }
    set results
} -result {}

cleanupTests

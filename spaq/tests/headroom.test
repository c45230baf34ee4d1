# ==============================================================================
# headroom.test   Tests of the node levels and Vce of the downconverter
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc corner_point {corner {options {}}} {
    spaq::headroom::levels [reference_generated] [dict get [reference_tables] $corner] \
        [dict get [reference_units] corners $corner rppd_ohm] 3.3 $options
}

# Operating point of the whole schematic at a corner, through the supply
# bench without its transient. edit is applied to the netlist text.
proc schematic_op {name corner {edit {}}} {
    global repo
    set folder [run_folder headroom_$name]
    set netlist [read_text [file join $repo build reference reference.spice]]
    if {$edit ne ""} {
        set netlist [{*}$edit $netlist]
    }
    write_text [file join $folder reference.spice] $netlist
    set design [spaq::design::parse [file join $repo designs reference.tcl]]
    spaq::benches::write_supply [reference_generated] $design reference [file join $folder bench.sp] 0
    set corner_values [dict get [reference_units] corners $corner]
    set lines [list "supply operating point at $corner" \
        ".lib cornerMOShv.lib mos_[dict get $corner_values mos]" \
        ".lib cornerHBT.lib hbt_[dict get $corner_values hbt]" \
        ".lib cornerRES.lib res_[dict get $corner_values res]" \
        ".lib cornerCAP.lib cap_[dict get $corner_values cap]" \
        ".temp [dict get $corner_values temp_c]" \
        ".include reference.spice"]
    set bench [lrange [split [read_text [file join $folder bench.sp]] \n] 1 end]
    set deck [string map {"{vdd}" 3.3} [join [concat $lines $bench] \n]]
    return [figures [run_ngspice $folder $deck]]
}

# First buffers with their collectors on vdd
proc without_collector_resistor {netlist} {
    regsub -all -line {^(xfb_[iq] \S+ \S+) fbc_[iq]_p fbc_[iq]_n } $netlist {\1 vdd vdd } netlist
    return $netlist
}

# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

test headroom-1.1 {a function without a root in its range fails} -body {
    spaq::headroom::bisect {expr 1.0 +} 0.0 1.0 "a test node"
} -returnCodes error -result {no operating point of a test node between 0 and 1 V}

# Rising and falling functions, each with its root just past high and
# just under low. Only a root past high is the supply's.
test headroom-1.8 {a root just past a high end below vdd names the supply, one under low does not} -body {
    lmap function {{expr -1.001 +} {expr 1.001 -} {expr 0.001 +} {expr -0.001 -}} {
        catch {spaq::headroom::bisect $function 0.0 1.0 "a test node" 3.3} message
        set message
    }
} -result {{the supply vdd of 3.3 V leaves no operating point of a test node between 0 and 1 V}\
{the supply vdd of 3.3 V leaves no operating point of a test node between 0 and 1 V}\
{no operating point of a test node between 0 and 1 V}\
{no operating point of a test node between 0 and 1 V}}

test headroom-1.9 {a root just inside a high end below vdd is solved} -body {
    within [spaq::headroom::bisect {expr 0.999 -} 0.0 1.0 "a test node" 3.3] 0.999 1e-9
} -result 1

test headroom-1.2 {a missing count fails} -body {
    spaq::headroom::count {mult_tail_units 12} bias_ref_units
} -returnCodes error -result {sizing has no bias_ref_units}

test headroom-1.3 {a count of zero fails} -body {
    spaq::headroom::count {bias_ref_units 0} bias_ref_units
} -returnCodes error -result {sizing gives bias_ref_units as "0", not a count of one or more}

test headroom-1.4 {a garbled count fails} -body {
    spaq::headroom::count {bias_ref_units 3x} bias_ref_units
} -returnCodes error -result {sizing gives bias_ref_units as "3x", not a count of one or more}

test headroom-1.6 {no degeneration is zero ohm, and one unit in parallel is the unit} -body {
    list [spaq::headroom::degeneration_ohm {mult_deg_parallel 0} 584.0] \
        [spaq::headroom::degeneration_ohm {mult_deg_parallel 1} 584.0]
} -result {0.0 584.0}

test headroom-1.7 {a negative degeneration count fails} -body {
    spaq::headroom::degeneration_ohm {mult_deg_parallel -1} 584.0
} -returnCodes error -result {sizing gives mult_deg_parallel as "-1", not a count of zero or more}

test headroom-1.5 {the levels reproduce the Vce rows of sizing.tcl} -body {
    set sizing [reference_generated]
    set result {}
    foreach corner {typical slow_hot fast_cold} index {0 1 2} {
        set point [corner_point $corner]
        foreach group {lo_quad rf_pair first_buffer output_buffer} {
            lappend result [within [dict get $point vce $group] \
                [lindex [dict get $sizing vce_${group}_v] $index] 1e-4]
        }
    }
    lsort -unique $result
} -result 1

# ------------------------------------------------------------------------------
# Window and margin
# ------------------------------------------------------------------------------

proc window_point {vce margin} {
    return [dict create vce $vce margin_v $margin]
}

test headroom-2.1 {a Vce just over 1.5 V fails} -body {
    spaq::headroom::failures typical [window_point {lo_quad 1.501 rf_pair 0.8} 0.3]
} -result {{LO quad Vce 1.501 V at typical, outside 0.5 to 1.5 V}}

test headroom-2.2 {a Vce just under 0.5 V fails} -body {
    spaq::headroom::failures slow_hot [window_point {lo_quad 1.2 rf_pair 0.499} 0.3]
} -result {{RF pair Vce 0.499 V at slow_hot, outside 0.5 to 1.5 V}}

test headroom-2.3 {a tail margin just under 0.2 V fails} -body {
    spaq::headroom::failures fast_cold [window_point {lo_quad 1.2} 0.199]
} -result {{tail source margin 0.199 V at fast_cold, under 0.2 V}}

test headroom-2.4 {values just inside the window pass} -body {
    spaq::headroom::failures typical [window_point {lo_quad 1.499 rf_pair 0.501} 0.201]
} -result {}

test headroom-2.5 {extremes of unequal values, in both orders} -body {
    list [spaq::headroom::extremes [window_point {lo_quad 1.3 rf_pair 0.7} 0.3]] \
        [spaq::headroom::extremes [window_point {rf_pair 0.7 lo_quad 1.3} 0.3]]
} -result {{{lo_quad 1.3} {rf_pair 0.7}} {{lo_quad 1.3} {rf_pair 0.7}}}

# ------------------------------------------------------------------------------
# Review cases R4 and R5
# ------------------------------------------------------------------------------

# R4: the shared load's drop plus one Vbe puts the first buffer near the
# window's top at fast_cold, and the collector resistor takes it down
test headroom-3.1 {first buffer at fast_cold within 1.5 V with its collector resistor} -body {
    expr {[dict get [corner_point fast_cold] vce first_buffer] <= 1.5}
} -result 1

listed_miss headroom-3.2 {R4, without its collector resistor the first buffer exceeds 1.6 V at fast_cold} {
    expr {[dict get [corner_point fast_cold {collector_resistor 0}] vce first_buffer] > 1.6}
} 1

listed_miss headroom-3.7 {without its collector resistor the first buffer leaves the 1.5 V window at fast_cold} {
    expr {[dict get [corner_point fast_cold {collector_resistor 0}] vce first_buffer] > 1.5}
} 1

test headroom-3.3 {first buffer Vce at fast_cold against an ngspice operating point} -body {
    set figures [schematic_op r4 fast_cold]
    within [figure $figures vce_first_buffer_v] [dict get [corner_point fast_cold] vce first_buffer] 0.01
} -result 1

test headroom-3.4 {first buffer Vce without its resistor against an ngspice operating point} -body {
    set figures [schematic_op r4_open fast_cold without_collector_resistor]
    within [figure $figures vce_first_buffer_v] \
        [dict get [corner_point fast_cold {collector_resistor 0}] vce first_buffer] 0.01
} -result 1

# R5: the LO common mode from vdd through the replica keeps the quad's Vce
# at slow_hot inside the window
test headroom-3.5 {LO quad Vce at slow_hot inside the window and against an ngspice operating point} -body {
    set solved [dict get [corner_point slow_hot] vce lo_quad]
    set figures [schematic_op r5 slow_hot]
    list [expr {$solved >= 0.5 && $solved <= 1.5}] [within [figure $figures vce_lo_quad_v] $solved 0.01]
} -result {1 1}

test headroom-3.6 {supply current at slow_hot against an ngspice operating point} -body {
    set figures [schematic_op r5 slow_hot]
    within_ratio [figure $figures idd_op_ma] [expr {[dict get [corner_point slow_hot] currents idd] * 1e3}] 0.01
} -result 1

test headroom-3.8 {every group's Vce at slow_hot against an ngspice operating point within 10 mV} -body {
    set figures [schematic_op r5 slow_hot]
    set point [corner_point slow_hot]
    lmap group {lo_quad rf_pair first_buffer output_buffer lo_follower rf_diode} {
        within [figure $figures vce_${group}_v] [dict get $point vce $group] 0.01
    }
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Supply too low for the levels
# ------------------------------------------------------------------------------

# The reference's bias strings sized again for a supply of vdd
proc biased_levels {vdd} {
    set sizing [reference_generated]
    set table [dict get [reference_tables] typical]
    set unit_ohm [dict get [reference_units] corners typical rppd_ohm]
    set sizing [dict merge $sizing [spaq::bias_sizing::bias_network $sizing $table $unit_ohm $vdd]]
    spaq::headroom::levels $sizing $table $unit_ohm $vdd
}

test headroom-4.1 {a 1.2 V supply under the RF common mode names vdd and its value} -body {
    biased_levels 1.2
} -returnCodes error -result {the supply vdd of 1.2 V leaves no operating point of the RF common mode between 0.5 and 1.15 V}

test headroom-4.2 {a 1.5 V supply under the multiplier tail names vdd and its value} -body {
    biased_levels 1.5
} -returnCodes error -result {the supply vdd of 1.5 V leaves no operating point of the multiplier tail between 0.05 and 0.5 V}

test headroom-4.3 {spaq generate of the vdd 1.2 case names the design file, vdd and 1.2 V and writes nothing} -body {
    set status [catch {
        exec tclsh [file join $repo spaq spaq.tcl] generate [file join $cases vdd_low.tcl]
    } output options]
    list [lindex [dict get $options -errorcode] 2] $output [file exists [file join [spaq::build_dir] vdd_low]]
} -result {1 {spaq: tests/cases/vdd_low.tcl: the supply vdd of 1.2 V leaves no operating point of the RF common mode between 0.5 and 1.15 V} 0}

cleanupTests

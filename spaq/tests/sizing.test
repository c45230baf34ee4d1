# ==============================================================================
# sizing.test   Tests of the IF pole placement and snapping
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set band {15e6 45e6}

# ------------------------------------------------------------------------------
# Ideal filter
# ------------------------------------------------------------------------------

test sizing-1.1 {product formula of one pole} -body {
    list [format %.4f [spaq::sizing::product_irr_db {20e6} 10e6]] \
         [format %.4f [spaq::sizing::product_irr_db {20e6} 30e6]]
} -result {9.5424 13.9794}

test sizing-1.2 {product formula does not depend on the order of the poles} -body {
    expr {[spaq::sizing::product_irr_db {12e6 50e6 21e6} 33e6]
          == [spaq::sizing::product_irr_db {50e6 21e6 12e6} 33e6]}
} -result 1

test sizing-1.3 {poles of the plan keep 51 dB from 0.79 to 1.21} -body {
    format %.1f [spaq::sizing::ideal_floor_db {12.6e6 20.4e6 33.0e6 53.5e6} $band 0.21]
} -result 51.0

test sizing-1.4 {the floor is the lowest of the three RC scales} -body {
    set poles {12.6e6 20.4e6 33.0e6 53.5e6}
    set spread [spaq::sizing::ideal_floor_db $poles $band 0.21]
    set scales {}
    foreach scale {0.79 1.0 1.21} {
        set lowest Inf
        foreach frequency [spaq::polyphase::linear_points 121 {*}$band] {
            set value [spaq::sizing::product_irr_db $poles [expr {$frequency * $scale}]]
            set lowest [expr {min($lowest, $value)}]
        }
        lappend scales $lowest
    }
    expr {abs($spread - min(0.0 + [lindex $scales 0], [lindex $scales 1], [lindex $scales 2])) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Pole placement
# ------------------------------------------------------------------------------

test sizing-2.1 {geometric placement across the widened band} -body {
    lmap pole [spaq::sizing::place_poles $band 4 0.21] {format %.3f [expr {$pole / 1e6}]}
} -result {11.850 19.701 32.752 54.450}

test sizing-2.2 {one stage sits at the geometric centre} -body {
    format %.4g [spaq::sizing::place_poles $band 1 0.21]
} -result 2.54e+07

test sizing-2.3 {the search raises the floor above the plan's 51 dB} -body {
    set start [spaq::sizing::place_poles $band 4 0.21]
    set refined [spaq::sizing::refine_poles $start $band 0.21]
    list [expr {[spaq::sizing::ideal_floor_db $start $band 0.21] < 50.0}] \
         [expr {[spaq::sizing::ideal_floor_db $refined $band 0.21] > 52.0}]
} -result {1 1}

test sizing-2.4 {the search gives the same poles from both ends} -body {
    set start [spaq::sizing::place_poles $band 4 0.21]
    set low [spaq::sizing::refine_poles $start $band 0.21 low]
    set high [spaq::sizing::refine_poles [lreverse $start] $band 0.21 high]
    list [expr {$low eq $high}] [llength $low]
} -result {1 4}

test sizing-2.5 {the sizing is the same from both ends} -body {
    set design [spaq::design::parse [file join $repo designs reference.tcl]]
    set high [spaq::sizing::size $design [reference_units] high]
    expr {$high eq [reference_sizing]}
} -result 1

# ------------------------------------------------------------------------------
# Snapping
# ------------------------------------------------------------------------------

test sizing-3.1 {strings stay within 24 units} -body {
    set choices [spaq::sizing::string_choices]
    set largest 0
    foreach choice $choices {
        lassign $choice series parallel
        set largest [expr {max($largest, $series * $parallel)}]
    }
    list $largest [expr {{24 1} in $choices}] [expr {{1 24} in $choices}] \
        [expr {{5 5} in $choices}]
} -result {24 1 1 0}

test sizing-3.2 {nearest string to a target} -body {
    list [spaq::sizing::snap_resistor 1000.0 583.834] \
         [spaq::sizing::snap_resistor 1430.0 583.834] \
         [spaq::sizing::snap_resistor 583.834 583.834]
} -result {{5 3} {5 2} {1 1}}

test sizing-3.3 {past the largest string the target is clipped to 24 in series} -body {
    list [spaq::sizing::snap_resistor 20000.0 583.834] [spaq::sizing::snap_resistor 10.0 583.834]
} -result {{24 1} {1 24}}

test sizing-3.4 {a tie goes to the fewer units in either order of the choices} -body {
    # 2/1 and 8/4 are equal, and 1 and 4 lie equally far from 2 on a log scale
    list [spaq::sizing::snap_resistor 2.0 1.0 {{8 4} {2 1}}] \
         [spaq::sizing::snap_resistor 2.0 1.0 {{2 1} {8 4}}] \
         [spaq::sizing::snap_resistor 2.0 1.0 {{4 1} {1 1}}] \
         [spaq::sizing::snap_resistor 2.0 1.0 {{1 1} {4 1}}]
} -result {{2 1} {2 1} {1 1} {1 1}}

test sizing-3.5 {unequal distances pick the nearer in either order} -body {
    list [spaq::sizing::snap_resistor 2.9 1.0 {{2 1} {3 1}}] \
         [spaq::sizing::snap_resistor 2.9 1.0 {{3 1} {2 1}}]
} -result {{3 1} {3 1}}

test sizing-3.6 {capacitors round to whole units, at least one} -body {
    list [spaq::sizing::snap_capacitor 1.49e-12 1e-12] [spaq::sizing::snap_capacitor 1.51e-12 1e-12] \
         [spaq::sizing::snap_capacitor 0.2e-12 1e-12]
} -result {1 2 1}

# ------------------------------------------------------------------------------
# Reference sizing
# ------------------------------------------------------------------------------

test sizing-4.1 {reference stages} -body {
    set sizing [reference_sizing]
    list [dict get $sizing if_c_units] [dict get $sizing if_r_series] \
        [dict get $sizing if_r_parallel] \
        [lmap pole [dict get $sizing if_pole_hz] {format %.2f [expr {$pole / 1e6}]}]
} -result {{21 9 4 2} {5 5 7 9} {3 2 2 2} {12.91 20.09 32.28 50.21}}

test sizing-4.2 {poles are recomputed from the snapped values} -body {
    set sizing [reference_sizing]
    set result {}
    foreach r [dict get $sizing if_r_ohm] c [dict get $sizing if_c_f] pole [dict get $sizing if_pole_hz] {
        lappend result [within_ratio [expr {1.0 / (2 * acos(-1) * $r * $c)}] $pole 1e-12]
    }
    set result
} -result {1 1 1 1}

test sizing-4.3 {source and load of the filter} -body {
    set sizing [reference_sizing]
    list [format %.1f [dict get $sizing if_src_ohm]] [format %.0f [dict get $sizing if_load_ohm]] \
        [dict get $sizing if_load_f]
} -result {67.6 107432 100e-15}

test sizing-4.4 {predicted image rejection per corner} -body {
    lmap value [dict get [reference_sizing] if_irr_pred_db] {format %.1f $value}
} -result {53.2 51.1 53.3}

# ------------------------------------------------------------------------------
# sizing.tcl
# ------------------------------------------------------------------------------

test sizing-5.1 {sizing.tcl holds the agreed names and reads back} -body {
    set file [file join $test_build sizing_file sizing.tcl]
    file mkdir [file dirname $file]
    spaq::sizing::write [reference_sizing] reference $file
    set values [spaq::sizing::load $file]
    list [lsort [dict keys $values]] [dict get $values if_c_units] \
        [llength [dict get $values if_pole_hz]] [llength [dict get $values rc_scale]] \
        [string match "*generated by spaq generate*" [read_text $file]]
} -result {{if_band_hz if_c_f if_c_units if_irr_pred_db if_load_f if_load_ohm if_pole_hz if_r_ohm if_r_parallel if_r_series if_src_ohm if_stages rc_scale unit_cmim_f unit_rppd_ohm} {21 9 4 2} 4 3 1}

test sizing-5.2 {a sizing.tcl without a name fails} -body {
    set file [file join $test_build sizing_file short.tcl]
    write_text $file "set if_stages 4\n"
    spaq::sizing::load $file
} -returnCodes error -match glob -result {*short.tcl has no unit_rppd_ohm}

test sizing-5.3 {a missing sizing.tcl fails} -body {
    spaq::sizing::load [file join $test_build sizing_file none.tcl]
} -returnCodes error -match glob -result {sizing */none.tcl not found, run spaq generate first}

cleanupTests

# ==============================================================================
# if_sizing.test   Tests of the IF pole placement and snapping
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set band {15e6 45e6}

# ------------------------------------------------------------------------------
# Ideal filter
# ------------------------------------------------------------------------------

test if_sizing-1.1 {product formula of one pole} -body {
    list [format %.4f [spaq::if_sizing::product_irr_db {20e6} 10e6]] \
         [format %.4f [spaq::if_sizing::product_irr_db {20e6} 30e6]]
} -result {9.5424 13.9794}

test if_sizing-1.2 {product formula does not depend on the order of the poles} -body {
    expr {[spaq::if_sizing::product_irr_db {12e6 50e6 21e6} 33e6]
          == [spaq::if_sizing::product_irr_db {50e6 21e6 12e6} 33e6]}
} -result 1

test if_sizing-1.3 {poles of the plan keep 51 dB from 0.79 to 1.21} -body {
    format %.1f [spaq::if_sizing::ideal_floor_db {12.6e6 20.4e6 33.0e6 53.5e6} $band 0.21]
} -result 51.0

test if_sizing-1.4 {the floor is the lowest of the three RC scales} -body {
    set poles {12.6e6 20.4e6 33.0e6 53.5e6}
    set spread [spaq::if_sizing::ideal_floor_db $poles $band 0.21]
    set scales {}
    foreach scale {0.79 1.0 1.21} {
        set lowest Inf
        foreach frequency [spaq::polyphase::linear_points 121 {*}$band] {
            set value [spaq::if_sizing::product_irr_db $poles [expr {$frequency * $scale}]]
            set lowest [expr {min($lowest, $value)}]
        }
        lappend scales $lowest
    }
    expr {abs($spread - min(0.0 + [lindex $scales 0], [lindex $scales 1], [lindex $scales 2])) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Pole placement
# ------------------------------------------------------------------------------

test if_sizing-2.1 {geometric placement across the widened band} -body {
    lmap pole [spaq::if_sizing::place_poles $band 4 0.21] {format %.3f [expr {$pole / 1e6}]}
} -result {11.850 19.701 32.752 54.450}

test if_sizing-2.2 {one stage sits at the geometric centre} -body {
    format %.4g [spaq::if_sizing::place_poles $band 1 0.21]
} -result 2.54e+07

test if_sizing-2.3 {the search raises the floor above the plan's 51 dB} -body {
    set start [spaq::if_sizing::place_poles $band 4 0.21]
    set refined [spaq::if_sizing::refine_poles $start $band 0.21]
    list [expr {[spaq::if_sizing::ideal_floor_db $start $band 0.21] < 50.0}] \
         [expr {[spaq::if_sizing::ideal_floor_db $refined $band 0.21] > 52.0}]
} -result {1 1}

test if_sizing-2.4 {the search gives the same poles from both ends} -body {
    set start [spaq::if_sizing::place_poles $band 4 0.21]
    set low [spaq::if_sizing::refine_poles $start $band 0.21 low]
    set high [spaq::if_sizing::refine_poles [lreverse $start] $band 0.21 high]
    list [expr {$low eq $high}] [llength $low]
} -result {1 4}

test if_sizing-2.5 {the sizing is the same from both ends} -body {
    set design [spaq::design::parse [file join $repo designs reference.tcl]]
    set high [spaq::if_sizing::size $design [reference_units] high]
    expr {$high eq [reference_sizing]}
} -result 1

# ------------------------------------------------------------------------------
# Snapping
# ------------------------------------------------------------------------------

test if_sizing-3.1 {strings stay within 48 units} -body {
    set choices [spaq::if_sizing::string_choices]
    set largest 0
    foreach choice $choices {
        lassign $choice series parallel
        set largest [expr {max($largest, $series * $parallel)}]
    }
    list $largest [expr {{48 1} in $choices}] [expr {{1 48} in $choices}] \
        [expr {{6 8} in $choices}] [expr {{7 7} in $choices}]
} -result {48 1 1 1 0}

# A pole of 1/(2 pi) Hz asks for an RC product of 1, so that units of
# 1 ohm and 1 F make the counts and strings easy to follow
set unit_pole_hz [expr {1.0 / (2.0 * acos(-1))}]

test if_sizing-3.2 {within the window the count nearest the nominal wins, then the fewest units} -body {
    list [spaq::if_sizing::snap_stage $unit_pole_hz 4 1.0 1.0 0.0 0.0] \
         [spaq::if_sizing::snap_stage $unit_pole_hz 4 1.0 1.0 0.0 0.0 0 {{2 8} {1 4} {1 2}}] \
         [spaq::if_sizing::snap_stage $unit_pole_hz 4 1.0 1.0 0.0 0.0 0 {{1 2} {1 4} {2 8}}]
} -result {{4 1 4} {4 1 4} {4 1 4}}

test if_sizing-3.3 {with nothing in the window the least RC error wins} -body {
    list [spaq::if_sizing::snap_stage $unit_pole_hz 1 1.0 1.0 0.0 0.0 0 {{2 1} {3 1}}] \
         [spaq::if_sizing::snap_stage $unit_pole_hz 1 1.0 1.0 0.0 0.0 0 {{3 1} {2 1}}]
} -result {{1 2 1} {1 2 1}}

test if_sizing-3.4 {a tie goes to the fewer units in either order of the choices} -body {
    # 2/1 and 8/4 of 0.5 ohm units both give 1 ohm
    list [spaq::if_sizing::snap_stage $unit_pole_hz 1 0.5 1.0 0.0 0.0 0 {{8 4} {2 1}}] \
         [spaq::if_sizing::snap_stage $unit_pole_hz 1 0.5 1.0 0.0 0.0 0 {{2 1} {8 4}}]
} -result {{1 2 1} {1 2 1}}

test if_sizing-3.5 {unequal errors outside the window pick the smaller in either order} -body {
    set unit_ohm [expr {1.0 / 2.9}]
    list [spaq::if_sizing::snap_stage $unit_pole_hz 1 $unit_ohm 1.0 0.0 0.0 0 {{2 1} {3 1}}] \
         [spaq::if_sizing::snap_stage $unit_pole_hz 1 $unit_ohm 1.0 0.0 0.0 0 {{3 1} {2 1}}]
} -result {{1 3 1} {1 3 1}}

test if_sizing-3.7 {the wiring of one string and the capacitance across the branch count} -body {
    # Units of 0.5 F: bare, two units and one string give RC 1. With 0.25 F
    # across and 1/3 ohm on the string, one unit and one string do.
    set wire_ohm [expr {1.0 / 3.0}]
    list [spaq::if_sizing::snap_stage $unit_pole_hz 1 1.0 0.5 0.0 0.0 0 {{1 1} {1 2}}] \
         [spaq::if_sizing::snap_stage $unit_pole_hz 1 1.0 0.5 0.25 $wire_ohm 0 {{1 1} {1 2}}]
} -result {{2 1 1} {1 1 1}}

test if_sizing-3.8 {parallel strings can be held, and a stage with no string fails} -body {
    list [spaq::if_sizing::snap_stage $unit_pole_hz 4 1.0 1.0 0.0 0.0 2] \
         [catch {spaq::if_sizing::snap_stage $unit_pole_hz 4 1.0 1.0 0.0 0.0 99} message] $message
} -match glob -result {{2 1 2} 1 {no string of * choices serves a pole of *}}

test if_sizing-3.6 {capacitors round to whole units, at least one} -body {
    list [spaq::if_sizing::snap_capacitor 1.49e-12 1e-12] [spaq::if_sizing::snap_capacitor 1.51e-12 1e-12] \
         [spaq::if_sizing::snap_capacitor 0.2e-12 1e-12]
} -result {1 2 1}

# ------------------------------------------------------------------------------
# Reference sizing
# ------------------------------------------------------------------------------

test if_sizing-4.1 {reference stages} -body {
    set sizing [reference_sizing]
    list [dict get $sizing if_c_units] [dict get $sizing if_r_series] \
        [dict get $sizing if_r_parallel] \
        [lmap pole [dict get $sizing if_pole_hz] {format %.2f [expr {$pole / 1e6}]}]
} -result {{20 8 3 2} {7 11 9 13} {4 4 2 3} {12.55 20.03 32.61 50.90}}

test if_sizing-4.2 {poles are recomputed from the snapped values and the wiring} -body {
    set sizing [reference_sizing]
    set wiring [dict get $sizing if_wiring]
    set result {}
    set s 1
    foreach r [dict get $sizing if_r_ohm] c [dict get $sizing if_c_f] pole [dict get $sizing if_pole_hz] {
        set wire_ohm 0.0
        set across_f 0.0
        foreach k {0 1 2 3} {
            set wire_ohm [expr {$wire_ohm + [dict get $wiring series_ohm $s $k] / 4.0}]
            set across_f [expr {$across_f + [dict get $wiring across_f $s $k] / 4.0}]
        }
        lappend result [within_ratio [expr {1.0 / (2 * acos(-1) * ($r + $wire_ohm) * ($c + $across_f))}] \
            $pole 1e-12]
        incr s
    }
    set result
} -result {1 1 1 1}

test if_sizing-4.3 {source and load of the filter} -body {
    set sizing [reference_sizing]
    list [format %.1f [dict get $sizing if_src_ohm]] [format %.0f [dict get $sizing if_load_ohm]] \
        [dict get $sizing if_load_f]
} -result {67.6 107432 100e-15}

test if_sizing-4.4 {predicted image rejection per corner} -body {
    lmap value [dict get [reference_sizing] if_irr_pred_db] {format %.1f $value}
} -result {51.9 52.0 51.9}

# ------------------------------------------------------------------------------
# Layout-aware sizing
# ------------------------------------------------------------------------------

# Sizing of the low band case, computed once per run
proc low_band_sizing {} {
    global cases
    if {![info exists ::low_band_sizing]} {
        set design [spaq::design::parse [file join $cases low_band.tcl]]
        set ::low_band_sizing [spaq::if_sizing::size $design [reference_units]]
    }
    return $::low_band_sizing
}

test if_sizing-6.1 {snapped poles with wiring lie within 2 percent of the searched poles} -body {
    set sizing [reference_sizing]
    lmap pole [dict get $sizing if_pole_hz] target [dict get $sizing if_ideal_pole_hz] {
        expr {abs($target / $pole - 1.0) <= 0.02}
    }
} -result {1 1 1 1}

test if_sizing-6.2 {MIM area with dummies of the reference lies under its share} -body {
    set sizing [reference_sizing]
    expr {[dict get $sizing if_mim_um2] <= $spaq::if_sizing::mim_share_um2}
} -result 1

test if_sizing-6.3 {the MIM share lies within the chip's limit of rule MIM.gR} -body {
    list [expr {$spaq::if_sizing::mim_share_um2 <= $spaq::if_sizing::mim_limit_um2}] $spaq::if_sizing::mim_limit_um2
} -result {1 174800.0}

test if_sizing-6.4 {a band three times lower sizes at the first impedance level within its MIM share} -body {
    set sizing [low_band_sizing]
    set mim [dict get $sizing if_mim_um2]
    list [dict get $sizing if_level] [expr {$mim <= $spaq::if_sizing::mim_share_um2}] [expr {$mim <= 174800.0}] \
         [llength [dict get $sizing if_lower_levels]] [string match "*MIM area*over its share*" \
         [lindex [dict get $sizing if_lower_levels] 0]]
} -result {1 1 1 1 1}

# ------------------------------------------------------------------------------
# Checks of an impedance level
# ------------------------------------------------------------------------------

proc size_reference {} {
    global repo
    set design [spaq::design::parse [file join $repo designs reference.tcl]]
    return [spaq::if_sizing::size $design [reference_units]]
}

# Limits of the sizing, kept before a test changes them. The reference is
# sized first, so that its kept sizing has the project's limits.
proc save_limits {} {
    reference_sizing
    set ::saved_limits [dict create]
    foreach name {level_count mim_share_um2 margin_db rc_tolerance stages_max} {
        dict set ::saved_limits $name [set spaq::if_sizing::$name]
    }
    set spaq::if_sizing::level_count 1
}

proc restore_limits {} {
    dict for {name value} $::saved_limits {
        set spaq::if_sizing::$name $value
    }
}

proc lowest_prediction {} {
    return [tcl::mathfunc::min {*}[dict get [reference_sizing] if_irr_pred_db]]
}

test if_sizing-7.1 {a MIM share one unit under the reference's MIM area fails} -setup {
    save_limits
    set spaq::if_sizing::mim_share_um2 [expr {[dict get [reference_sizing] if_mim_um2] - 400.0}]
} -body {
    size_reference
} -cleanup {
    restore_limits
} -returnCodes error -match glob -result {*MIM area*over its share*}

test if_sizing-7.3 {a margin 0.01 dB over the lowest prediction fails} -setup {
    save_limits
    set spaq::if_sizing::margin_db [expr {[lowest_prediction] - [dict get [reference_sizing] if_row_db] + 0.01}]
} -body {
    size_reference
} -cleanup {
    restore_limits
} -returnCodes error -match glob -result {*predicted floor*}

# Review finding R19: the RC error gates no level, the floor does
test if_sizing-7.4 {an RC tolerance just under the reference's largest RC error refuses no level} -setup {
    save_limits
    set worst [tcl::mathfunc::max {*}[lmap error [spaq::if_sizing::stage_errors [reference_sizing]] {
        expr {abs($error)}
    }]]
    set spaq::if_sizing::rc_tolerance [expr {$worst - 1e-6}]
} -body {
    set sizing [size_reference]
    list [dict get $sizing if_level] \
        [expr {[tcl::mathfunc::min {*}[dict get $sizing if_irr_pred_db]] >= [dict get $sizing if_row_db] + 2.0}]
} -cleanup {
    restore_limits
} -result {0 1}

test if_sizing-7.5 {a MIM share at the reference's own figure and a margin 0.01 dB under pass} -setup {
    save_limits
    set spaq::if_sizing::mim_share_um2 [dict get [reference_sizing] if_mim_um2]
    set spaq::if_sizing::margin_db [expr {[lowest_prediction] - [dict get [reference_sizing] if_row_db] - 0.01}]
} -body {
    set sizing [size_reference]
    list [dict get $sizing if_level] [expr {[dict get $sizing if_c_units] eq [dict get [reference_sizing] if_c_units]}]
} -cleanup {
    restore_limits
} -result {0 1}

# Five stages over 44 to 132 MHz, whose last stage of two capacitor units
# no string of unit_rppd brings within 2 percent of its pole
proc five_stage_last {} {
    global cases
    if {![info exists ::five_stage_last]} {
        set design [spaq::design::parse [file join $cases five_stage_last.tcl]]
        set ::five_stage_last [spaq::if_sizing::size $design [reference_units]]
    }
    return $::five_stage_last
}

test if_sizing-7.7 {a last stage over 2 percent off its pole sizes, and its floor clears the row plus margin} -body {
    set sizing [five_stage_last]
    set errors [spaq::if_sizing::stage_errors $sizing]
    list [dict get $sizing if_level] [expr {abs([lindex $errors end]) > 0.02}] \
        [lsort -unique [lmap irr [dict get $sizing if_irr_pred_db] {
            expr {$irr >= [dict get $sizing if_row_db] + $spaq::if_sizing::margin_db}
        }]]
} -result {0 1 1}

test if_sizing-7.8 {the RC error of every stage is printed with the prediction} -body {
    global test_build
    set file [file join $test_build five_stage_last sizing.tcl]
    file mkdir [file dirname $file]
    spaq::sizing_file::write [five_stage_last] five_stage_last $file
    set printed {}
    foreach line [spaq::prediction_lines five_stage_last $file] {
        if {[regexp {^([1-5]) } $line -> stage]} {
            lappend printed $stage [lindex $line end]
        }
    }
    set expected {}
    set stage 1
    foreach error [spaq::if_sizing::stage_errors [five_stage_last]] {
        lappend expected $stage [format %+.2f [expr {100.0 * $error}]]
        incr stage
    }
    list [expr {$printed eq $expected}] [lindex $printed end]
} -result {1 -2.81}

test if_sizing-7.6 {the largest RC error is the worst stage's in either order} -body {
    set pole [expr {1.0 / (2 * acos(-1) * 1000.0 * 1e-12)}]
    set first [dict create if_r_series {1 2} if_r_parallel {1 1} if_c_units {1 1}]
    set second [dict create if_r_series {2 1} if_r_parallel {1 1} if_c_units {1 1}]
    set low [expr {$pole / 2.0 * 0.97}]
    set high [expr {$pole * 1.01}]
    list [within [spaq::if_sizing::rc_error $first "" [list $high $low] 1000.0 1e-12] 0.03 1e-12] \
         [within [spaq::if_sizing::rc_error $second "" [list $low $high] 1000.0 1e-12] 0.03 1e-12] \
         [within [spaq::if_sizing::rc_error $first "" [list [expr {$pole * 0.99}] [expr {$pole / 2.0 * 1.02}]] \
             1000.0 1e-12] 0.02 1e-12]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Stage count that bounds the floor
# ------------------------------------------------------------------------------

proc size_case {case} {
    global cases
    spaq::if_sizing::size [spaq::design::parse [file join $cases $case.tcl]] [reference_units]
}

# Floor of the searched ideal poles of a stage count over the reference band
proc stages_floor {stages} {
    global band
    set poles [spaq::if_sizing::refine_poles [spaq::if_sizing::place_poles $band $stages 0.21] $band 0.21]
    return [spaq::if_sizing::ideal_floor_db $poles $band 0.21]
}

proc margin_at {floor_db} {
    return [expr {$floor_db - [dict get [reference_sizing] if_row_db]}]
}

test if_sizing-8.1 {three stages over the 3:1 band name the stage count and the four that would serve} -body {
    catch {size_case if_three_stage} message
    list [string match {no impedance level of the IF filter serves: level 0 *. The stage count bounds the floor,\
        as the ideal poles of if_stages 3 over the band widened by rc_spread 0.21 reach 38.33 dB,\
        and 4 stages would reach 47.0 dB} $message] [regexp -all {stage count} $message]
} -result {1 1}

test if_sizing-8.2 {the reference's four stages refused by their prediction do not name the stage count} -setup {
    save_limits
    set spaq::if_sizing::margin_db [expr {[lowest_prediction] - [dict get [reference_sizing] if_row_db] + 0.01}]
} -body {
    catch {size_reference} message
    list [string match {no impedance level of the IF filter serves: *predicted floor*} $message] \
        [string match {*stage count*} $message]
} -cleanup {
    restore_limits
} -result {1 0}

test if_sizing-8.3 {the row plus margin just under and just over the ideal floor of four stages} -setup {
    save_limits
} -body {
    set four [stages_floor 4]
    set result {}
    foreach offset {-0.01 0.01} {
        set spaq::if_sizing::margin_db [margin_at [expr {$four + $offset}]]
        catch {size_reference} message
        lappend result [string match "*. The stage count bounds the floor, as the ideal poles of if_stages 4\
            over the band widened by rc_spread 0.21 reach [format %.2f $four] dB, and 5 stages would reach\
            [format %.1f [expr {$four + $offset}]] dB" $message] [regexp -all {stage count} $message]
    }
    set result
} -cleanup {
    restore_limits
} -result {0 0 1 1}

test if_sizing-8.4 {fewest stages for a floor either side of the four-stage floor, and none past the count searched} -setup {
    save_limits
} -body {
    set four [stages_floor 4]
    set found [list [spaq::if_sizing::stages_reaching $band 0.21 [expr {$four - 0.01}] 1] \
        [spaq::if_sizing::stages_reaching $band 0.21 [expr {$four + 0.01}] 1] \
        [spaq::if_sizing::stages_reaching $band 0.21 [expr {$four - 0.01}] 1 high]]
    set spaq::if_sizing::stages_max 4
    lappend found [spaq::if_sizing::stages_reaching $band 0.21 [expr {$four + 0.01}] 1]
} -cleanup {
    restore_limits
} -result {4 5 4 {}}

test if_sizing-8.5 {three stages with no count searched that reaches say so} -setup {
    save_limits
    set spaq::if_sizing::stages_max 4
    set spaq::if_sizing::margin_db [margin_at [expr {[stages_floor 4] + 0.01}]]
} -body {
    catch {size_case if_three_stage} message
    regexp -inline {reach [0-9.]+ dB, and .*} $message
} -cleanup {
    restore_limits
} -result [list [format "reach 38.33 dB, and no count up to 4 stages would reach %.1f dB" \
    [expr {[stages_floor 4] + 0.01}]]]

cleanupTests

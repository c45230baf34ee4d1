# ==============================================================================
# multiplier_sizing.test   Tests of the multiplier sizing and its estimates
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Hand-calculation context: 25 mV thermal voltage, a network that halves
# the available voltage at the bases, a square-wave LO, 600 ohm loads
set hand_context [dict create vt 0.025 scale 1.0 rf_gain 0.5 lo_gain 1000.0 load_ohm 600.0 \
    typical_load_ohm 600.0 if_gain 1.0 if_input_ohm 500.0 fb_sink_a 4e-4 ob_side_a 8e-4]

proc design_point {args} {
    return [dict merge {gain_db -3 iip3_dbm -12 current_ma 12} $args]
}

# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------

test multiplier_sizing-1.1 {a square-wave LO converts with 2/pi} -body {
    within [spaq::multiplier_sizing::switching 1000.0] [expr {2.0 / acos(-1.0)}] 1e-4
} -result 1

test multiplier_sizing-1.2 {a small LO converts with x/2} -body {
    within [spaq::multiplier_sizing::switching 0.01] 0.005 1e-6
} -result 1

# Side re = 25 mV / 0.6 mA = 41.67 ohm. Gain 0.5 x (2/pi) 600/91.67 x
# 500/531.25 = 1.9608 (5.848 dB). IIP3 at the bases 4 x 25 mV x 2.2^1.5 =
# 0.3263 V, at the source 0.6526 V, 6.293 dBm.
test multiplier_sizing-1.3 {gain and IIP3 against a hand calculation} -body {
    set figures [spaq::multiplier_sizing::estimates $hand_context 1.2e-3 50.0]
    list [within [dict get $figures gain_db] 5.848 0.01] [within [dict get $figures iip3_dbm] 6.293 0.01] \
        [within [expr {[dict get $figures iip3_dbm] - [dict get $figures pair_p1db_dbm]}] 9.64 1e-6]
} -result {1 1 1}

# Cut-off: 0.4 mA into 500 ohm is 0.2 V at one phase, which a multiplier
# gain of (2/pi) 600/91.67 = 4.167 and the 0.5 network reach from 0.096 V
test multiplier_sizing-1.4 {first buffer cut-off against a hand calculation} -body {
    set figures [spaq::multiplier_sizing::estimates $hand_context 1.2e-3 50.0]
    within [dict get $figures cutoff_p1db_dbm] [expr {10.0 * log10(0.0960 * 0.0960 / 100.0 / 1e-3)}] 0.02
} -result 1

test multiplier_sizing-1.5 {worst estimates over two unequal corners, in both orders} -body {
    set hot [dict merge $hand_context {vt 0.034 scale 0.9}]
    set first [spaq::multiplier_sizing::worst [dict create typical $hand_context slow_hot $hot] 1.2e-3 50.0]
    set second [spaq::multiplier_sizing::worst [dict create slow_hot $hot typical $hand_context] 1.2e-3 50.0]
    list [dict get $first gain_db_corner] [dict get $second gain_db_corner] \
        [expr {[dict get $first gain_db] == [dict get $second gain_db]}]
} -result {slow_hot slow_hot 1}

# ------------------------------------------------------------------------------
# Step 4
# ------------------------------------------------------------------------------

test multiplier_sizing-2.1 {the smallest tail that meets the gain target with its margin} -body {
    set choice [spaq::multiplier_sizing::choose_tail [design_point] [dict create typical $hand_context] 583.834 3e-3]
    set units [dict get $choice mult_tail_units]
    set parallel [dict get $choice mult_deg_parallel]
    set fewer [spaq::multiplier_sizing::worst [dict create typical $hand_context] \
        [expr {($units - 1) * 1e-4}] [expr {583.834 / $parallel}]]
    list $parallel [expr {[dict get $choice worst gain_db] >= 0.0}] [expr {[dict get $fewer gain_db] < 0.0}]
} -result {0 1 1}

# The budget of 12 mA with 3 mA for the rest of the chip takes at most 22
# units, 2.20 mA. Without degeneration the gain reaches 17.96 dB and the
# IIP3 -3.98 dBm, with one unit of 583.8 ohm -10.56 dB and 38.81 dBm.
test multiplier_sizing-2.2 {an unreachable gain names the gain reached and asked, and not the IIP3 met} -body {
    spaq::multiplier_sizing::choose_tail [design_point gain_db 30] [dict create typical $hand_context] 583.834 3e-3
} -returnCodes error -result {within 12 mA the multiplier does not meet its targets at its largest tail of 2.20 mA with no degeneration: gain 17.96 dB reached at typical against 33.00 dB asked (30.0 dB and 3 dB margin)}

test multiplier_sizing-2.3 {an unreachable IIP3 and gain name both, each with its figures} -body {
    spaq::multiplier_sizing::choose_tail [design_point gain_db 30 iip3_dbm 40] [dict create typical $hand_context] 583.834 3e-3
} -returnCodes error -result {within 12 mA the multiplier does not meet its targets at its largest tail of 2.20 mA with 583.8 ohm degeneration: gain -10.56 dB reached at typical against 33.00 dB asked (30.0 dB and 3 dB margin) and IIP3 38.81 dBm reached at typical against 43.00 dBm asked (40.0 dBm and 3 dB margin)}

test multiplier_sizing-2.6 {an unreachable IIP3 names the IIP3 reached and asked, and not the gain met} -body {
    spaq::multiplier_sizing::choose_tail [design_point gain_db -30 iip3_dbm 40] [dict create typical $hand_context] 583.834 3e-3
} -returnCodes error -result {within 12 mA the multiplier does not meet its targets at its largest tail of 2.20 mA with 583.8 ohm degeneration: IIP3 38.81 dBm reached at typical against 43.00 dBm asked (40.0 dBm and 3 dB margin)}

# The IIP3 of 33 dBm asked takes the whole unit of degeneration, which
# leaves the gain short. The IIP3 is met and must not read as short.
test multiplier_sizing-2.7 {a gain lost to the degeneration of a met IIP3 names the gain alone} -body {
    catch {spaq::multiplier_sizing::choose_tail [design_point iip3_dbm 30] [dict create typical $hand_context] \
        583.834 3e-3} message
    list [string match "*: gain -10.56 dB reached at typical against 0.00 dB asked (-3.0 dB and 3 dB margin)" $message] \
        [string match *IIP3* $message] [string match *short* $message]
} -result {1 0 0}

test multiplier_sizing-2.8 {the figures reached are the worst corner's, in both orders of the corners} -body {
    set hot [dict merge $hand_context {vt 0.034 scale 0.9}]
    set orders [list [dict create typical $hand_context slow_hot $hot] [dict create slow_hot $hot typical $hand_context]]
    lmap contexts $orders {
        catch {spaq::multiplier_sizing::choose_tail [design_point iip3_dbm 35] $contexts 583.834 3e-3} message
        regexp -all -inline {reached at [a-z_]+} $message
    }
} -result {{{reached at slow_hot} {reached at slow_hot}} {{reached at slow_hot} {reached at slow_hot}}}

# Gain targets 0.01 dB either side of the figure of the largest tail
test multiplier_sizing-2.9 {a gain just over the largest tail's is refused, one just under is met there} -body {
    set reached [dict get [spaq::multiplier_sizing::worst [dict create typical $hand_context] 2.2e-3 0.0] gain_db]
    set over [catch {spaq::multiplier_sizing::choose_tail [design_point gain_db [expr {$reached - 3.0 + 0.01}]] \
        [dict create typical $hand_context] 583.834 3e-3} message]
    set under [spaq::multiplier_sizing::choose_tail [design_point gain_db [expr {$reached - 3.0 - 0.01}]] \
        [dict create typical $hand_context] 583.834 3e-3]
    list $over [string match "*: gain 17.96 dB reached at typical against 17.97 dB asked *" $message] \
        [dict get $under mult_tail_units] [dict get $under mult_deg_parallel]
} -result {1 1 22 0}

test multiplier_sizing-2.10 {an IIP3 just over the largest tail's at most degeneration is refused, one just under is met} -body {
    set reached [dict get [spaq::multiplier_sizing::worst [dict create typical $hand_context] 2.2e-3 583.834] iip3_dbm]
    set over [catch {spaq::multiplier_sizing::choose_tail \
        [design_point gain_db -30 iip3_dbm [expr {$reached - 3.0 + 0.01}]] \
        [dict create typical $hand_context] 583.834 3e-3} message]
    set under [spaq::multiplier_sizing::choose_tail [design_point gain_db -30 iip3_dbm [expr {$reached - 3.0 - 0.01}]] \
        [dict create typical $hand_context] 583.834 3e-3]
    list $over [string match "*: IIP3 38.81 dBm reached at typical against 38.82 dBm asked *" $message] \
        [dict get $under mult_tail_units] [dict get $under mult_deg_parallel]
} -result {1 1 22 1}

test multiplier_sizing-2.4 {a budget without room for a tail stops} -body {
    spaq::multiplier_sizing::choose_tail [design_point current_ma 3] [dict create typical $hand_context] 583.834 3e-3
} -returnCodes error -result {the current budget of 3 mA leaves no tail current}

test multiplier_sizing-2.5 {the reference design's tail and degeneration} -body {
    set sizing [reference_generated]
    list [dict get $sizing mult_tail_units] [dict get $sizing mult_deg_parallel] \
        [expr {[lindex [dict get $sizing gain_pred_db] 1] >= 0.0}]
} -result {7 0 1}

# ------------------------------------------------------------------------------
# Review case R7: tail reference at one third of its width
# ------------------------------------------------------------------------------

proc supply_estimate_ma {sizing corner} {
    expr {[spaq::headroom::supply_estimate $sizing [dict get [reference_tables] $corner] \
        [dict get [reference_units] corners $corner rppd_ohm] 3.3] * 1e3}
}

# With the 0.5 mA tails of the compact networks the fault adds less, and
# reads 13.2 mA at slow_hot
listed_miss multiplier_sizing-3.1 {the tail fault raises the predicted current over 14 mA at every corner} {
    set faulted [dict replace [reference_generated] bias_ref_units 1]
    lmap corner {typical slow_hot fast_cold} {expr {[supply_estimate_ma $faulted $corner] >= 14.0}}
} {1 1 1}

test multiplier_sizing-3.4 {the tail fault raises the predicted current over the 12 mA row at every corner} -body {
    set faulted [dict replace [reference_generated] bias_ref_units 1]
    lmap corner {typical slow_hot fast_cold} {expr {[supply_estimate_ma $faulted $corner] > 12.0}}
} -result {1 1 1}

test multiplier_sizing-3.3 {the mirror-ratio sum agrees with the operating point within 3 percent} -body {
    set sizing [reference_generated]
    lmap corner {typical slow_hot fast_cold} idd [dict get $sizing idd_pred_ma] {
        within_ratio [supply_estimate_ma $sizing $corner] $idd 0.03
    }
} -result {1 1 1}

test multiplier_sizing-3.2 {the unfaulted design stays under 12 mA at every corner} -body {
    lmap idd [dict get [reference_generated] idd_pred_ma] {expr {$idd <= 12.0}}
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Largest Vce
# ------------------------------------------------------------------------------

test multiplier_sizing-4.4 {the largest Vce takes the greatest group at each corner} -body {
    set sizing {}
    foreach group [dict keys $spaq::headroom::groups] {
        dict set sizing vce_${group}_v {0.5 0.5 0.5}
    }
    dict set sizing vce_lo_quad_v {1.3 0.9 1.1}
    dict set sizing vce_rf_pair_v {0.8 1.2 1.1}
    spaq::multiplier_sizing::largest_vce $sizing
} -result {1.3 1.2 1.1}

# ------------------------------------------------------------------------------
# Multiplier gain against one Gilbert cell in ngspice
# ------------------------------------------------------------------------------

# One multiplier of the generated netlist at the typical corner, its bases
# and tail gate at the solved levels, its loads on a node that carries the
# other multiplier's share of the drop, the LO at the amplitude that the
# LO network's prediction gives and an RF of 5 mV differential. The IF
# amplitude over three periods of 30 MHz against the RF gives the
# multiplier's gain.
proc gilbert_gain {} {
    global repo
    set sizing [reference_generated]
    set units [reference_units]
    set unit_ohm [dict get $units corners typical rppd_ohm]
    set load_ohm [expr {$unit_ohm * [dict get $sizing load_series] / [dict get $sizing load_parallel]}]
    set tail_a [expr {[lindex [dict get $sizing tail_pred_ma] 0] * 1e-3}]
    set top_v [expr {[lindex [dict get $sizing load_v] 0] + $tail_a / 2.0 * $load_ohm}]
    set lo_v [expr {pow(10.0, [lindex [dict get $sizing lo_gain_pred_db] 0] / 20.0) \
        * $spaq::multiplier_sizing::lo_available_v / 2.0}]
    set rf_cm [lindex [dict get $sizing rf_cm_v] 0]
    set lo_cm [lindex [dict get $sizing lo_cm_v] 0]

    set lines [list "one multiplier" ".lib cornerMOShv.lib mos_tt" ".lib cornerHBT.lib hbt_typ" \
        ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" ".temp 27"]
    lappend lines {*}[spaq::netlist::multiplier $sizing]
    lappend lines "vtop top 0 $top_v" "vbias bias 0 [lindex [dict get $sizing bias_v] 0]" \
        "vrf_p rf_p 0 dc $rf_cm sin($rf_cm 0.0025 5.2e9)" "vrf_n rf_n 0 dc $rf_cm sin($rf_cm -0.0025 5.2e9)" \
        "vlo_p lo_p 0 dc $lo_cm sin($lo_cm $lo_v 5.17e9)" "vlo_n lo_n 0 dc $lo_cm sin($lo_cm -$lo_v 5.17e9)"
    foreach side {p n} {
        lappend lines {*}[string map {" vss " " 0 "} [spaq::netlist::unit_string load_$side top out_$side \
            [dict get $sizing load_series] [dict get $sizing load_parallel]]]
    }
    lappend lines "xm lo_p lo_n rf_p rf_n out_p out_n bias 0 multiplier" ".save v(out_p) v(out_n)" \
        ".control" "tran 10p 110n 0 10p" "linearize" "let t = time" "let sel = (t ge 10n) & (t lt 110n)" \
        "let vo = v(out_p) - v(out_n)" \
        "let a = 2 * sqrt(mean(vo * cos(2 * pi * 30e6 * t) * sel)^2 + mean(vo * sin(2 * pi * 30e6 * t) * sel)^2) / mean(sel)" \
        "let m = a / 0.005" "echo \"m = \$&m\"" ".endc" ".end"
    set folder [run_folder gilbert]
    return [figure [figures [run_ngspice $folder [join $lines \n]]] m]
}

proc gilbert_error_db {} {
    if {![info exists ::gilbert_error_db]} {
        set sizing [reference_generated]
        set estimate [expr {pow(10.0, [lindex [dict get $sizing multiplier_gain_pred_db] 0] / 20.0) / 2.0}]
        set ::gilbert_error_db [expr {20.0 * log10([gilbert_gain] / $estimate)}]
    }
    return $::gilbert_error_db
}

test multiplier_sizing-5.1 {the estimate's multiplier gain agrees with one Gilbert cell in ngspice within 2 dB} -body {
    within [gilbert_error_db] 0.0 2.0
} -result 1

test multiplier_sizing-5.2 {the estimate's multiplier gain within 1 dB of one Gilbert cell in ngspice} -body {
    within [gilbert_error_db] 0.0 1.0
} -result 1

# ------------------------------------------------------------------------------
# Steps 4 to 7 on the reference's networks
# ------------------------------------------------------------------------------

# The reference's filter and network figures, as size takes them
proc network_sizing {} {
    set sizing [reference_generated]
    foreach kind {rf lo} {
        foreach corner {typical slow_hot fast_cold} gain [dict get $sizing ${kind}_gain_pred_db] {
            dict set sizing ${kind}_figures $corner gain_db $gain
        }
    }
    dict set sizing corners [dict get [reference_units] corners]
    return $sizing
}

proc reference_design {args} {
    global repo
    return [dict merge [spaq::design::parse [file join $repo designs reference.tcl]] $args]
}

test multiplier_sizing-6.1 {the reference's networks give the reference's tail and bias} -body {
    set result [spaq::multiplier_sizing::size [reference_design] [reference_units] [network_sizing] [reference_tables]]
    set generated [reference_generated]
    lmap key {mult_tail_units mult_deg_parallel bias_ref_series bias_cm_top_series bias_cm_bottom_series
              bias_rep_series bias_feed_series} {expr {[dict get $result $key] == [dict get $generated $key]}}
} -result {1 1 1 1 1 1 1}

test multiplier_sizing-6.2 {a supply too low for the levels stops and names each shortfall} -body {
    spaq::multiplier_sizing::size [reference_design vdd 2.8] [reference_units] [network_sizing] [reference_tables]
} -returnCodes error -match glob -result {headroom: *Vce * V at *, outside 0.5 to 1.5 V*}

test multiplier_sizing-6.3 {a current budget under the design's current stops} -body {
    spaq::multiplier_sizing::size [reference_design current_ma 5] [reference_units] [network_sizing] [reference_tables]
} -returnCodes error -match glob -result {*5 mA*}

test multiplier_sizing-6.4 {a budget that step 4 meets at typical but fast_cold exceeds stops with the corner} -body {
    spaq::multiplier_sizing::size [reference_design current_ma 7.1] [reference_units] [network_sizing] [reference_tables]
} -returnCodes error -match glob -result {headroom: 7 tail units: supply current 7.2* mA at fast_cold, over 7.1 mA}

proc case_design {case} {
    global cases
    return [spaq::design::parse [file join $cases $case.tcl]]
}

test multiplier_sizing-6.6 {a gain of 20 dB and an IIP3 of 10 dBm name the gain reached and asked} -body {
    catch {spaq::multiplier_sizing::size [case_design gain_iip3_high] [reference_units] [network_sizing] \
        [reference_tables]} message
    list [regexp {^within 12 mA the multiplier does not meet its targets at its largest tail of [0-9.]+ mA\
        with [0-9.]+ ohm degeneration: gain -?[0-9.]+ dB reached at [a-z_]+ against 23.00 dB asked\
        \(20.0 dB and 3 dB margin\)$} $message] [string match *IIP3* $message]
} -result {1 0}

# Step 4 meets an IIP3 of 10 dBm with degeneration, and the levels refuse it
test multiplier_sizing-6.7 {an IIP3 of 10 dBm that step 4 meets is refused by the headroom alone} -body {
    catch {spaq::multiplier_sizing::size [case_design iip3_high] [reference_units] [network_sizing] \
        [reference_tables]} message
    list [string match {headroom: * tail units: *} $message] [string match {*targets*} $message]
} -result {1 0}

test multiplier_sizing-6.5 {a tail whose levels leave the window is passed over for the next that holds} -body {
    set design [reference_design gain_db -3]
    set units [reference_units]
    set tables [reference_tables]
    set result [spaq::multiplier_sizing::size $design $units [network_sizing] $tables]
    set tail_units [dict get $result mult_tail_units]
    set smaller [dict replace $result mult_tail_units [expr {$tail_units - 1}]]
    lassign [spaq::multiplier_sizing::operate $design $units $smaller $tables] - below
    lassign [spaq::multiplier_sizing::operate $design $units $result $tables] - chosen
    list [llength $chosen] [regexp {LO quad Vce 1\.5[0-9]* V at fast_cold} $below]
} -result {0 1}

cleanupTests

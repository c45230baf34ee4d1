# ==============================================================================
# bases.test   Tests of the multiplier base admittance
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Corners of the downconverter limits with their hbt libraries. The typical
# corner names none, as in the limits file.
set bases_corners {
    typical    {temp_c 27}
    slow_hot   {hbt wcs temp_c 125}
    fast_cold  {hbt bcs temp_c -40}
}
set bases_dir [file join $test_build bases]
file delete -force $bases_dir

proc characterised {} {
    global bases_corners bases_dir
    if {![info exists ::characterised]} {
        set ::characterised [spaq::bases::characterise $bases_corners {5.2e9} [file join $bases_dir corners]]
    }
    return $::characterised
}

proc parse_case {name} {
    global cases
    return [spaq::bases::parse [read_text [file join $cases $name]] 1 $name]
}

# Complex numbers as {re im}
proc complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_inverse {a} {
    lassign $a ar ai
    set size [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {$ar / $size}] [expr {-$ai / $size}]]
}

# Base-emitter capacitance from the typical model card at 27 C, gm tf plus
# cje at the operating vbe with pe 0.92 and me 0.12
proc hand_cbe {op nx} {
    set cje_f [expr {8.418e-15 * pow($nx / 4.0, 0.975)}]
    return [expr {[dict get $op gm] * 2.08e-13 + $cje_f * pow(1.0 - [dict get $op vbe] / 0.92, -0.12)}]
}

# Hand admittance of one base as {g_s c_f}, from the operating point and
# the typical model card. The intrinsic base sees cbe and gpi in series with
# re and the degeneration, raised by 1 + gm times that resistance, and cbc
# raised by the Miller gain of the collector resistance. cbep hangs on the
# extrinsic base behind rbi, and the overlaps sit on the terminal.
proc hand_admittance {op nx degeneration_ohm frequency_hz} {
    set w [expr {2.0 * acos(-1.0) * $frequency_hz}]
    set rbx_ohm  [expr {6.93 * pow(4.0 / $nx, 0.95)}]
    set re_ohm   [expr {7.13 * 4.0 / $nx}]
    set rc_ohm   [expr {(13.0 + 12.9) * 4.0 / $nx}]
    set cbco_f   [expr {2.36e-15 * $nx / 4.0}]
    set cbeo_f   [expr {8.00e-16 * pow($nx / 4.0, 0.975)}]
    dict with op {}
    set cbe      [hand_cbe $op $nx]

    set rd_ohm [expr {$re_ohm + $degeneration_ohm}]
    set zpi [complex_inverse [list $gpi [expr {$w * $cbe}]]]
    set intrinsic [complex_add [list $rd_ohm 0.0] \
        [complex_multiply [list [expr {1.0 + $gm * $rd_ohm}] 0.0] $zpi]]
    set miller [expr {1.0 + $gm / (1.0 + $gm * $rd_ohm) * $rc_ohm}]
    set y [complex_add [list 0.0 [expr {$w * $cbc * $miller}]] [complex_inverse $intrinsic]]
    set y [complex_add [list 0.0 [expr {$w * $cbep}]] \
        [complex_inverse [complex_add [list [expr {1.0 / $gx}] 0.0] [complex_inverse $y]]]]
    set y [complex_add [list 0.0 [expr {$w * ($cbco_f + $cbeo_f)}]] \
        [complex_inverse [complex_add [list $rbx_ohm 0.0] [complex_inverse $y]]]]
    return [list [lindex $y 0] [expr {[lindex $y 1] / $w}]]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test bases-1.1 {deck opens with its title, loads the corner and biases both kinds} -body {
    set lines [spaq::bases::deck_lines slow_hot {hbt wcs temp_c 125.0} {5.2e9 1e9}]
    list [lindex $lines 0] [lindex $lines 2] [lsearch -all -inline -regexp $lines {^\.(lib|temp|include)}] \
        [lsearch -all -inline $lines {x*}] [lsearch -all -inline $lines {ac lin *}] \
        [regexp {m=} [join $lines \n]] [regexp [string map {. \\.} $repo] [join $lines \n]]
} -result {{Multiplier base admittance at slow_hot} {* bases_slow_hot.sp   Multiplier base admittance at slow_hot, written by spaq} {{.lib cornerHBT.lib hbt_wcs} {.temp 125}} {{xrf         c_rf        b_rf        e_rf        0           npn13G2 Nx=2} {xlo         c_lo        b_lo        tail_lo     0           npn13G2 Nx=1}} {{ac lin 1 5.2e9 5.2e9} {ac lin 1 1e9 1e9}} 0 0}

test bases-1.2 {bias elements come from the devices table} -body {
    set lines [spaq::bases::deck_lines typical {hbt typ temp_c 27.0} {5.2e9}]
    lmap name {vb_rf vc_rf rdeg_rf itail_rf fbase_rf vb_lo vc_lo itail_lo} {
        lrange [lsearch -inline $lines "$name *"] 1 end
    }
} -result {{b_rf 0 dc 1.42 ac 1} {c_rf 0 dc 1.32} {e_rf tail_rf 100} {tail_rf 0 dc 0.0006} {tail_rf 0 vb_rf -1} {b_lo 0 dc 2.16 ac 1} {c_lo 0 dc 2.58} {tail_lo 0 dc 0.0003}}

test bases-1.3 {a corner without hbt takes the typical library} -body {
    spaq::bases::checked_corners {typical {temp_c 27} slow_hot {hbt wcs temp_c 125}}
} -result {typical {hbt typ temp_c 27.0} slow_hot {hbt wcs temp_c 125.0}}

test bases-1.4 {corners of the limits file carry the same libraries} -body {
    set limits [spaq::units::read_limits [file join $repo signoff downconverter.limits.toml]]
    expr {[spaq::bases::checked_corners [dict get $limits corners]]
          eq [spaq::bases::checked_corners $bases_corners]}
} -result 1

# ------------------------------------------------------------------------------
# Admittance at the corners
# ------------------------------------------------------------------------------

test bases-2.1 {G and C positive for both kinds at every corner, collector current as set} -body {
    set result {}
    dict for {corner kinds} [characterised] {
        dict for {kind values} $kinds {
            lassign [lindex [dict get $values admittance] 0] g_s c_f
            lappend result $corner $kind [expr {$g_s > 0 && $c_f > 0}] \
                [within_ratio [dict get $values op ic] [dict get $spaq::bases::devices $kind ic_a] 1e-5]
        }
    }
    set result
} -result {typical rf 1 1 typical lo 1 1 slow_hot rf 1 1 slow_hot lo 1 1 fast_cold rf 1 1 fast_cold lo 1 1}

test bases-2.2 {rf base at typical and 5.2 GHz agrees with the hand calculation} -body {
    set values [dict get [characterised] typical rf]
    lassign [lindex [dict get $values admittance] 0] g_s c_f
    lassign [hand_admittance [dict get $values op] 2 100 5.2e9] hand_g_s hand_c_f
    list [within_ratio [dict get $values op cbe] [hand_cbe [dict get $values op] 2] 0.05] \
        [within_ratio $g_s $hand_g_s 0.1] [within_ratio $c_f $hand_c_f 0.1] \
        [within_ratio $c_f 7.4e-15 0.05] [within_ratio $g_s 1.1e-5 0.05]
} -result {1 1 1 1 1}

test bases-2.3 {lo base at typical and 5.2 GHz agrees with the hand calculation} -body {
    set values [dict get [characterised] typical lo]
    lassign [lindex [dict get $values admittance] 0] g_s c_f
    lassign [hand_admittance [dict get $values op] 1 0 5.2e9] hand_g_s hand_c_f
    list [within_ratio [dict get $values op cbe] [hand_cbe [dict get $values op] 1] 0.05] \
        [within_ratio $g_s $hand_g_s 0.1] [within_ratio $c_f $hand_c_f 0.1] \
        [within_ratio $c_f 6.4e-15 0.05] [within_ratio $g_s 1.38e-5 0.05]
} -result {1 1 1 1 1}

test bases-2.4 {rf above lo in C per base, lo above rf in C per phase net} -body {
    set result {}
    dict for {corner kinds} [characterised] {
        set rf_c_f [lindex [dict get $kinds rf admittance] 0 1]
        set lo_c_f [lindex [dict get $kinds lo admittance] 0 1]
        set rf_net_f [expr {$rf_c_f * [dict get $spaq::bases::devices rf bases_per_net]}]
        set lo_net_f [expr {$lo_c_f * [dict get $spaq::bases::devices lo bases_per_net]}]
        lappend result $corner [expr {$rf_c_f > $lo_c_f}] [expr {$lo_net_f > $rf_net_f}]
    }
    set result
} -result {typical 1 1 slow_hot 1 1 fast_cold 1 1}

test bases-2.5 {one kind, several frequencies in their order} -body {
    set values [spaq::bases::admittance lo {typical {temp_c 27}} {1e9 5.2e9} \
        [file join $bases_dir two_points]]
    lassign [dict get $values typical] low high
    list [dict keys $values] [llength [dict get $values typical]] \
        [within_ratio [lindex $low 1] [lindex $high 1] 0.05] [expr {[lindex $high 0] > [lindex $low 0]}] \
        [file exists [file join $bases_dir two_points bases_typical.sp]] \
        [file exists [file join $bases_dir two_points .spiceinit]]
} -result {typical 2 1 1 1 1}

test bases-2.6 {admittances by kind equal the characterisation} -body {
    set values [spaq::bases::admittances {typical {temp_c 27}} {5.2e9} [file join $bases_dir by_kind]]
    list [dict keys $values] \
        [expr {[dict get $values rf typical] eq [dict get [characterised] typical rf admittance]}]
} -result {{rf lo} 1}

test bases-2.7 {41 points at slow_hot, where ngspice steps gmin at every point} -body {
    set frequencies_hz [spaq::polyphase::linear_points 41 5.125e9 5.25e9]
    set values [spaq::bases::admittances {slow_hot {hbt wcs temp_c 125}} $frequencies_hz \
        [file join $bases_dir slow_hot_sweep]]
    set notes [regexp -all {gmin stepping} [read_text [file join $bases_dir slow_hot_sweep bases_slow_hot.err]]]
    set result [list [expr {$notes >= 41}]]
    foreach kind {rf lo} {
        set pairs [dict get $values $kind slow_hot]
        lappend result [llength $pairs] \
            [within_ratio [lindex $pairs 0 1] [lindex [dict get [characterised] slow_hot $kind admittance] 0 1] 0.01]
    }
    set result
} -result {1 41 1 41 1}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

test bases-3.1 {an unknown kind fails} -body {
    spaq::bases::admittance if {typical {temp_c 27}} {5.2e9} [file join $bases_dir unknown]
} -returnCodes error -result {unknown base kind "if", not one of rf lo}

test bases-3.2 {a corner without its temperature fails} -body {
    spaq::bases::admittance rf {typical {temp_c 27} slow_hot {hbt wcs}} {5.2e9} \
        [file join $bases_dir no_temp]
} -returnCodes error -result {corner slow_hot has no temp_c}

test bases-3.3 {a corner library the kit lacks fails} -body {
    spaq::bases::admittance rf {slow_hot {hbt worst temp_c 125}} {5.2e9} [file join $bases_dir library]
} -returnCodes error -result {corner slow_hot: hbt "worst" is not one of typ bcs wcs}

test bases-3.4 {no frequency fails} -body {
    spaq::bases::admittance rf {typical {temp_c 27}} {} [file join $bases_dir no_frequency]
} -returnCodes error -result {no frequencies to characterise the bases at}

test bases-3.5 {the parser reads a clean output} -body {
    set values [parse_case bases_ok.txt]
    list [dict get $values rf admittance] [dict get $values lo op ic] [dict get $values lo admittance]
} -result {{{1.11031e-5 7.41513e-15}} 0.0003 {{1.38401e-5 6.41544e-15}}}

test bases-3.6 {a garbled output line fails} -body {
    parse_case bases_garbled.txt
} -returnCodes error -result {bases_garbled.txt line 37: cannot read "lo_g_1 = 1.38401E-05,2.42271E-04"}

test bases-3.7 {an empty figure fails} -body {
    parse_case bases_empty.txt
} -returnCodes error -result {bases_empty.txt line 36: cannot read "rf_c_1 ="}

test bases-3.8 {a missing figure fails} -body {
    parse_case bases_missing.txt
} -returnCodes error -result {bases_missing.txt has no rf_c_1}

test bases-3.9 {a negative capacitance fails} -body {
    parse_case bases_negative.txt
} -returnCodes error -result {bases_negative.txt gives rf_c_1 = -7.41513e-15, not positive}

test bases-3.10 {an ngspice error line fails} -body {
    parse_case bases_error.txt
} -returnCodes error -result {bases_error.txt line 36: ngspice reported "Error: rf_y: no such vector."}

test bases-3.11 {a deck that ngspice rejects fails} -body {
    set folder [file join $bases_dir rejected]
    file mkdir $folder
    write_text [file join $folder rejected.sp] "rejected deck\nxrf c b e 0 no_such_cell\n.end\n"
    spaq::bases::parse [spaq::bases::run_deck $folder rejected.sp] 1 rejected.sp
} -returnCodes error -match glob -result {ngspice failed on */rejected/rejected.sp (Error: unknown subckt: *), see */rejected/rejected.err}

test bases-3.12 {an error that ngspice survives fails} -body {
    set folder [file join $bases_dir survived]
    file mkdir $folder
    write_text [file join $folder survived.sp] \
        "survived deck\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet zero = 0\nlet y = 1 / zero\necho \"rf_g_1 = \$&y\"\n.endc\n.end\n"
    spaq::bases::run_deck $folder survived.sp
} -returnCodes error -match glob -result {ngspice reported "Error: *" on */survived/survived.sp, see */survived/survived.err}

test bases-3.13 {ngspice missing from PATH fails} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [file join $bases_dir empty_path]
    file mkdir $::env(PATH)
} -body {
    spaq::bases::admittance rf {typical {temp_c 27}} {5.2e9} [file join $bases_dir no_ngspice]
} -cleanup {
    set ::env(PATH) $saved_path
} -returnCodes error -result {ngspice not found on PATH}

cleanupTests

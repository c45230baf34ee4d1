# ==============================================================================
# units.test   Tests of the unit values from the kit models
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc models_dir {} {
    return [file join [spaq::pdk_root] ihp-sg13g2 libs.tech ngspice models]
}

# Copy of the kit's models with one file edited
proc edited_models {name file from to} {
    global test_build
    set folder [file join $test_build $name]
    file delete -force $folder
    file mkdir $folder
    foreach lib {resistors_mod.lib capacitors_mod.lib cornerRES.lib cornerCAP.lib} {
        file copy [file join [models_dir] $lib] $folder
    }
    set text [read_text [file join $folder $file]]
    if {[string first $from $text] < 0} {
        error "$file has no \"$from\" to edit"
    }
    write_text [file join $folder $file] [string map [list $from $to] $text]
    return $folder
}

# Unit values by hand from the kit's numbers: rppd body rsh 2.0/1.012 with
# tc1 170e-6 and tc2 0.4e-6, heads 2 x 35 ohm with tc1rc -950e-6, cmim
# 400 um2 of carea and 80 um of 40 aF/um with tc1 3.6e-6 and tc2 2e-9
proc hand_rppd {rsh temp_c} {
    set dt [expr {$temp_c - 27.0}]
    return [expr {$rsh * 2.0 / 1.012 * (1 + 170e-6 * $dt + 0.4e-6 * $dt * $dt) \
        + 70.0 * (1 - 950e-6 * $dt)}]
}

proc hand_cmim {carea temp_c} {
    set dt [expr {$temp_c - 27.0}]
    return [expr {($carea * 400.0 + 40e-18 * 80.0) * (1 + 3.6e-6 * $dt + 2e-9 * $dt * $dt)}]
}

# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------

test units-1.1 {corners of the downconverter limits} -body {
    set limits [spaq::units::read_limits [file join $repo signoff downconverter.limits.toml]]
    list [dict get $limits kit] [dict get $limits corners]
} -result {ihp-sg13g2 {typical {temp_c 27.0 res typ cap typ hbt typ mos tt} slow_hot {temp_c 125.0 res wcs cap wcs hbt wcs mos ss} fast_cold {temp_c -40.0 res bcs cap bcs hbt bcs mos ff}}}

test units-1.2 {a line that is not key = value fails} -body {
    spaq::units::read_limits [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml line 10: cannot read "temp    27"}

test units-1.3 {a missing limits file fails} -body {
    spaq::units::read_limits [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {limits file */no_such_limits.toml not found}

test units-1.4 {a corner library the kit lacks fails} -body {
    spaq::units::read_limits [file join $cases limits_bad_library.toml]
} -returnCodes error -match glob -result {*corner at line 12: res worst is not one of typ bcs wcs}

test units-1.5 {a kit that is not installed fails} -body {
    spaq::units::values [file join $cases limits_nokit.toml] [spaq::pdk_root]
} -returnCodes error -match glob -result {kit models */nokit/libs.tech/ngspice/models not found}

test units-1.6 {a corner whose process is not a kit letter fails} -body {
    spaq::units::read_limits [file join $cases limits_bad_process.toml]
} -returnCodes error -match glob -result {*limits_bad_process.toml corner at line 8: process xx is not one of tt ss ff sf fs}

# ------------------------------------------------------------------------------
# Kit models
# ------------------------------------------------------------------------------

test units-2.1 {parameters read from the kit models} -body {
    set kit [spaq::units::read_kit [models_dir]]
    set result {}
    foreach key {rppd_width_offset_m rppd_xw_um rppd_rzspec rppd_tc1 rppd_tc2 rppd_tc1rc
                 rsh_typ rsh_bcs rsh_wcs cmim_cjsw cmim_tc1 cmim_tc2 cmim_series_ohm} {
        lappend result $key [dict get $kit $key]
    }
    foreach key {carea_typ carea_bcs carea_wcs} {
        lappend result $key [format %.4g [dict get $kit $key]]
    }
    set result
} -result {rppd_width_offset_m 6e-9 rppd_xw_um 0.006 rppd_rzspec 3.5e-5 rppd_tc1 0.00017 rppd_tc2 4e-7 rppd_tc1rc -0.00095 rsh_typ 260.0 rsh_bcs 234.0 rsh_wcs 286.0 cmim_cjsw 4e-17 cmim_tc1 3.6e-6 cmim_tc2 2e-9 cmim_series_ohm 0.055 carea_typ 1.5e-15 carea_bcs 1.35e-15 carea_wcs 1.65e-15}

test units-2.2 {an end resistance in another form fails} -body {
    spaq::units::read_kit [edited_models units_rc_form resistors_mod.lib "+rc=rz\n" "+rc=2*rz\n"]
} -returnCodes error -match glob -result {*resistors_mod.lib: model res_rppd does not give rc=rz*}

test units-2.3 {a corner library without its sheet resistance fails} -body {
    spaq::units::read_kit [edited_models units_no_rsh cornerRES.lib \
        ".param rsh_rppd  = 286.0" ".param rsh_other = 286.0"]
} -returnCodes error -match glob -result {*cornerRES.lib: library res_wcs has no rsh_rppd}

test units-2.4 {a missing model file fails} -body {
    set folder [edited_models units_no_cap capacitors_mod.lib cmim_core cmim_core]
    file delete [file join $folder capacitors_mod.lib]
    spaq::units::read_kit $folder
} -returnCodes error -match glob -result {kit model file */capacitors_mod.lib not found}

test units-2.5 {SPICE numbers with and without suffix} -body {
    lmap text {55m 1.5E-15 20u 2meg 40E-18 -950e-6} {
        format %.6g [spaq::units::spice_number $text]
    }
} -result {0.055 1.5e-15 2e-05 2e+06 4e-17 -0.00095}

test units-2.6 {a SPICE number with an unknown suffix fails} -body {
    spaq::units::spice_number 1.5x
} -returnCodes error -result {"1.5x" is not a SPICE number}

# ------------------------------------------------------------------------------
# Unit values
# ------------------------------------------------------------------------------

test units-3.1 {unit values at each corner against the hand formula} -body {
    set corners [dict get [reference_units] corners]
    set result {}
    foreach {corner rsh carea temp} {
        typical   260.0 1.5e-15  27
        slow_hot  286.0 1.65e-15 125
        fast_cold 234.0 1.35e-15 -40
    } {
        lappend result $corner \
            [within_ratio [dict get $corners $corner rppd_ohm] [hand_rppd $rsh $temp] 1e-9] \
            [within_ratio [dict get $corners $corner cmim_f] [hand_cmim $carea $temp] 1e-9]
    }
    set result
} -result {typical 1 1 slow_hot 1 1 fast_cold 1 1}

test units-3.2 {typical unit values} -body {
    set typical [dict get [reference_units] corners typical]
    list [format %.2f [dict get $typical rppd_ohm]] [format %.4g [dict get $typical cmim_f]]
} -result {583.83 6.032e-13}

test units-3.3 {RC product scales span 0.82 to 1.21} -body {
    set corners [dict get [reference_units] corners]
    lmap corner {typical slow_hot fast_cold} {format %.3f [dict get $corners $corner rc_scale]}
} -result {1.000 1.206 0.821}

# ------------------------------------------------------------------------------
# Agreement with ngspice
# ------------------------------------------------------------------------------

# Operating point of one unit rppd at 1 V and AC admittance of one unit
# cmim at 10 MHz, each corner in its own run folder
proc unit_run {corner} {
    set units [reference_units]
    set values [dict get $units corners $corner]
    set folder [run_folder units_$corner]
    set deck [join [list \
        "unit rppd and cmim at $corner" \
        ".lib cornerRES.lib res_[dict get $values res]" \
        ".lib cornerCAP.lib cap_[dict get $values cap]" \
        ".temp [dict get $values temp_c]" \
        "vr head 0 dc 1" \
        "xr head 0 0 rppd w=1e-6 l=2e-6" \
        "vc plate 0 dc 0 ac 1" \
        "xc plate 0 cap_cmim w=20e-6 l=20e-6" \
        ".control" \
        "op" \
        "let resistance = -1 / i(vr)" \
        "echo \"unit_rppd_ohm = \$&resistance\"" \
        "ac lin 1 10e6 10e6" \
        "let admittance = mag(-i(vc))" \
        "echo \"unit_cmim_y = \$&admittance\"" \
        ".endc" \
        ".end"] \n]
    set measured [figures [run_ngspice $folder $deck]]

    lassign [spaq::units::cmim_admittance [dict get $units parameters] \
        [dict get $values cap] [dict get $values temp_c] 10e6] re im
    return [list \
        [within_ratio [figure $measured unit_rppd_ohm] [dict get $values rppd_ohm] 0.01] \
        [within_ratio [figure $measured unit_cmim_y] [expr {hypot($re, $im)}] 0.01]]
}

test units-4.1 {units agree with ngspice at typical} -body {
    unit_run typical
} -result {1 1}

test units-4.2 {units agree with ngspice at slow_hot} -body {
    unit_run slow_hot
} -result {1 1}

test units-4.3 {units agree with ngspice at fast_cold} -body {
    unit_run fast_cold
} -result {1 1}

cleanupTests

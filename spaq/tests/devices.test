# ==============================================================================
# devices.test   Tests of the npn13G2 and sg13_hv_nmos tables
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Exponential device: ic = 1e-15 exp(vbe / 0.025), beta 100
proc exponential_table {} {
    set vbe {}
    set ic {}
    set ib {}
    for {set i 0} {$i <= 50} {incr i} {
        set v [expr {0.6 + 0.005 * $i}]
        lappend vbe $v
        lappend ic [expr {1e-15 * exp($v / 0.025)}]
        lappend ib [expr {1e-17 * exp($v / 0.025)}]
    }
    return [dict create npn [dict create vbe $vbe ic $ic ib $ib]]
}

# Square-law device: id = 1e-4 (vgs - 0.6)^2 (1 + 0.1 vds) above 0.6 V
proc square_table {} {
    set vgs {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend vgs [expr {0.5 + 0.025 * $i}]
    }
    set vds {0.2 0.6 1.0 1.4 1.8}
    set id {}
    set vdss {}
    foreach d $vds {
        set row {}
        set saturation {}
        foreach g $vgs {
            set over [expr {max(0.0, $g - 0.6)}]
            lappend row [expr {1e-4 * $over * $over * (1.0 + 0.1 * $d) + 1e-12}]
            lappend saturation [expr {$over + 0.05}]
        }
        lappend id $row
        lappend vdss $saturation
    }
    return [dict create mos [dict create vgs $vgs vds $vds id $id vdss $vdss]]
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

test devices-1.1 {Vbe of an exponential device at a current between points} -body {
    set vbe [spaq::devices::vbe [exponential_table] 1e-4]
    within $vbe [expr {0.025 * log(1e-4 / 1e-15)}] 1e-9
} -result 1

test devices-1.2 {current gain of an exponential device} -body {
    within [spaq::devices::beta [exponential_table] 3e-5] 100.0 1e-6
} -result 1

test devices-1.3 {a current outside the table fails} -body {
    spaq::devices::vbe [exponential_table] 1.0
} -returnCodes error -match glob -result {collector current 1 lies outside the table*}

test devices-1.4 {a current that is not positive fails} -body {
    spaq::devices::vbe [exponential_table] 0
} -returnCodes error -result {collector current 0 A is not positive}

test devices-1.5 {drain current of a square-law unit} -body {
    set id [spaq::devices::unit_id [square_table] 0.9 1.0]
    within $id [expr {1e-4 * 0.09 * 1.1}] 1e-8
} -result 1

test devices-1.6 {diode Vgs inverts the square law} -body {
    set vgs [spaq::devices::diode_vgs [square_table] 1e-5]
    within [spaq::devices::unit_id [square_table] $vgs $vgs] 1e-5 1e-10
} -result 1

test devices-1.7 {a diode current beyond the table fails} -body {
    spaq::devices::diode_vgs [square_table] 1.0
} -returnCodes error -match glob -result {diode current 1 A lies outside the table}

test devices-1.8 {a drain voltage below the table fails} -body {
    spaq::devices::unit_vdss [square_table] 0.9 0.1
} -returnCodes error -match glob -result {drain voltage 0.1 lies outside the table*}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

test devices-2.1 {a garbled row fails} -body {
    spaq::devices::read_columns [file join $cases devices_garbled.txt] {ic ib}
} -returnCodes error -match glob -result {*devices_garbled.txt line 4: cannot read*}

test devices-2.2 {a header with other vectors fails} -body {
    spaq::devices::read_columns [file join $cases devices_header.txt] {ic ib}
} -returnCodes error -match glob -result {*devices_header.txt: header "v-sweep id ib" is not "v-sweep ic ib"}

test devices-2.3 {a short row fails} -body {
    spaq::devices::read_columns [file join $cases devices_short.txt] {ic ib}
} -returnCodes error -match glob -result {*devices_short.txt line 3: cannot read*}

test devices-2.4 {a missing table fails} -body {
    spaq::devices::read_columns [file join $cases no_such_table.txt] {ic ib}
} -returnCodes error -match glob -result {*no_such_table.txt not found}

test devices-2.5 {a MOS process that is not a kit letter fails} -body {
    spaq::devices::mos_library {mos xx}
} -returnCodes error -result {MOS process "xx" is not one of tt ss ff sf fs}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# The model card's npn13G2 at 0.3 mA: Vbe 0.825 V at 27 C, and about
# -0.8 mV/K, so slow_hot lies lowest and fast_cold highest
test devices-3.1 {npn13G2 Vbe at 0.3 mA at the three corners} -body {
    set tables [reference_tables]
    set values [lmap corner {typical slow_hot fast_cold} {spaq::devices::vbe [dict get $tables $corner] 3e-4}]
    lassign $values typical hot cold
    list [within $typical 0.825 0.01] [expr {$hot < $typical && $typical < $cold}] \
        [within [expr {($hot - $cold) / 165.0}] -0.00077 0.0002]
} -result {1 1 1}

# One unit, w 20 um l 1 um, at 0.1 mA: Vgs about 0.93 V at typical
test devices-3.2 {hv_mirror unit Vgs at 0.1 mA} -body {
    within [spaq::devices::diode_vgs [dict get [reference_tables] typical] 1e-4] 0.93 0.03
} -result 1
test devices-5.1 {corner lines in the order asked, with the temperature} -body {
    spaq::devices::corner_lines [dict get [reference_units] corners slow_hot] {mos res cap hbt}
} -result {{.lib cornerMOShv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs} {.lib cornerHBT.lib hbt_wcs} {.temp 125}}

test devices-5.2 {a library of no corner fails} -body {
    spaq::devices::corner_lines [dict get [reference_units] corners typical] {hbt dio}
} -returnCodes error -result {no corner library "dio"}

cleanupTests

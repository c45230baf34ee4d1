# ==============================================================================
# devices.tcl   DC tables of the kit's npn13G2 and sg13_hv_nmos
# ==============================================================================

namespace eval spaq::devices {
    # Unit current source, as hv_mirror draws it
    variable mos_unit   "w=20u l=1u ng=4"

    # Sweeps, V
    variable vbe_sweep  {0.55 1.05 0.002}
    variable vce_v      1.0
    variable vgs_sweep  {0.5 1.6 0.005}
    variable vds_points {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.4 1.6 1.8 2.0 2.4 2.8 3.3}

    variable mos_corners {typical tt slow_hot ss fast_cold ff}
    variable banner      [string repeat = 78]
}

proc spaq::devices::fail {message} {
    return -code error -errorcode {SPAQ DEVICES} $message
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc spaq::devices::number {value} {
    return [spaq::units::plain $value]
}

# MOS library of a corner: the limits file's process letter, or tt
proc spaq::devices::mos_library {corner} {
    set process tt
    if {[dict exists $corner mos]} {
        set process [dict get $corner mos]
    }
    if {$process ni {tt ss ff sf fs}} {
        fail "MOS process \"$process\" is not one of tt ss ff sf fs"
    }
    return mos_$process
}

# .lib lines of a corner for the libraries named (hbt mos res cap), in that
# order, and its temperature
proc spaq::devices::corner_lines {corner libraries} {
    set lines {}
    foreach library $libraries {
        switch -- $library {
            hbt     { lappend lines ".lib cornerHBT.lib hbt_[dict get $corner hbt]" }
            mos     { lappend lines ".lib cornerMOShv.lib [mos_library $corner]" }
            res     { lappend lines ".lib cornerRES.lib res_[dict get $corner res]" }
            cap     { lappend lines ".lib cornerCAP.lib cap_[dict get $corner cap]" }
            default { fail "no corner library \"$library\"" }
        }
    }
    lappend lines ".temp [number [dict get $corner temp_c]]"
    return $lines
}

proc spaq::devices::deck_lines {name corner} {
    variable mos_unit
    variable vbe_sweep
    variable vce_v
    variable vgs_sweep
    variable vds_points
    variable banner
    set lines [list "DC tables at $name" \
        "* $banner" \
        "* devices_$name.sp   DC tables of npn13G2 and sg13_hv_nmos at $name, written by spaq" \
        "* $banner" \
        "" \
        {*}[corner_lines $corner {hbt mos}] \
        "" \
        "* npn13G2 Nx 1 at a fixed collector-emitter voltage" \
        "vc   c 0 [number $vce_v]" \
        "vb   b 0 0.8" \
        "xq   c b 0 0 npn13G2 Nx=1" \
        "" \
        "* One hv_mirror unit" \
        "vd   d 0 1" \
        "vg   g 0 1" \
        "xm   d g 0 0 sg13_hv_nmos $mos_unit" \
        "" \
        ".control" \
        "save i(vc) i(vb) i(vd) @n.xm.nsg13_hv_nmos\[vdss\]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vb [join $vbe_sweep { }]" \
        "let ic = -i(vc)" \
        "let ib = -i(vb)" \
        "wrdata npn_$name.txt ic ib"]
    set index 0
    foreach vds $vds_points {
        lappend lines \
            "alter vd dc = [number $vds]" \
            "dc vg [join $vgs_sweep { }]" \
            "let id = -i(vd)" \
            "let vdss = @n.xm.nsg13_hv_nmos\[vdss\]" \
            "wrdata mos_${name}_$index.txt id vdss"
        incr index
    }
    lappend lines ".endc" "" ".end"
    return $lines
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Columns of a wrdata file with vector names: the sweep and the named
# vectors, each as a list. A missing file, a missing column, a short or
# garbled row fails.
proc spaq::devices::read_columns {file names} {
    if {![file readable $file]} {
        fail "$file not found"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        fail "$file holds no table"
    }
    set header [join [lindex $lines 0]]
    set expected [concat [list [lindex $header 0]] $names]
    if {$header ne $expected} {
        fail "$file: header \"$header\" is not \"$expected\""
    }
    set columns [lrepeat [llength $expected] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $expected]} {
            fail "$file line $number: cannot read \"$line\""
        }
        set index 0
        foreach value $line {
            if {![spaq::units::is_number $value]} {
                fail "$file line $number: cannot read \"$line\""
            }
            lset columns $index [concat [lindex $columns $index] [list [expr {double($value)}]]]
            incr index
        }
    }
    return $columns
}

# Table of one corner from the files that its deck wrote
proc spaq::devices::read_tables {folder name} {
    variable vds_points
    lassign [read_columns [file join $folder npn_$name.txt] {ic ib}] vbe ic ib
    set previous -Inf
    foreach current $ic {
        if {$current <= $previous} {
            fail "[file join $folder npn_$name.txt]: collector current does not rise with Vbe"
        }
        set previous $current
    }
    set npn [dict create vbe $vbe ic $ic ib $ib]

    set id {}
    set vdss {}
    set vgs {}
    set index 0
    foreach vds $vds_points {
        lassign [read_columns [file join $folder mos_${name}_$index.txt] {id vdss}] vgs row saturation
        lappend id $row
        lappend vdss $saturation
        incr index
    }
    set mos [dict create vgs $vgs vds $vds_points id $id vdss $vdss]
    return [dict create npn $npn mos $mos]
}

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

# One ngspice run per corner. Returns corner -> {npn mos}.
proc spaq::devices::characterise {corners folder} {
    file mkdir $folder
    set result [dict create]
    dict for {name corner} $corners {
        foreach key {hbt temp_c} {
            if {![dict exists $corner $key]} {
                fail "corner $name has no $key"
            }
        }
        set deck devices_$name.sp
        set channel [open [file join $folder $deck] w]
        puts $channel [join [deck_lines $name $corner] \n]
        close $channel
        file delete {*}[glob -nocomplain -directory $folder npn_$name.txt mos_${name}_*.txt]
        spaq::bases::run_deck $folder $deck
        dict set result $name [read_tables $folder $name]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# Index i with xs(i) <= x < xs(i+1) in a rising list, or fail outside it
proc spaq::devices::bracket {xs x what} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        fail "$what [number $x] lies outside the table, [number [lindex $xs 0]] to [number [lindex $xs $last]]"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc spaq::devices::linear {x x0 x1 y0 y1} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Vbe of one Nx 1 device at a collector current, interpolated in log(ic)
proc spaq::devices::vbe {table ic_a} {
    set ic [dict get $table npn ic]
    set vbe [dict get $table npn vbe]
    if {$ic_a <= 0} {
        fail "collector current [number $ic_a] A is not positive"
    }
    set i [bracket $ic $ic_a "collector current"]
    return [linear [expr {log($ic_a)}] [expr {log([lindex $ic $i])}] \
        [expr {log([lindex $ic $i+1])}] [lindex $vbe $i] [lindex $vbe $i+1]]
}

# Current gain of one device at a collector current
proc spaq::devices::beta {table ic_a} {
    set ic [dict get $table npn ic]
    set ib [dict get $table npn ib]
    set i [bracket $ic $ic_a "collector current"]
    set beta0 [expr {[lindex $ic $i] / [lindex $ib $i]}]
    set beta1 [expr {[lindex $ic $i+1] / [lindex $ib $i+1]}]
    return [linear [expr {log($ic_a)}] [expr {log([lindex $ic $i])}] \
        [expr {log([lindex $ic $i+1])}] $beta0 $beta1]
}

# Bilinear value of a MOS table (id or vdss) at vgs and vds
proc spaq::devices::mos_value {table key vgs_v vds_v} {
    set vgs [dict get $table mos vgs]
    set vds [dict get $table mos vds]
    set rows [dict get $table mos $key]
    set i [bracket $vgs $vgs_v "gate voltage"]
    set j [bracket $vds $vds_v "drain voltage"]
    set values {}
    foreach row [list [lindex $rows $j] [lindex $rows $j+1]] {
        lappend values [linear $vgs_v [lindex $vgs $i] [lindex $vgs $i+1] \
            [lindex $row $i] [lindex $row $i+1]]
    }
    return [linear $vds_v [lindex $vds $j] [lindex $vds $j+1] {*}$values]
}

# Drain current of one unit
proc spaq::devices::unit_id {table vgs_v vds_v} {
    return [mos_value $table id $vgs_v $vds_v]
}

proc spaq::devices::unit_vdss {table vgs_v vds_v} {
    return [mos_value $table vdss $vgs_v $vds_v]
}

# Gate voltage of a diode-connected unit at a drain current, by bisection
proc spaq::devices::diode_vgs {table id_a} {
    set vgs [dict get $table mos vgs]
    set vds [dict get $table mos vds]
    set low [expr {max([lindex $vgs 0], [lindex $vds 0])}]
    set high [expr {min([lindex $vgs end], [lindex $vds end])}]
    if {$id_a <= [unit_id $table $low $low] || $id_a >= [unit_id $table $high $high]} {
        fail "diode current [number $id_a] A lies outside the table"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[unit_id $table $middle $middle] < $id_a} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Small-signal emitter resistance dVbe/dIc of one device at a collector
# current, series resistances included
proc spaq::devices::slope {table ic_a} {
    set ic [dict get $table npn ic]
    set vbe [dict get $table npn vbe]
    set i [bracket $ic $ic_a "collector current"]
    set per_log [expr {([lindex $vbe $i+1] - [lindex $vbe $i]) \
        / (log([lindex $ic $i+1]) - log([lindex $ic $i]))}]
    return [expr {$per_log / $ic_a}]
}

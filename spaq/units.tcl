# ==============================================================================
# units.tcl   Unit rppd and cmim values from the kit models
# ==============================================================================

namespace eval spaq::units {
    # Drawn unit sizes
    variable rppd_width_m  1.0e-6
    variable rppd_length_m 2.0e-6
    variable cmim_width_m  20.0e-6
    variable cmim_length_m 20.0e-6
    variable cmim_rf_side_m 14.0e-6

    variable corner_libraries {typ bcs wcs}
}

proc spaq::units::fail {message} {
    return -code error -errorcode {SPAQ UNITS} $message
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Plain decimal number, with no hexadecimal, Inf or NaN
proc spaq::units::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Six significant digits, or as many as asked, with a short exponent
# (1.5e7, 6.032e-13)
proc spaq::units::plain {value {digits 6}} {
    set text [format %.${digits}g $value]
    regsub {e\+?(-?)0*([0-9])} $text {e\1\2} text
    return $text
}

# SPICE number with an optional scale suffix (55m, 1.5E-15, 20u)
proc spaq::units::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        fail "\"$text\" is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# ------------------------------------------------------------------------------
# Corners of the limits file
# ------------------------------------------------------------------------------

# Kit name and corners of a limits file. Returns a dict with kit and corners,
# where corners maps each name to a dict of temp_c, res and cap.
proc spaq::units::read_limits {file} {
    variable corner_libraries
    if {![file readable $file]} {
        fail "limits file $file not found"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set kit ""
    set section ""
    set corners [dict create]
    set entries {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> section]} {
            if {$section eq "corner"} {
                lappend entries [dict create line $number]
            } elseif {$section eq "spec"} {
                lappend rows [dict create line $number]
            }
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            fail "$file line $number: cannot read \"$line\""
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![is_number $value] && $value ni {true false}
                  && ![regexp {^\{.*\}$} $value]} {
            fail "$file line $number: cannot read the value of $key"
        }
        if {$section eq "" && $key eq "kit"} {
            set kit $value
        } elseif {$section eq "corner"} {
            set entry [lindex $entries end]
            dict set entry $key $value
            lset entries end $entry
        } elseif {$section eq "spec"} {
            set row [lindex $rows end]
            dict set row $key $value
            lset rows end $row
        }
    }
    if {$kit eq ""} {
        fail "$file names no kit"
    }

    # Corner entries
    foreach entry $entries {
        set where "$file corner at line [dict get $entry line]"
        foreach key {name temp} {
            if {![dict exists $entry $key]} {
                fail "$where has no $key"
            }
        }
        set name [dict get $entry name]
        set temp [dict get $entry temp]
        if {![is_number $temp]} {
            fail "$where: temp $temp is not a number"
        }
        set corner [dict create temp_c [expr {double($temp)}]]
        foreach device {res cap hbt} {
            set library typ
            if {[dict exists $entry $device]} {
                set library [dict get $entry $device]
            }
            if {$library ni $corner_libraries} {
                fail "$where: $device $library is not one of $corner_libraries"
            }
            dict set corner $device $library
        }
        set process tt
        if {[dict exists $entry process]} {
            set process [dict get $entry process]
        }
        if {$process ni {tt ss ff sf fs}} {
            fail "$where: process $process is not one of tt ss ff sf fs"
        }
        dict set corner mos $process
        if {[dict exists $corners $name]} {
            fail "$file lists corner $name twice"
        }
        dict set corners $name $corner
    }

    # Lower and upper limits of the rows
    set limits [dict create]
    set upper [dict create]
    foreach row $rows {
        foreach {bound key} {min limits max upper} {
            if {[dict exists $row name] && [dict exists $row $bound]} {
                if {![is_number [dict get $row $bound]]} {
                    fail "$file row at line [dict get $row line]: $bound [dict get $row $bound] is not a number"
                }
                dict set $key [dict get $row name] [expr {double([dict get $row $bound])}]
            }
        }
    }
    return [dict create kit $kit corners $corners minimum $limits maximum $upper]
}

# ------------------------------------------------------------------------------
# Kit model files
# ------------------------------------------------------------------------------

proc spaq::units::read_text {file} {
    return [spaq::read_text $file "kit model file" {SPAQ UNITS}]
}

# Lines of a .subckt, .model or .LIB block, with continuations joined
proc spaq::units::block {text file opening closing} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase $opening $line]} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        if {[regexp -nocase $closing $line]} {
            return $lines
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s*;.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    fail "$file has no block matching \"$opening\" closed by \"$closing\""
}

# name=value pairs of a list of lines
proc spaq::units::assignments {lines} {
    set values [dict create]
    foreach line $lines {
        regsub -all {\s*=\s*} $line {=} line
        if {[regexp -nocase {^\.model\s} $line]} {
            regsub -all {[()]} $line { } line
        }
        foreach word [split $line] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
    }
    return $values
}

proc spaq::units::take_number {values key file where} {
    if {![dict exists $values $key]} {
        fail "$file: $where has no $key"
    }
    set value [dict get $values $key]
    if {[catch {spice_number $value} number]} {
        fail "$file: $where gives $key as \"$value\", not a number"
    }
    return $number
}

proc spaq::units::expect {values key expected file where} {
    if {![dict exists $values $key] || [dict get $values $key] ne $expected} {
        fail "$file: $where does not give $key=$expected, the form the unit equations assume"
    }
}

# Parameters of rppd and cap_cmim from the kit's ngspice models
proc spaq::units::read_kit {models_dir} {
    variable corner_libraries
    if {![file isdirectory $models_dir]} {
        fail "kit models $models_dir not found"
    }
    set kit [dict create]

    # rppd subcircuit and its r3_cmc model
    set file [file join $models_dir resistors_mod.lib]
    set text [read_text $file]
    set subckt [assignments [block $text $file {^\.subckt\s+rppd\s} {^\.ends\s+rppd}]]
    set where "subckt rppd"
    if {![dict exists $subckt weff] ||
        ![regexp {^w\+(.+)$} [dict get $subckt weff] -> offset]} {
        fail "$file: $where does not give weff=w+offset"
    }
    dict set kit rppd_width_offset_m [spice_number $offset]
    expect $subckt leff {(b+1)*l+(2/kappa*weff+ps)*b} $file $where
    expect $subckt rz {rzspec/w-(postsim>0)*rqrc/w} $file $where
    dict set kit rppd_rzspec [take_number $subckt rzspec $file $where]
    dict set kit rppd_rqrc [take_number $subckt rqrc $file $where]

    set model [assignments [block $text $file {^\.model\s+res_rppd\s+r3_cmc} {^\.ends\s+rppd}]]
    set where "model res_rppd"
    expect $model rsh rsh_rppd $file $where
    expect $model rc rz $file $where
    dict set kit rppd_xw_um [take_number $model xw $file $where]
    foreach key {tc1 tc2 tc1rc} {
        dict set kit rppd_$key [take_number $model $key $file $where]
    }
    foreach key {xl tc2rc rcw tc1l tc1w tc1wl tc2l tc2w tc2wl} {
        if {[dict exists $model $key]} {
            fail "$file: $where sets $key, which the unit equations leave out"
        }
    }
    dict set kit rppd_tnom_c 27.0
    if {[dict exists $model tnom]} {
        dict set kit rppd_tnom_c [take_number $model tnom $file $where]
    }

    # cap_cmim subcircuit and its cmim_core model
    set file [file join $models_dir capacitors_mod.lib]
    set text [read_text $file]
    set model [assignments [block $text $file {^\.model\s+cmim_core\s+C\s} {^\.subckt}]]
    set where "model cmim_core"
    expect $model cj cap_carea $file $where
    foreach key {cjsw tc1 tc2 tnom} {
        dict set kit cmim_$key [take_number $model $key $file $where]
    }
    set subckt [block $text $file {^\.subckt\s+cap_cmim\s} {^\.ends\s+cap_cmim}]
    set series ""
    foreach line $subckt {
        if {[regexp -nocase {^R\S*\s+PLUS\s+\S+\s+r=(\S+)$} $line -> series]} {
            break
        }
    }
    if {$series eq ""} {
        fail "$file: subckt cap_cmim has no series resistor from PLUS"
    }
    dict set kit cmim_series_ohm [spice_number $series]

    # Corner libraries
    foreach {name library parameter key} {
        cornerRES.lib res rsh_rppd rsh
        cornerCAP.lib cap cap_carea carea
    } {
        set file [file join $models_dir $name]
        set text [read_text $file]
        foreach corner $corner_libraries {
            set lines [block $text $file "^\\.LIB\\s+${library}_$corner\$" {^\.ENDL}]
            set values [assignments $lines]
            if {![dict exists $values $parameter]} {
                fail "$file: library ${library}_$corner has no $parameter"
            }
            set value [dict get $values $parameter]
            set factors [split $value *]
            set product 1.0
            foreach factor $factors {
                if {[catch {spice_number $factor} number]} {
                    fail "$file: library ${library}_$corner gives $parameter as \"$value\""
                }
                set product [expr {$product * $number}]
            }
            dict set kit ${key}_$corner $product
        }
    }
    return $kit
}

# ------------------------------------------------------------------------------
# Unit values
# ------------------------------------------------------------------------------

# One rppd unit, w 1.0 um, l 2.0 um, b 0. The r3_cmc body is rsh leff/weff
# with weff the drawn width plus the subcircuit's offset plus xw. Each of the
# two heads adds rc = rzspec/w, which follows tc1rc and not the sheet
# resistance corner.
proc spaq::units::rppd_ohm {kit library temp_c} {
    variable rppd_width_m
    variable rppd_length_m
    set dt [expr {$temp_c - [dict get $kit rppd_tnom_c]}]

    set width_um [expr {($rppd_width_m + [dict get $kit rppd_width_offset_m]) * 1e6 \
        + [dict get $kit rppd_xw_um]}]
    set length_um [expr {$rppd_length_m * 1e6}]
    set body_ohm [expr {[dict get $kit rsh_$library] * $length_um / $width_um \
        * (1.0 + $dt * ([dict get $kit rppd_tc1] + $dt * [dict get $kit rppd_tc2]))}]

    set head_ohm [expr {[dict get $kit rppd_rzspec] / $rppd_width_m \
        * (1.0 + $dt * [dict get $kit rppd_tc1rc])}]
    return [expr {$body_ohm + 2.0 * $head_ohm}]
}

# One cap_cmim unit, 20 um x 20 um, area and perimeter terms with the model's
# geometry in um
proc spaq::units::cmim_f {kit library temp_c {width_m ""} {length_m ""}} {
    variable cmim_width_m
    variable cmim_length_m
    if {$width_m eq ""} {
        set width_m $cmim_width_m
        set length_m $cmim_length_m
    }
    set dt [expr {$temp_c - [dict get $kit cmim_tnom]}]
    set width_um  [expr {$width_m * 1e6}]
    set length_um [expr {$length_m * 1e6}]
    set plate_f [expr {[dict get $kit carea_$library] * $width_um * $length_um \
        + [dict get $kit cmim_cjsw] * 2.0 * ($width_um + $length_um)}]
    return [expr {$plate_f \
        * (1.0 + $dt * ([dict get $kit cmim_tc1] + $dt * [dict get $kit cmim_tc2]))}]
}

# Admittance of one cap_cmim unit with its series resistor, as {re im}
proc spaq::units::cmim_admittance {kit library temp_c frequency_hz} {
    set reactance [expr {-1.0 / (2.0 * acos(-1.0) * $frequency_hz \
        * [cmim_f $kit $library $temp_c])}]
    set resistance [dict get $kit cmim_series_ohm]
    set size [expr {$resistance * $resistance + $reactance * $reactance}]
    return [list [expr {$resistance / $size}] [expr {-$reactance / $size}]]
}

# Unit values at each corner of a limits file. Returns a dict with kit,
# models_dir and, for each corner, rppd_ohm, cmim_f and rc_scale against
# the corner named typical.
proc spaq::units::values {limits_file pdk_root} {
    set limits [read_limits $limits_file]
    set models_dir [file join $pdk_root [dict get $limits kit] libs.tech ngspice models]
    set kit [read_kit $models_dir]

    set corners [dict create]
    dict for {name corner} [dict get $limits corners] {
        dict set corners $name rppd_ohm [rppd_ohm $kit [dict get $corner res] [dict get $corner temp_c]]
        dict set corners $name cmim_f [cmim_f $kit [dict get $corner cap] [dict get $corner temp_c]]
        dict set corners $name cmim_rf_f [cmim_f $kit [dict get $corner cap] [dict get $corner temp_c] \
            $spaq::units::cmim_rf_side_m $spaq::units::cmim_rf_side_m]
        dict set corners $name temp_c [dict get $corner temp_c]
        dict set corners $name res [dict get $corner res]
        dict set corners $name cap [dict get $corner cap]
        dict set corners $name hbt [dict get $corner hbt]
        dict set corners $name mos [dict get $corner mos]
    }
    if {![dict exists $corners typical]} {
        fail "$limits_file has no corner named typical"
    }
    set typical_rc [expr {[dict get $corners typical rppd_ohm] * [dict get $corners typical cmim_f]}]
    dict for {name corner} $corners {
        dict set corners $name rc_scale \
            [expr {[dict get $corner rppd_ohm] * [dict get $corner cmim_f] / $typical_rc}]
    }
    foreach row {if_image_rejection rf_sequence_rejection lo_sequence_rejection} {
        if {![dict exists $limits minimum $row]} {
            fail "$limits_file has no lower limit of the row $row"
        }
    }
    if {![dict exists $limits maximum core_area]} {
        fail "$limits_file has no upper limit of the row core_area"
    }
    return [dict create kit [dict get $limits kit] models_dir $models_dir \
        parameters $kit corners $corners core_area_um2 [dict get $limits maximum core_area] \
        if_row_db [dict get $limits minimum if_image_rejection] \
        rf_row_db [dict get $limits minimum rf_sequence_rejection] \
        lo_row_db [dict get $limits minimum lo_sequence_rejection]]
}

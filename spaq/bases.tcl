# ==============================================================================
# bases.tcl   Small-signal load of the multiplier bases
# ==============================================================================

namespace eval spaq::bases {
    # Operating point of one multiplier input device of each kind
    variable devices {
        rf {
            nx                2
            ic_a              0.6e-3
            degeneration_ohm  100
            base_v            1.42
            collector_v       1.32
            bases_per_net     2
        }
        lo {
            nx                1
            ic_a              0.3e-3
            degeneration_ohm  0
            base_v            2.16
            collector_v       2.58
            bases_per_net     4
        }
    }

    variable operating {ic ib vbe gm gpi gx cbe cbc cbep}
    variable tail_f    1.0
    variable rule      [string repeat - 78]
    variable banner    [string repeat = 78]
}

proc spaq::bases::fail {message} {
    return -code error -errorcode {SPAQ BASES} $message
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Set the operating point of a kind, as the multiplier's sizing found it
proc spaq::bases::operate {kind ic_a base_v collector_v degeneration_ohm} {
    variable devices
    device $kind
    foreach key {ic_a base_v collector_v degeneration_ohm} {
        dict set devices $kind $key [set $key]
    }
}

proc spaq::bases::device {kind} {
    variable devices
    if {![dict exists $devices $kind]} {
        fail "unknown base kind \"$kind\", not one of [dict keys $devices]"
    }
    return [dict get $devices $kind]
}

# Corners as name -> {hbt temp_c}. A corner without hbt takes the typical
# library, as the limits file writes its typical corner.
proc spaq::bases::checked_corners {corners} {
    set libraries $spaq::units::corner_libraries
    if {[catch {dict size $corners} size] || $size == 0} {
        fail "corners \"$corners\" are not a dict of one or more corners"
    }
    set checked [dict create]
    dict for {name corner} $corners {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail "corner name \"$name\" is not lower case letters, digits and underscores"
        }
        if {[catch {dict exists $corner temp_c} found] || !$found} {
            fail "corner $name has no temp_c"
        }
        set temp_c [dict get $corner temp_c]
        if {![spaq::units::is_number $temp_c]} {
            fail "corner $name: temp_c \"$temp_c\" is not a number"
        }
        set hbt typ
        if {[dict exists $corner hbt]} {
            set hbt [dict get $corner hbt]
        }
        if {$hbt ni $libraries} {
            fail "corner $name: hbt \"$hbt\" is not one of $libraries"
        }
        dict set checked $name [dict create hbt $hbt temp_c [expr {double($temp_c)}]]
    }
    return $checked
}

proc spaq::bases::checked_frequencies {frequencies_hz} {
    if {[catch {llength $frequencies_hz} count] || $count == 0} {
        fail "no frequencies to characterise the bases at"
    }
    foreach frequency_hz $frequencies_hz {
        if {![spaq::units::is_number $frequency_hz] || $frequency_hz <= 0} {
            fail "frequency \"$frequency_hz\" is not a positive number"
        }
    }
    return $frequencies_hz
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc spaq::bases::number {value} {
    return [spaq::units::plain $value]
}

# Lines of one biased device. The tail sink carries ic_a plus the base
# current, mirrored from the base source, so the collector carries exactly
# ic_a. The tail capacitor holds the tail at AC ground.
proc spaq::bases::device_lines {kind} {
    variable rule
    variable tail_f
    set device [device $kind]
    set nx [dict get $device nx]
    set degeneration_ohm [dict get $device degeneration_ohm]
    set title [format "%s base, npn13G2 Nx %d at %.3g mA" $kind $nx [expr {[dict get $device ic_a] * 1e3}]]
    if {$degeneration_ohm != 0} {
        append title ", [number $degeneration_ohm] ohm degeneration"
    }
    set lines [list "" "* $rule" "* $title" "* $rule" ""]

    set emitter e_$kind
    if {$degeneration_ohm == 0} {
        set emitter tail_$kind
    }
    lappend lines \
        [format "%-11s %-11s %-11s dc %s ac 1" vb_$kind b_$kind 0 [number [dict get $device base_v]]] \
        [format "%-11s %-11s %-11s dc %s" vc_$kind c_$kind 0 [number [dict get $device collector_v]]] \
        [format "%-11s %-11s %-11s %-11s %-11s npn13G2 Nx=%d" x$kind c_$kind b_$kind $emitter 0 $nx]
    if {$degeneration_ohm != 0} {
        lappend lines [format "%-11s %-11s %-11s %s" rdeg_$kind $emitter tail_$kind [number $degeneration_ohm]]
    }
    lappend lines \
        [format "%-11s %-11s %-11s %s" ctail_$kind tail_$kind 0 [number $tail_f]] \
        [format "%-11s %-11s %-11s dc %s" itail_$kind tail_$kind 0 [number [dict get $device ic_a]]] \
        [format "%-11s %-11s %-11s %-11s -1" fbase_$kind tail_$kind 0 vb_$kind]
    return $lines
}

proc spaq::bases::deck_lines {name corner frequencies_hz} {
    variable devices
    variable operating
    variable rule
    variable banner
    set lines [list "Multiplier base admittance at $name" \
        "* $banner" \
        "* bases_$name.sp   Multiplier base admittance at $name, written by spaq" \
        "* $banner" \
        "" \
        {*}[spaq::devices::corner_lines $corner {hbt}]]
    foreach kind [dict keys $devices] {
        lappend lines {*}[device_lines $kind]
    }

    lappend lines "" "* $rule" "* Operating point and admittance, Y = -i(vb)" "* $rule" "" \
        ".control" "op"
    foreach kind [dict keys $devices] {
        foreach quantity $operating {
            lappend lines "let ${kind}_$quantity = @q.x$kind.qnpn13g2\[$quantity\]" \
                "echo \"${kind}_$quantity = \$&${kind}_$quantity\""
        }
    }
    set index 1
    foreach frequency_hz $frequencies_hz {
        lappend lines "" "ac lin 1 [number $frequency_hz] [number $frequency_hz]"
        foreach kind [dict keys $devices] {
            lappend lines \
                "let ${kind}_y = -i(vb_$kind)" \
                "let ${kind}_g = real(${kind}_y)" \
                "let ${kind}_c = imag(${kind}_y) / (2 * pi * real(frequency))" \
                "echo \"${kind}_g_$index = \$&${kind}_g\"" \
                "echo \"${kind}_c_$index = \$&${kind}_c\""
        }
        incr index
    }
    lappend lines ".endc" "" ".end"
    return $lines
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# Full path of a program on PATH. Tcl's auto_execok caches its answers, so
# PATH is read here on each call.
proc spaq::bases::program {name} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            set file [file join $folder $name]
            if {$folder ne "" && [file isfile $file] && [file executable $file]} {
                return $file
            }
        }
    }
    fail "$name not found on PATH"
}

# Run ngspice in batch on a deck in its folder, one thread, with the kit's
# .spiceinit beside the deck. Returns the output, kept in the deck's .log.
# Its stderr goes to a file of its own, because the notes that ngspice
# writes there (gmin stepping at 125 C) would break lines of the output.
proc spaq::bases::run_deck {folder deck} {
    set ngspice [program ngspice]
    file copy -force [file join [spaq::pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set log [file rootname $deck].log
    set errors [file rootname $deck].err

    set saved [dict create]
    foreach {key value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec $ngspice -b $deck > $log 2> $errors} message]
    } finally {
        cd $here
        foreach key {PDK OMP_NUM_THREADS} {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset ::env($key)
            }
        }
    }

    set output ""
    set error_text ""
    foreach file [list $log $errors] variable {output error_text} {
        if {[file readable [file join $folder $file]]} {
            set channel [open [file join $folder $file] r]
            set $variable [read $channel]
            close $channel
        }
    }
    set reason [lsearch -inline -regexp [split $error_text\n$output \n] {(?i)^\s*error}]
    if {$status != 0} {
        if {$reason eq ""} {
            set reason [lindex [split [string trim $error_text\n$message] \n] end]
        }
        fail "ngspice failed on [file join $folder $deck] ([string trim $reason]), see [file join $folder $errors]"
    }
    if {$reason ne ""} {
        fail "ngspice reported \"[string trim $reason]\" on [file join $folder $deck], see [file join $folder $errors]"
    }
    return $output
}

# Admittance and operating point of each kind from an ngspice output, as
# kind -> {admittance {{g_s c_f} ...} op {quantity value ...}}. An error
# line, a garbled or repeated figure, a missing one and a G or C that is not
# positive all fail.
proc spaq::bases::parse {text count {where "ngspice output"}} {
    variable devices
    variable operating
    set kinds [dict keys $devices]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^error} $line]} {
            fail "$where line $number: ngspice reported \"$line\""
        }
        if {![regexp {^([a-z]+)_} $line -> kind] || $kind ni $kinds} {
            continue
        }
        if {![regexp {^[a-z]+_([a-z]+)(?:_([0-9]+))?\s*=\s*(\S+)$} $line -> quantity index value]
            || ![spaq::units::is_number $value]} {
            fail "$where line $number: cannot read \"$line\""
        }
        if {$index eq ""} {
            if {$quantity ni $operating} {
                fail "$where line $number: unknown figure in \"$line\""
            }
            set key [list $kind op $quantity]
        } else {
            set index [scan $index %d]
            if {$quantity ni {g c} || $index < 1 || $index > $count} {
                fail "$where line $number: unknown figure in \"$line\""
            }
            set key [list $kind $quantity $index]
        }
        if {[dict exists $values {*}$key]} {
            fail "$where line $number: [join $key _] is printed twice"
        }
        dict set values {*}$key [expr {double($value)}]
    }

    set result [dict create]
    foreach kind $kinds {
        set op [dict create]
        foreach quantity $operating {
            if {![dict exists $values $kind op $quantity]} {
                fail "$where has no ${kind}_$quantity"
            }
            dict set op $quantity [dict get $values $kind op $quantity]
        }
        set admittance {}
        for {set i 1} {$i <= $count} {incr i} {
            set pair {}
            foreach quantity {g c} {
                if {![dict exists $values $kind $quantity $i]} {
                    fail "$where has no ${kind}_${quantity}_$i"
                }
                set value [dict get $values $kind $quantity $i]
                if {$value <= 0} {
                    fail "$where gives ${kind}_${quantity}_$i = $value, not positive"
                }
                lappend pair $value
            }
            lappend admittance $pair
        }
        dict set result $kind [dict create admittance $admittance op $op]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

# One ngspice run per corner with every kind in its deck. Returns corner ->
# kind -> {admittance op}, and fails when a collector current is not the one
# set.
proc spaq::bases::characterise {corners frequencies_hz folder} {
    variable devices
    set corners [checked_corners $corners]
    set frequencies_hz [checked_frequencies $frequencies_hz]
    file mkdir $folder

    set result [dict create]
    dict for {name corner} $corners {
        set deck bases_$name.sp
        set channel [open [file join $folder $deck] w]
        puts $channel [join [deck_lines $name $corner $frequencies_hz] \n]
        close $channel

        set output [run_deck $folder $deck]
        set kinds [parse $output [llength $frequencies_hz] [file join $folder $deck]]
        dict for {kind values} $kinds {
            set ic_a [dict get $devices $kind ic_a]
            set measured_a [dict get $values op ic]
            if {abs($measured_a / $ic_a - 1.0) > 1e-4} {
                fail "[file join $folder $deck]: $kind collector current $measured_a A, not $ic_a A"
            }
        }
        dict set result $name $kinds
    }
    return $result
}

# Base admittance of every kind as kind -> corner -> list of {g_s c_f}, one
# pair per frequency
proc spaq::bases::admittances {corners frequencies_hz folder} {
    set result [dict create]
    dict for {name kinds} [characterise $corners $frequencies_hz $folder] {
        dict for {kind values} $kinds {
            dict set result $kind $name [dict get $values admittance]
        }
    }
    return $result
}

proc spaq::bases::admittance {kind corners frequencies_hz folder} {
    device $kind
    return [dict get [admittances $corners $frequencies_hz $folder] $kind]
}

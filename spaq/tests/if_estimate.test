# ==============================================================================
# if_estimate.test   Tests of the wiring estimate of the tiled filter
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set extract_tech [file join [spaq::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]

# Extraction rules of a Magic tech file as a dict. Sheet and cut resistance
# come from the first (),(lvs) block, and area, fringe, sidewall, offset and
# overlap from the first lines of the typical variant (), in aF and um. A
# missing file or value is an error.
proc extract_rules {file} {
    if {![file readable $file]} {
        error "Magic extract tech file $file not found"
    }
    set rules [dict create]
    set variants ""
    set resist_blocks 0
    foreach line [split [read_text $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words keyword
        if {$keyword eq "variants"} {
            set variants [lindex $words 1]
            if {$variants eq "(),(lvs)"} {
                incr resist_blocks
            }
            continue
        }
        if {$keyword eq "sidehalo" && ![dict exists $rules halo_um]} {
            dict set rules halo_um [expr {double([lindex $words 1])}]
        }

        # Resistance in milliohm
        if {$variants eq "(),(lvs)" && $resist_blocks == 1} {
            if {[regexp {^\s*resist\s+\(allm[1-7]\)/(metal[1-7])\s+([0-9.]+)\s*$} $line -> layer value]} {
                dict set rules sheet_ohm $layer [expr {$value / 1000.0}]
            } elseif {[regexp {^\s*contact\s+(pc|via[1-6])\s+([0-9.]+)\s*$} $line -> cut value]} {
                dict set rules cut_ohm $cut [expr {$value / 1000.0}]
            }
        }

        # Capacitance of the typical variant
        if {"()" ni [split $variants ,]} {
            continue
        }
        if {[regexp {^default(areacap|perimeter)$} $keyword -> kind] && [llength $words] == 4} {
            lassign $words - types layer value
            set key [dict get {areacap area perimeter fringe} $kind]
            if {[string match allm* $types] && ![dict exists $rules $key $layer]} {
                dict set rules $key $layer [expr {double($value)}]
            }
        } elseif {$keyword eq "defaultsidewall" && [llength $words] == 5} {
            lassign $words - types layer value offset
            if {[string match allm* $types] && ![dict exists $rules sidewall $layer]} {
                dict set rules sidewall $layer [expr {double($value)}]
                dict set rules offset $layer [expr {double($offset)}]
            }
        } elseif {$keyword eq "defaultoverlap" && [llength $words] == 6} {
            lassign $words - upper_types upper - lower value
            set pair [list $lower $upper]
            if {[string match allm* $upper_types] && [string match metal* $lower]
                    && ![dict exists $rules overlap $pair]} {
                dict set rules overlap $pair [expr {double($value)}]
            }
        }
    }

    # Every value the estimate takes
    foreach layer {metal1 metal2 metal3 metal4 metal5 metal6} {
        if {![dict exists $rules sheet_ohm $layer]} {
            error "$file has no sheet resistance of $layer in the (),(lvs) block"
        }
    }
    foreach cut {pc via1 via2 via3 via4 via5} {
        if {![dict exists $rules cut_ohm $cut]} {
            error "$file has no contact resistance of $cut in the (),(lvs) block"
        }
    }
    foreach key {area fringe sidewall offset} {
        foreach layer {metal2 metal3 metal4 metal5 metal6} {
            if {![dict exists $rules $key $layer]} {
                error "$file has no $key of $layer in the () variant"
            }
        }
    }
    if {![dict exists $rules halo_um]} {
        error "$file has no sidehalo"
    }
    return $rules
}

# Parallel Metal3 wire of a net at y1_um, width_um wide from x1_um to x2_um
proc wire {net y1_um width_um x1_um x2_um} {
    return [dict create net $net layer metal3 x1_um $x1_um x2_um $x2_um \
        y1_um $y1_um y2_um [expr {$y1_um + $width_um}]]
}

# Couplings that neighbours finds among a list of wires
proc couplings_of {wires} {
    set pairs [dict create]
    spaq::if_estimate::neighbours pairs $wires y x metal3
    return $pairs
}

# Tiled filter of two strings a phase in every stage, so that the common
# centroid order ABCD DCBA balances the phases
proc tiled_record {} {
    if {![info exists ::tiled_record]} {
        set sizing [dict create if_stages 4 if_c_units {6 4 2 2} \
            if_r_series {5 5 4 8} if_r_parallel {2 2 2 2}]
        spaq::if_tiling::if_script $sizing {cells}
        set ::tiled_record [spaq::if_tiling::record]
    }
    return $::tiled_record
}

proc tiled_estimate {} {
    return [spaq::if_estimate::estimate [tiled_record] 4 593.8]
}

# Record with one field of its first entry of a kind replaced
proc altered_record {kind field value} {
    set record [tiled_record]
    set entries [dict get $record $kind]
    set entry [lindex $entries 0]
    dict set entry $field $value
    lset entries 0 $entry
    dict set record $kind $entries
    return $record
}

# ------------------------------------------------------------------------------
# One wire and one via
# ------------------------------------------------------------------------------

test if_estimate-1.1 {Metal3 bus of 200 by 1.2 um against the hand values} -body {
    set ohm [expr {0.088 * 200.0 / 1.2}]
    set ground [expr {(200.0 * 1.2 * 11.994 + 2.0 * (200.0 + 1.2) * 31.352) * 1e-18}]
    set coupling [expr {37.679 * 150.0 / (1.0 - 0.045) * 1e-18}]
    list [within_ratio [spaq::if_estimate::wire_ohm metal3 200.0 1.2] $ohm 1e-9] \
         [within_ratio [spaq::if_estimate::ground_f metal3 200.0 1.2] $ground 1e-9] \
         [within_ratio [spaq::if_estimate::sidewall_f metal3 150.0 1.0] $coupling 1e-9]
} -result {1 1 1}

test if_estimate-1.2 {a wire drawn right to left has the same values} -body {
    list [expr {[spaq::if_estimate::wire_ohm metal3 -200.0 1.2] == [spaq::if_estimate::wire_ohm metal3 200.0 1.2]}] \
         [expr {[spaq::if_estimate::ground_f metal3 -200.0 1.2] == [spaq::if_estimate::ground_f metal3 200.0 1.2]}]
} -result {1 1}

test if_estimate-1.3 {via2 cuts: one over 0.5 by 0.5 um, 3 by 7 over 1.1 by 2.9 um} -body {
    list [spaq::if_estimate::cut_count 0.5 0.19 0.22 0.005] \
         [spaq::if_estimate::cut_count 1.1 0.19 0.22 0.005] \
         [spaq::if_estimate::cut_count 2.9 0.19 0.22 0.005] \
         [spaq::if_estimate::via_ohm via2 0.5 0.5] \
         [within_ratio [spaq::if_estimate::via_ohm via2 1.1 2.9] [expr {9.0 / 21}] 1e-12]
} -result {1 3 7 9.0 1}

# Two cuts of 0.19 um with 0.22 um between and 5 nm borders need 0.61 um
test if_estimate-1.4 {a side just short of two cuts holds one} -body {
    list [spaq::if_estimate::cut_count 0.61 0.19 0.22 0.005] [spaq::if_estimate::cut_count 0.609 0.19 0.22 0.005]
} -result {2 1}

test if_estimate-1.5 {head contacts of unit_rppd} -body {
    list [spaq::if_estimate::via_ohm pc 0.86 0.16] [spaq::if_estimate::via_ohm via1 0.86 0.28] \
         [spaq::if_estimate::vias_ohm $spaq::if_estimate::rppd_head] \
         [within [spaq::if_estimate::rppd_head_excess_ohm 4.5e-6] 10.0 1e-9]
} -result {5.0 4.5 9.5 1}

test if_estimate-1.6 {a layer without sheet resistance fails} -body {
    spaq::if_estimate::wire_ohm metal9 100.0 1.2
} -returnCodes error -result {no sheet resistance for metal9}

test if_estimate-1.7 {a wire of zero width fails} -body {
    spaq::if_estimate::wire_ohm metal3 100.0 0.0
} -returnCodes error -result {metal3 wire of width 0.0 um}

test if_estimate-1.8 {a cut without resistance fails} -body {
    spaq::if_estimate::via_ohm via9 0.5 0.5
} -returnCodes error -result {no cut resistance for via9}

test if_estimate-1.9 {a layer without capacitance values fails} -body {
    spaq::if_estimate::ground_f metal1 100.0 1.2
} -returnCodes error -result {no capacitance values for metal1}

# Metal3's offset is -0.045 um, so a spacing of 0.045 um or less has no
# meaning in the sidewall formula
test if_estimate-1.10 {sidewall spacing at the offset fails, just past it does not} -body {
    list [catch {spaq::if_estimate::sidewall_f metal3 100.0 0.045} message] $message \
         [expr {[spaq::if_estimate::sidewall_f metal3 100.0 0.046] > 0}]
} -result {1 {metal3 wires 0.045 um apart} 1}

# ------------------------------------------------------------------------------
# Kit's extraction rules
# ------------------------------------------------------------------------------

test if_estimate-2.1 {sheet resistance of metal1 to metal6 equals the kit's} -body {
    set rules [extract_rules $extract_tech]
    set wrong {}
    dict for {layer ohm} $spaq::if_estimate::sheet_ohm {
        if {$ohm != [dict get $rules sheet_ohm $layer]} {
            lappend wrong "$layer $ohm [dict get $rules sheet_ohm $layer]"
        }
    }
    list [dict keys $spaq::if_estimate::sheet_ohm] $wrong
} -result {{metal1 metal2 metal3 metal4 metal5 metal6} {}}

test if_estimate-2.2 {resistance per cut of pc and via1 to via5 equals the kit's} -body {
    set rules [extract_rules $extract_tech]
    set wrong {}
    dict for {cut values} $spaq::if_estimate::cuts {
        set ohm [lindex $values 0]
        if {$ohm != [dict get $rules cut_ohm $cut]} {
            lappend wrong "$cut $ohm [dict get $rules cut_ohm $cut]"
        }
    }
    list [dict keys $spaq::if_estimate::cuts] $wrong
} -result {{pc via1 via2 via3 via4 via5} {}}

test if_estimate-2.3 {area, fringe, sidewall and offset of metal2 to metal6 equal the kit's} -body {
    set rules [extract_rules $extract_tech]
    set wrong {}
    dict for {layer values} $spaq::if_estimate::capacitance {
        foreach key {area fringe sidewall offset} value $values {
            if {$value != [dict get $rules $key $layer]} {
                lappend wrong "$layer $key $value [dict get $rules $key $layer]"
            }
        }
    }
    list [dict keys $spaq::if_estimate::capacitance] $wrong
} -result {{metal2 metal3 metal4 metal5 metal6} {}}

test if_estimate-2.4 {overlap of crossing metals and the sidehalo equal the kit's} -body {
    set rules [extract_rules $extract_tech]
    set wrong {}
    dict for {pair value} $spaq::if_estimate::overlap_af {
        if {$value != [dict get $rules overlap $pair]} {
            lappend wrong "$pair $value [dict get $rules overlap $pair]"
        }
    }
    list [dict size $spaq::if_estimate::overlap_af] $wrong [expr {$spaq::if_estimate::halo_um == [dict get $rules halo_um]}]
} -result {3 {} 1}

test if_estimate-2.5 {a missing tech file fails} -body {
    extract_rules [file join $test_build wiring nokit-extract.tech]
} -returnCodes error -match glob -result {Magic extract tech file */nokit-extract.tech not found}

test if_estimate-2.6 {a tech file without its (),(lvs) block fails} -body {
    set file [file join $test_build wiring garbled-extract.tech]
    write_text $file [string map {"variants (),(lvs)" "variants (lvs)"} [read_text $extract_tech]]
    extract_rules $file
} -returnCodes error -match glob -result {*garbled-extract.tech has no sheet resistance of metal1 in the (),(lvs) block}

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

test if_estimate-3.1 {nets of a four-stage filter as nodes} -body {
    lmap net {if_i_p if2_q_n if3_i_p if_out_p if_out_n vss} {spaq::if_estimate::node $net 4}
} -result {{0 0} {2 3} {3 0} {4 0} {4 2} ground}

test if_estimate-3.2 {a net past the last stage fails} -body {
    spaq::if_estimate::node if4_i_p 4
} -returnCodes error -result {net if4_i_p lies past stage 4}

test if_estimate-3.3 {a net that is not the filter's fails} -body {
    spaq::if_estimate::node foo 4
} -returnCodes error -result {net foo is not a net of the filter}

# Output k of a stage is fed from input k-1 through its capacitor
test if_estimate-3.4 {the capacitor across two nodes in both orders} -body {
    list [spaq::if_estimate::across {0 3} {1 0} 4] [spaq::if_estimate::across {1 0} {0 3} 4] \
         [spaq::if_estimate::across {1 1} {2 2} 4] [spaq::if_estimate::across {2 2} {1 1} 4]
} -result {{1 0} {1 0} {2 2} {2 2}}

test if_estimate-3.5 {capacitors into the joined outputs in both orders} -body {
    list [spaq::if_estimate::across {3 3} {4 0} 4] [spaq::if_estimate::across {4 0} {3 0} 4] \
         [spaq::if_estimate::across {3 1} {4 2} 4] [spaq::if_estimate::across {4 2} {3 2} 4]
} -result {{4 0} {4 1} {4 2} {4 3}}

test if_estimate-3.6 {nodes that no capacitor joins} -body {
    list [spaq::if_estimate::across {0 0} {1 0} 4] [spaq::if_estimate::across {1 0} {1 1} 4] \
         [spaq::if_estimate::across {0 3} {2 0} 4] [spaq::if_estimate::across {3 0} {4 2} 4] \
         [spaq::if_estimate::across {4 0} {3 2} 4]
} -result {{} {} {} {} {}}

# ------------------------------------------------------------------------------
# Estimate of a tiled filter
# ------------------------------------------------------------------------------

test if_estimate-4.1 {every branch has wire resistance to its resistor and capacitor} -body {
    set estimate [tiled_estimate]
    set series 0
    set caps 0
    foreach s {1 2 3 4} {
        foreach k {0 1 2 3} {
            incr series [expr {[dict get $estimate series_ohm $s $k] > 0}]
            incr caps [expr {[dict get $estimate cap_series_ohm $s $k] > 0}]
        }
    }
    list $series $caps
} -result {16 16}

test if_estimate-4.2 {every node of the filter has a positive shunt} -body {
    set shunts [dict get [tiled_estimate] shunts]
    set nodes [lsort -unique [lmap shunt $shunts {lindex $shunt 0}]]
    list [llength $shunts] [llength $nodes] [llength [lmap shunt $shunts {
        if {[lindex $shunt 1] > 0} {lindex $shunt 0} else continue
    }]]
} -result {18 18 18}

test if_estimate-4.3 {the four phases' series resistances lie within 10 percent} -body {
    set estimate [tiled_estimate]
    lmap s {1 2 3 4} {
        set values [dict values [dict get $estimate series_ohm $s]]
        expr {[tcl::mathfunc::max {*}$values] <= 1.1 * [tcl::mathfunc::min {*}$values]}
    }
} -result {1 1 1 1}

test if_estimate-4.4 {a record without strings, caps, trunks or buses fails} -body {
    lmap key {strings caps trunks buses} {
        catch {spaq::if_estimate::estimate [dict remove [tiled_record] $key] 4 593.8} message
        set message
    }
} -result {{wiring record has no strings} {wiring record has no caps} {wiring record has no trunks} {wiring record has no buses}}

test if_estimate-4.5 {a bus on an unknown layer fails} -body {
    spaq::if_estimate::estimate [altered_record buses layer metal9] 4 593.8
} -returnCodes error -result {no capacitance values for metal9}

test if_estimate-4.6 {a bus of zero width fails} -body {
    set bus [lindex [dict get [tiled_record] buses] 0]
    spaq::if_estimate::estimate [altered_record buses y2_um [dict get $bus y1_um]] 4 593.8
} -returnCodes error -match glob -result {*width*}

test if_estimate-4.7 {a trunk of zero width fails} -body {
    set trunk [lindex [dict get [tiled_record] trunks] 0]
    spaq::if_estimate::estimate [altered_record trunks x2_um [dict get $trunk x1_um]] 4 593.8
} -returnCodes error -result {metal2 wire of width 0.0 um}

test if_estimate-4.8 {a stage count other than the record's fails} -body {
    set fewer [catch {spaq::if_estimate::estimate [tiled_record] 3 593.8} message]
    lappend fewer [string match {net if3_* lies past stage 3} $message]
    set more [catch {spaq::if_estimate::estimate [tiled_record] 5 593.8} message]
    list $fewer $more $message
} -result {{1 1} 1 {wiring record has no resistor string of stage 5 phase i_p}}

test if_estimate-4.9 {a pair found either way adds up under one key} -body {
    set forward [dict create]
    spaq::if_estimate::add_pair forward b a 1e-15
    spaq::if_estimate::add_pair forward a b 2e-15
    set backward [dict create]
    spaq::if_estimate::add_pair backward a b 2e-15
    spaq::if_estimate::add_pair backward b a 1e-15
    spaq::if_estimate::add_pair backward a a 5e-15
    list [dict keys $forward] [within_ratio [dict get $forward {a b}] 3e-15 1e-12] \
         [dict keys $backward] [within_ratio [dict get $backward {a b}] 3e-15 1e-12]
} -result {{{a b}} 1 {{a b}} 1}

test if_estimate-4.10 {three parallel wires: each couples to its nearest, in either order} -body {
    set a [wire a 0.0 1.2 0.0 100.0]
    set b [wire b 2.2 1.2 0.0 100.0]
    set c [wire c 5.4 1.2 0.0 100.0]
    set forward [couplings_of [list $a $b $c]]
    set backward [couplings_of [list $c $a $b]]
    list [dict keys $forward] [expr {$forward eq $backward}] \
         [within_ratio [dict get $forward {a b}] [spaq::if_estimate::sidewall_f metal3 100.0 1.0] 1e-12] \
         [within_ratio [dict get $forward {b c}] [spaq::if_estimate::sidewall_f metal3 100.0 2.0] 1e-12]
} -result {{{a b} {b c}} 1 1 1}

# A wire of 10 um between two of 100 um shields them over its own length
# only. The other 90 um face each other 3.2 um apart.
test if_estimate-4.11 {a wire shorter than the run does not shield the whole run} -body {
    set pairs [couplings_of [list [wire a 0.0 1.2 0.0 100.0] [wire s 2.2 1.2 0.0 10.0] \
        [wire c 4.4 1.2 0.0 100.0]]]
    set outer 0.0
    if {[dict exists $pairs {a c}]} {
        set outer [dict get $pairs {a c}]
    }
    list [lsort [dict keys $pairs]] \
         [expr {$outer >= [spaq::if_estimate::sidewall_f metal3 90.0 3.2] * (1 - 1e-12)
                && $outer <= [spaq::if_estimate::sidewall_f metal3 100.0 3.2] * (1 + 1e-12)}]
} -result {{{a c} {a s} {c s}} 1}

test if_estimate-4.12 {wires 8 um apart couple, 8.01 um apart do not} -body {
    list [dict keys [couplings_of [list [wire a 0.0 1.0 0.0 50.0] [wire b 9.0 1.0 0.0 50.0]]]] \
         [dict keys [couplings_of [list [wire a 0.0 1.0 0.0 50.0] [wire b 9.01 1.0 0.0 50.0]]]]
} -result {{{a b}} {}}

cleanupTests

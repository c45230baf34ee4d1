# ==============================================================================
# line_ladder.test   Tests of the line record, ladder insertion and phase deck
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case_text {name} {
    global cases
    return [read_text [file join $cases $name]]
}

set record_text  [case_text ladder_two_lines.txt]
set record       [spaq::line_ladder::parse $record_text ladder_two_lines.txt]
set netlist_text [case_text ladder_small.spice]

proc parse_text {text} {
    return [spaq::line_ladder::parse $text record]
}

# Record of two lines with one item line replaced, added or removed
proc edited_record {search replacement} {
    global record_text
    set lines [split $record_text \n]
    set index [lsearch -exact $lines $search]
    if {$index < 0} {
        error "no line \"$search\" in the record"
    }
    if {$replacement eq ""} {
        return [join [lreplace $lines $index $index] \n]
    }
    return [join [lreplace $lines $index $index {*}$replacement] \n]
}

proc edited_netlist {search replacement} {
    global netlist_text
    set lines [split $netlist_text \n]
    set index [lsearch -exact $lines $search]
    if {$index < 0} {
        error "no line \"$search\" in the netlist"
    }
    return [join [lreplace $lines $index $index {*}$replacement] \n]
}

proc inserted {text record_text} {
    return [split [spaq::line_ladder::insert $text [parse_text $record_text]] \n]
}

# Capacitance on each net of a netlist, a node N__line_X counting to N
proc net_farads {lines} {
    set result [dict create]
    foreach line $lines {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> plus minus value]} {
            foreach node [list $plus $minus] {
                regsub {__line_.*$} $node {} net
                if {![dict exists $result $net]} {
                    dict set result $net 0.0
                }
                dict set result $net [expr {[dict get $result $net] + $value}]
            }
        }
    }
    return $result
}

proc same_farads {before after} {
    if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
        return "nets [lsort [dict keys $before]] became [lsort [dict keys $after]]"
    }
    dict for {net farad} $before {
        if {![within_ratio [dict get $after $net] $farad 1e-8]} {
            return "$net holds [dict get $after $net] F, not $farad F"
        }
    }
    return same
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

test line_ladder-1.1 {the record of two lines is read per net} -body {
    list [dict keys $record] [dict keys [dict get $record rf_i_p edges]] \
        [dict get $record rf_i_p edges n2] [dict get $record lo_i_p taps] \
        [llength [dict get $record rf_i_p points]] [llength [dict get $record rf_i_p rects]]
} -result {{rf_i_p lo_i_p} {n1 n2 n3 n4} {from n1 ohm 29.04 length_um 165.0 what metal2/0.50 line 5} {{node n3 pattern xmix_ii_* line 22} {node n2 pattern xmix_qi_* line 23}} 3 4}

test line_ladder-1.2 {an empty record fails} -body {
    parse_text "# no line\n\n"
} -returnCodes error -errorCode {SPAQ LADDER} -result {record holds no line item}

test line_ladder-1.3 {an unknown item fails, naming the line} -body {
    parse_text [edited_record "tap   rf_i_p n3 xmix_iq_*" {{tab   rf_i_p n3 xmix_iq_*}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 8: "tab" is not one of edge, tap, point, rect, cap}

test line_ladder-1.4 {an edge one field short fails} -body {
    parse_text [edited_record "edge  rf_i_p n1   n2 29.04 165 metal2/0.50" {{edge  rf_i_p n1   n2 29.04 165}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 5: edge takes 6 fields, not 5}

test line_ladder-1.5 {a tap one field long fails} -body {
    parse_text [edited_record "tap   rf_i_p n3 xmix_iq_*" {{tap   rf_i_p n3 xmix_iq_* x}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 8: tap takes 3 fields, not 4}

test line_ladder-1.6 {a word where OHM stands fails} -body {
    parse_text [edited_record "edge  rf_i_p n1   n2 29.04 165 metal2/0.50" {{edge  rf_i_p n1   n2 29.O4 165 metal2/0.50}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 5: OHM "29.O4" is not a number}

test line_ladder-1.7 {a point coordinate of Inf fails} -body {
    parse_text [edited_record "point rf_i_p n3   metal1 312.40 60.25" {{point rf_i_p n3   metal1 Inf 60.25}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 11: X_UM "Inf" is not a number}

test line_ladder-1.8 {OHM of 0 fails, just past the limit} -body {
    parse_text [edited_record "edge  rf_i_p n1   n3 4.5   0   via1x2" {{edge  rf_i_p n1   n3 0   0   via1x2}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 6: OHM 0 is not positive}

test line_ladder-1.9 {OHM of 1e-6 is read} -body {
    set text [edited_record "edge  rf_i_p n1   n3 4.5   0   via1x2" {{edge  rf_i_p n1   n3 1e-6 0 via1x2}}]
    dict get [parse_text $text] rf_i_p edges n3 ohm
} -result 1e-6

test line_ladder-1.10 {a negative LENGTH_UM fails, just past the limit} -body {
    parse_text [edited_record "edge  rf_i_p n1   n3 4.5   0   via1x2" {{edge  rf_i_p n1   n3 4.5 -0.001 via1x2}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 6: LENGTH_UM -0.001 is negative}

test line_ladder-1.11 {a node with two parents fails, naming both lines} -body {
    parse_text [edited_record "edge  rf_i_p n2   n4 4.5   0   via1x2" {{edge  rf_i_p n2   n3 4.5   0   via1x2}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 7: node n3 of rf_i_p has a second parent, the first on line 6}

test line_ladder-1.12 {an edge into root fails} -body {
    parse_text [edited_record "edge  rf_i_p n2   n4 4.5   0   via1x2" {{edge  rf_i_p n4   root 4.5 0 via1x2}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 7: root of rf_i_p is the far end of an edge}

test line_ladder-1.13 {an edge from a node to itself fails} -body {
    parse_text [edited_record "edge  rf_i_p n2   n4 4.5   0   via1x2" {{edge  rf_i_p n4   n4 4.5 0 via1x2}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 7: edge of rf_i_p from n4 to itself}

test line_ladder-1.14 {a cycle apart from root fails} -body {
    parse_text [edited_record "edge  rf_i_p n2   n4 4.5   0   via1x2" \
        {{edge  rf_i_p n5   n4 4.5 0 via1x2} {edge  rf_i_p n4   n5 4.5 0 via1x2}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 7: node n4 of rf_i_p is not reached from root}

test line_ladder-1.15 {a branch whose top is not root fails} -body {
    parse_text [edited_record "edge  rf_i_p n2   n4 4.5   0   via1x2" {{edge  rf_i_p n7   n4 4.5 0 via1x2}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 7: node n4 of rf_i_p is not reached from root}

test line_ladder-1.16 {a tap on a node outside the tree fails} -body {
    parse_text [edited_record "tap   rf_i_p n4 xmix_ii_*" {{tap   rf_i_p n5 xmix_ii_*}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 9: node n5 is not a node of the tree of rf_i_p}

test line_ladder-1.17 {a point on a node outside the tree fails} -body {
    parse_text [edited_record "point lo_i_p n3   metal2 400.00 40.25" {{point lo_i_p n4   metal2 400.00 40.25}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 26: node n4 is not a node of the tree of lo_i_p}

test line_ladder-1.18 {a tap at root and a net of no edge are read} -body {
    set text "tap mix_i_p root xfb_i_*\npoint mix_i_p root metal2 1 2"
    dict get [parse_text $text] mix_i_p
} -result {edges {} taps {{node root pattern xfb_i_* line 1}} points {{node root layer metal2 x_um 1 y_um 2 line 2}} rects {} cap {}}

test line_ladder-1.19 {a layer that Magic does not name fails} -body {
    parse_text [edited_record "rect  rf_i_p via1   312.15 60.00 312.65 60.50" {{rect  rf_i_p topvia1 312.15 60.00 312.65 60.50}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 15: layer "topvia1" is not one of metal1 to metal7 or via1 to via6}

test line_ladder-1.20 {a second tap of the same pattern fails} -body {
    parse_text [edited_record "tap   rf_i_p n4 xmix_ii_*" {{tap   rf_i_p n4 xmix_ii_*} {tap   rf_i_p n2 xmix_ii_*}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {record line 10: tap pattern xmix_ii_* of rf_i_p is also on line 9}

# ------------------------------------------------------------------------------
# Path resistance
# ------------------------------------------------------------------------------

# Far tap of rf_i_p: 35.2 + 29.04 + 4.5 ohm; near tap: 35.2 + 4.5 ohm
test line_ladder-2.1 {path resistance to each node by hand} -body {
    lmap node {root n1 n2 n3 n4} {
        format %.4f [spaq::line_ladder::path_ohm $record rf_i_p $node]
    }
} -result {0.0000 35.2000 64.2400 39.7000 68.7400}

test line_ladder-2.2 {a node outside the tree fails} -body {
    spaq::line_ladder::path_ohm $record rf_i_p n5
} -returnCodes error -errorCode {SPAQ LADDER} -result {n5 is not a node of the tree of rf_i_p}

test line_ladder-2.3 {a net outside the record fails} -body {
    spaq::line_ladder::path_ohm $record rf_q_p root
} -returnCodes error -errorCode {SPAQ LADDER} -result {the line record has no net rf_q_p}

# ------------------------------------------------------------------------------
# Capacitance shares
# ------------------------------------------------------------------------------

# rf_i_p: 200 um and 165 um of 365 um, each edge half at either end
test line_ladder-3.1 {shares of the line by hand, none on a via} -body {
    lmap {node share} [spaq::line_ladder::shares $record rf_i_p] {
        list $node [format %.6f $share]
    }
} -result {{root 0.273973} {n1 0.500000} {n2 0.226027}}

# ------------------------------------------------------------------------------
# Insertion
# ------------------------------------------------------------------------------

set out_lines [split [spaq::line_ladder::insert $netlist_text $record counts] \n]

test line_ladder-4.1 {each npn13G2 moves to its tap node} -body {
    lsearch -all -inline -regexp $out_lines {npn13g2}
} -result {{X1 xmix_iq_e_a rf_i_p__line_n3 xmix_iq_tail vss npn13g2 nx=1} {X2 xmix_iq_e_a rf_i_p__line_n3 xmix_iq_tail vss npn13g2 nx=1} {X3 xmix_ii_e_a rf_i_p__line_n4 xmix_ii_tail vss npn13g2 nx=1} {X4 xmix_ii_e_a rf_i_p__line_n4 xmix_ii_tail vss npn13g2 nx=1} {Xmix_ii_xq1 mix_i_p lo_i_p__line_n3 xmix_ii_e_a vss npn13g2 nx=1} {Xmix_qi_xq1 mix_q_p lo_i_p__line_n2 xmix_qi_e_a vss npn13g2 nx=1} {X7 xmix_ii_tail vss vss vss npn13g2 nx=1}}

test line_ladder-4.2 {counts of each net and of the elements changed} -body {
    set counts
} -result {changed 17 rf_i_p {moved 4 capacitors 3 pieces 15 resistors 4} lo_i_p {moved 2 capacitors 3 pieces 15 resistors 3}}

test line_ladder-4.3 {each edge is a resistor before .ends} -body {
    lrange $out_lines end-10 end-1
} -result {{* Line ladder of rf_i_p} {Rline_rf_i_p_n1 rf_i_p rf_i_p__line_n1 35.2} {Rline_rf_i_p_n2 rf_i_p__line_n1 rf_i_p__line_n2 29.04} {Rline_rf_i_p_n3 rf_i_p__line_n1 rf_i_p__line_n3 4.5} {Rline_rf_i_p_n4 rf_i_p__line_n2 rf_i_p__line_n4 4.5} {* Line ladder of lo_i_p} {Rline_lo_i_p_n1 lo_i_p lo_i_p__line_n1 52.8} {Rline_lo_i_p_n2 lo_i_p__line_n1 lo_i_p__line_n2 41.184} {Rline_lo_i_p_n3 lo_i_p__line_n1 lo_i_p__line_n3 4.5} {.ends small}}

test line_ladder-4.4 {a ground capacitor is split over the shares} -body {
    lsearch -all -inline $out_lines {Cw1_*}
} -result {{Cw1__line_rf_i_p_root rf_i_p vss 8.21917808e-15} {Cw1__line_rf_i_p_n1 rf_i_p__line_n1 vss 1.5e-14} {Cw1__line_rf_i_p_n2 rf_i_p__line_n2 vss 6.78082192e-15}}

test line_ladder-4.5 {a capacitor between two lines is halved, each half spread along one line} -body {
    set pieces [lsearch -all -inline $out_lines {Cw2_*}]
    list [llength $pieces] [lmap {net farad} [net_farads $pieces] {list $net [format %.6g $farad]}]
} -result {6 {{rf_i_p 1.2e-15} {lo_i_p 1.2e-15}}}

test line_ladder-4.6 {the total capacitance of every net is unchanged} -body {
    same_farads [net_farads [split $netlist_text \n]] [net_farads $out_lines]
} -result same

test line_ladder-4.7 {every other line is left byte for byte} -body {
    set changed {^(X[1-4] |Xmix_|Cw[1236](\s|__)|Rline_|\* Line ladder)}
    expr {[lsearch -all -inline -not -regexp [split $netlist_text \n] $changed]
        eq [lsearch -all -inline -not -regexp $out_lines $changed]}
} -result 1

test line_ladder-4.8 {an npn13G2 on a line that no tap matches fails} -body {
    inserted [edited_netlist "X4 xmix_ii_e_a rf_i_p xmix_ii_tail vss npn13g2 nx=1" \
        {{X4 xmix_qq_e_a rf_i_p xmix_qq_tail vss npn13g2 nx=1}}] $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 6: npn13G2 X4 on rf_i_p matches no tap of rf_i_p}

test line_ladder-4.9 {an npn13G2 that two taps match fails, naming both} -body {
    inserted $netlist_text [edited_record "tap   rf_i_p n4 xmix_ii_*" {{tap   rf_i_p n4 xmix_ii_*} {tap   rf_i_p n2 *_e_a}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 3: npn13G2 X1 on rf_i_p matches the taps xmix_iq_* at n3, *_e_a at n2}

test line_ladder-4.10 {a tap that matches none fails} -body {
    inserted $netlist_text [edited_record "tap   rf_i_p n4 xmix_ii_*" {{tap   rf_i_p n4 xmix_ii_*} {tap   rf_i_p n2 xmix_qq_*}}]
} -returnCodes error -errorCode {SPAQ LADDER} -result {tap xmix_qq_* at n2 of rf_i_p matches no npn13G2 on rf_i_p}

test line_ladder-4.11 {a recorded net that the netlist lacks fails} -body {
    inserted $netlist_text "$record_text\ntap rf_q_p root xmix_qi_*"
} -returnCodes error -errorCode {SPAQ LADDER} -result {the netlist has no node rf_q_p}

test line_ladder-4.12 {a continuation line fails} -body {
    inserted [edited_netlist "Cw5 mix_i_p vss 1e-15" {{Cw5 mix_i_p vss} {+ 1e-15}}] $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 21: continuation lines are not read}

test line_ladder-4.13 {a capacitor on a line with a field too many fails} -body {
    inserted [edited_netlist "Cw3 lo_i_p vss 2.4e-14" {{Cw3 lo_i_p vss 2.4e-14 m=2}}] $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 18: capacitor "Cw3 lo_i_p vss 2.4e-14 m=2" is not NAME NODE NODE VALUE}

test line_ladder-4.14 {a garbled capacitor value on a line fails} -body {
    inserted [edited_netlist "Cw3 lo_i_p vss 2.4e-14" {{Cw3 lo_i_p vss 2.4x-14}}] $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 18: capacitor value "2.4x-14" is not a SPICE number}

test line_ladder-4.15 {an instance with no model fails} -body {
    inserted [edited_netlist "X8 mix_i_p vdd vss rppd l=2u w=1u postsim=1" {{X8 l=2u w=1u}}] $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 12: instance X8 has no terminals and model to read}

test line_ladder-4.16 {a netlist with no .ends fails} -body {
    inserted [edited_netlist ".ends small" {}] $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {the netlist holds no whole subcircuit}

test line_ladder-4.17 {a second subcircuit fails} -body {
    inserted "$netlist_text.subckt other a\n.ends other\n" $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 23: a second .subckt, where one subcircuit is read}

test line_ladder-4.18 {a ladder inserted twice fails} -body {
    spaq::line_ladder::insert [join $out_lines \n] $record
} -returnCodes error -errorCode {SPAQ LADDER} -result {the netlist has a node rf_i_p__line_n1 already}

test line_ladder-4.19 {a capacitor on a line of vias alone fails} -body {
    inserted $netlist_text "edge lo_i_p root n1 4.5 0 via2x2\ntap lo_i_p n1 xmix_*"
} -returnCodes error -errorCode {SPAQ LADDER} -result {netlist line 17: capacitor Cw2 on lo_i_p, whose line has no length to carry it}

test line_ladder-4.20 {an element name that the ladder takes fails} -body {
    inserted [edited_netlist "Cw5 mix_i_p vss 1e-15" {{Cw5 mix_i_p vss 1e-15} {RLINE_lo_i_p_n2 mix_i_p vss 1k}}] $record_text
} -returnCodes error -errorCode {SPAQ LADDER} -result {line record, net lo_i_p: the new element Rline_lo_i_p_n2 takes a name that the netlist holds}

test line_ladder-4.21 {an npn13G2 with both terminals on the line moves both} -body {
    set text "tap mix_i_p n1 fbc_*\ntap mix_i_p root xmix_*\nedge mix_i_p root n1 8.8 50 metal2/0.50"
    set lines [inserted [edited_netlist "Cw5 mix_i_p vss 1e-15" {{Cw5 mix_i_p vss 1e-15} {X10 fbc_i_p mix_i_p mix_i_p vss npn13g2 nx=1}}] $text]
    lsearch -all -inline $lines X10*
} -result {{X10 fbc_i_p mix_i_p__line_n1 mix_i_p__line_n1 vss npn13g2 nx=1}}

# Capacitance that the ladder of net took, its pieces that were not kept
proc moved_farad {lines net} {
    set total 0.0
    foreach line $lines {
        lassign $line name plus minus value
        set at [string first __line_${net}_ $name]
        if {![string match -nocase c* $name] || $at < 0} {
            continue
        }
        set node [lindex [split [string range $name [expr {$at + [string length __line_${net}_]}] end] _] 0]
        if {$node ne "kept"} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Capacitance of each net with Magic's subnodes counted to it
proc family_farads {lines} {
    set result [dict create]
    dict for {node farad} [net_farads $lines] {
        regsub {__.*$} $node {} net
        if {![dict exists $result $net]} {
            dict set result $net 0.0
        }
        dict set result $net [expr {[dict get $result $net] + $farad}]
    }
    return $result
}

test line_ladder-4.22 {a cap item moves its share of the net's capacitance, subnodes included, to the ladder} -body {
    set lines [inserted $netlist_text [string cat $record_text "\ncap rf_i_p 2e-14"]]
    list [format %.4g [moved_farad $lines rf_i_p]] [same_farads [family_farads [split $netlist_text \n]] [family_farads $lines]] \
        [llength [lsearch -all -inline $lines {Cw4__line_rf_i_p_kept rf_i_p__w_1_2t0 vss *}]]
} -result {2e-14 same 1}

test line_ladder-4.23 {a cap item over the net's capacitance moves all of it, just under moves nearly all} -body {
    set over [inserted $netlist_text [string cat $record_text "\ncap rf_i_p 3.60e-14"]]
    set under [inserted $netlist_text [string cat $record_text "\ncap rf_i_p 3.58e-14"]]
    list [format %.4g [moved_farad $over rf_i_p]] [llength [lsearch -all -inline $over {C*_kept*}]] \
        [format %.4g [moved_farad $under rf_i_p]] [expr {[llength [lsearch -all -inline $under {C*_kept*}]] > 0}]
} -result {3.59e-14 0 3.58e-14 1}

test line_ladder-4.24 {a cap item that is no positive number, or a second one, fails} -body {
    list [catch {parse_text "cap rf_i_p ten"} a] $a [catch {parse_text "cap rf_i_p 0"} b] $b \
        [catch {parse_text "cap rf_i_p 1e-15\ncap rf_i_p 2e-15"} c] $c
} -result {1 {record line 1: FARAD "ten" is not a number} 1 {record line 1: FARAD 0 is not positive} 1 {record line 2: a second cap of rf_i_p}}

test line_ladder-4.25 {a cap item on a net that holds no capacitance fails} -body {
    set text "tap mix_q_p root xmix_qi_*\nedge mix_q_p root n1 8.8 50 metal2/0.50\ncap mix_q_p 1e-15"
    list [catch {inserted $netlist_text $text} message] $message
} -result {1 {the netlist holds no capacitance on mix_q_p, where its line has 1e-15 F}}

# ------------------------------------------------------------------------------
# Phase at the far base
# ------------------------------------------------------------------------------

# rf_i_p: 365 um of Metal2 0.50 um wide, 64.24 ohm and 45 fF, with a base
# of 7 fF and 11 uS at each of its two taps, at 5.17 GHz
set line_f       45e-15
set frequency_hz 5.17e9
set omega        [expr {2.0 * acos(-1.0) * $frequency_hz}]
set degree       [expr {180.0 / acos(-1.0)}]
set phase_figures {}

proc phase_figures {} {
    global phase_figures record line_f frequency_hz
    if {$phase_figures eq ""} {
        set folder [run_folder line_ladder_phase]
        set deck [spaq::line_ladder::phase_deck $record rf_i_p $line_f $frequency_hz]
        set phase_figures [figures [run_ngspice $folder [join $deck \n]]]
    }
    return $phase_figures
}

# One section an edge with half its share at either end holds the line's
# first moment exactly, so what is left of the fine line's phase is of
# second order in omega R C, about 0.001 degree here
test line_ladder-5.1 {the ladder reads the fine line's phase at both taps within 0.01 degree} -body {
    set values [phase_figures]
    list [within [figure $values ladder_n4_deg] [figure $values fine_n4_deg] 0.01] \
        [within [figure $values ladder_n3_deg] [figure $values fine_n3_deg] 0.01]
} -result {1 1}

test line_ladder-5.2 {the ladder reads the fine line's amplitude within 0.001} -body {
    set values [phase_figures]
    list [within [figure $values ladder_n4_amp] [figure $values fine_n4_amp] 0.001] \
        [within [figure $values ladder_n3_amp] [figure $values fine_n3_amp] 0.001]
} -result {1 1}

# Elmore delay at the far tap n4, each edge's resistance times the
# capacitance beyond it, its own line capacitance counting half:
#   35.2 ohm x (12.329 + 20.342 + 7 + 7) fF  = 1.6428 ps
#   29.04 ohm x (10.171 + 7) fF              = 0.4987 ps
#   4.5 ohm x 7 fF                           = 0.0315 ps
# 2.1730 ps, 4.044 degrees at 5.17 GHz
test line_ladder-5.3 {the ladder's far phase against the hand Elmore delay} -body {
    set hand_deg [expr {-$omega * 2.1730e-12 * $degree}]
    within [figure [phase_figures] ladder_n4_deg] $hand_deg 0.02
} -result 1

# Star: 68.74 ohm in front of 7 fF and 11 uS alone, 0.481 ps
test line_ladder-5.4 {the star's far phase against its hand time constant} -body {
    set hand_deg [expr {-atan($omega * 68.74 * 7e-15 / (1.0 + 68.74 * 11e-6)) * $degree}]
    within [figure [phase_figures] star_n4_deg] $hand_deg 0.002
} -result 1

# Single time constant of the line, 64.24 ohm x 45 fF = 2.891 ps, all of
# the line's capacitance at the far end. The line reads between half of
# it and all of it with the bases. The star misses more than 3 degrees and
# reads less than a quarter of the ladder's delay.
test line_ladder-5.5 {the ladder sees the line's phase that the star misses} -body {
    set values [phase_figures]
    set ladder [expr {-[figure $values ladder_n4_deg] / $degree / $omega}]
    set star [expr {-[figure $values star_n4_deg] / $degree / $omega}]
    list [expr {$ladder > 0.5 * 64.24 * 45e-15}] [expr {$ladder < 64.24 * (45e-15 + 14e-15)}] \
        [expr {[figure $values star_n4_deg] - [figure $values ladder_n4_deg] > 3.0}] \
        [expr {$star < 0.25 * $ladder}]
} -result {1 1 1 1}

test line_ladder-5.6 {a net of no tap fails} -body {
    spaq::line_ladder::phase_deck [parse_text "edge rf_q_p root n1 8.8 50 metal2/0.50"] rf_q_p $line_f $frequency_hz
} -returnCodes error -errorCode {SPAQ LADDER} -result {rf_q_p has no tap to read}

test line_ladder-5.7 {a negative line capacitance fails} -body {
    spaq::line_ladder::phase_deck $record rf_i_p -1e-15 $frequency_hz
} -returnCodes error -errorCode {SPAQ LADDER} -result {line capacitance -1e-15 F of rf_i_p is negative}

# ------------------------------------------------------------------------------
# Record of the reference top
# ------------------------------------------------------------------------------

test line_ladder-6.1 {the hand line of rf_i_p in the reference top is read} -body {
    set line [spaq::line_ladder::parse [case_text ladder_rf_i_p.txt] ladder_rf_i_p.txt]
    list [format %.2f [spaq::line_ladder::path_ohm $line rf_i_p n5]] \
        [format %.2f [spaq::line_ladder::path_ohm $line rf_i_p n4]]
} -result {68.74 62.58}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set ladder_build [file join $test_build line_ladder]
file delete -force $ladder_build
file mkdir $ladder_build

test line_ladder-7.1 {spaq ladder writes the netlist and names what changed} -body {
    set output [file join $ladder_build small.spice]
    set status [spaq::main [list ladder [file join $cases ladder_small.spice] \
        [file join $cases ladder_two_lines.txt] $output]]
    list $status [expr {[read_text $output] eq [join $out_lines \n]}]
} -result {0 1} -output "spaq: wrote [file join $ladder_build small.spice]
rf_i_p: 4 npn13G2 moved, 3 capacitors split into 15, 4 resistors
lo_i_p: 2 npn13G2 moved, 3 capacitors split into 15, 3 resistors
17 elements changed or added
"

test line_ladder-7.2 {spaq ladder without its output fails} -body {
    spaq::main [list ladder [file join $cases ladder_small.spice] [file join $cases ladder_two_lines.txt]]
} -result 1 -match glob -errorOutput "usage: spaq COMMAND*"

test line_ladder-7.3 {spaq ladder on a missing netlist fails} -body {
    spaq::main [list ladder [file join $cases nokit.spice] [file join $cases ladder_two_lines.txt] \
        [file join $ladder_build nokit.spice]]
} -result 1 -errorOutput "spaq: extracted netlist [file join $cases nokit.spice] not found\n"

cleanupTests

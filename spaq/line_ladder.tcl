# ==============================================================================
# line_ladder.tcl   RC ladders of the top cell's phase and load lines
# ==============================================================================

namespace eval spaq::line_ladder {
    # Fields of each item of a line record
    variable fields {edge 7 tap 4 point 6 rect 7 cap 3}

    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    variable vias   {via1 via2 via3 via4 via5 via6}

    # Base at each tap in the phase deck, the RF pair's input at its
    # operating point
    variable base_f     7e-15
    variable base_s     11e-6

    # Sections of each edge in the fine line
    variable sections   20

    variable banner [string repeat = 78]
    variable rule   [string repeat - 78]
}

proc spaq::line_ladder::fail {message} {
    return -code error -errorcode {SPAQ LADDER} $message
}

proc spaq::line_ladder::number {value} {
    return [spaq::units::plain $value]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

proc spaq::line_ladder::empty_net {} {
    return [dict create edges {} taps {} points {} rects {} cap {}]
}

proc spaq::line_ladder::check_name {where kind name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        fail "$where: $kind \"$name\" is not a word of letters, digits and underscores"
    }
}

proc spaq::line_ladder::check_numbers {where names values} {
    foreach name $names value $values {
        if {![spaq::units::is_number $value]} {
            fail "$where: $name \"$value\" is not a number"
        }
    }
}

# Record of the line items of TEXT as a dict of net to its edges (child to
# {from ohm length_um what line}), taps, points and rects
proc spaq::line_ladder::parse {text what} {
    variable fields
    variable metals
    variable vias
    set record [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        set where "$what line $index"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set items [regexp -all -inline {\S+} $line]
        set kind [lindex $items 0]
        if {![dict exists $fields $kind]} {
            fail "$where: \"$kind\" is not one of edge, tap, point, rect, cap"
        }
        if {[llength $items] != [dict get $fields $kind]} {
            fail "$where: $kind takes [expr {[dict get $fields $kind] - 1}] fields, not [expr {[llength $items] - 1}]"
        }
        set net [lindex $items 1]
        check_name $where net $net
        if {![dict exists $record $net]} {
            dict set record $net [empty_net]
        }
        switch -- $kind {
            edge {
                lassign $items - - from to ohm length_um edge_what
                check_name $where node $from
                check_name $where node $to
                check_numbers $where {OHM LENGTH_UM} [list $ohm $length_um]
                if {$ohm <= 0} {
                    fail "$where: OHM $ohm is not positive"
                }
                if {$length_um < 0} {
                    fail "$where: LENGTH_UM $length_um is negative"
                }
                if {$to eq "root"} {
                    fail "$where: root of $net is the far end of an edge"
                }
                if {$from eq $to} {
                    fail "$where: edge of $net from $from to itself"
                }
                if {[dict exists $record $net edges $to]} {
                    set first [dict get $record $net edges $to line]
                    fail "$where: node $to of $net has a second parent, the first on line $first"
                }
                dict set record $net edges $to [dict create from $from ohm [expr {double($ohm)}] \
                    length_um [expr {double($length_um)}] what $edge_what line $index]
            }
            tap {
                lassign $items - - node pattern
                check_name $where node $node
                foreach tap [dict get $record $net taps] {
                    if {[dict get $tap pattern] eq $pattern} {
                        fail "$where: tap pattern $pattern of $net is also on line [dict get $tap line]"
                    }
                }
                dict with record $net {
                    lappend taps [dict create node $node pattern $pattern line $index]
                }
            }
            point {
                lassign $items - - node layer x_um y_um
                check_name $where node $node
                if {$layer ni $metals} {
                    fail "$where: layer \"$layer\" is not one of metal1 to metal7"
                }
                check_numbers $where {X_UM Y_UM} [list $x_um $y_um]
                dict with record $net {
                    lappend points [dict create node $node layer $layer x_um $x_um y_um $y_um line $index]
                }
            }
            cap {
                set farad [lindex $items 2]
                check_numbers $where FARAD [list $farad]
                if {$farad <= 0} {
                    fail "$where: FARAD $farad is not positive"
                }
                if {[dict get $record $net cap] ne ""} {
                    fail "$where: a second cap of $net"
                }
                dict set record $net cap [expr {double($farad)}]
            }
            rect {
                lassign $items - - layer x1 y1 x2 y2
                if {$layer ni $metals && $layer ni $vias} {
                    fail "$where: layer \"$layer\" is not one of metal1 to metal7 or via1 to via6"
                }
                check_numbers $where {X1_UM Y1_UM X2_UM Y2_UM} [list $x1 $y1 $x2 $y2]
                dict with record $net {
                    lappend rects [dict create layer $layer x1_um $x1 y1_um $y1 x2_um $x2 y2_um $y2]
                }
            }
        }
    }
    if {[dict size $record] == 0} {
        fail "$what holds no line item"
    }

    # Tree of each net
    dict for {net data} $record {
        set reached [reached_nodes [dict get $data edges]]
        dict for {node edge} [dict get $data edges] {
            if {$node ni $reached} {
                fail "$what line [dict get $edge line]: node $node of $net is not reached from root"
            }
        }
        foreach item [list {*}[dict get $data taps] {*}[dict get $data points]] {
            if {[dict get $item node] ni $reached} {
                fail "$what line [dict get $item line]: node [dict get $item node] is not a node of the tree of $net"
            }
        }
    }
    return $record
}

# Nodes reached from root along the edges of one net, root first, each
# after its parent
proc spaq::line_ladder::reached_nodes {edges} {
    set children [dict create]
    dict for {node edge} $edges {
        dict lappend children [dict get $edge from] $node
    }
    set reached {root}
    for {set i 0} {$i < [llength $reached]} {incr i} {
        set node [lindex $reached $i]
        if {[dict exists $children $node]} {
            lappend reached {*}[dict get $children $node]
        }
    }
    return $reached
}

proc spaq::line_ladder::net_of {record net} {
    if {![dict exists $record $net]} {
        fail "the line record has no net $net"
    }
    return [dict get $record $net]
}

# Resistance from root to NODE along the tree
proc spaq::line_ladder::path_ohm {record net node} {
    set edges [dict get [net_of $record $net] edges]
    if {$node ne "root" && ![dict exists $edges $node]} {
        fail "$node is not a node of the tree of $net"
    }
    set ohm 0.0
    while {$node ne "root"} {
        set ohm [expr {$ohm + [dict get $edges $node ohm]}]
        set node [dict get $edges $node from]
    }
    return $ohm
}

# Share of the line capacitance at each node of the tree. Each edge's
# share of the length is split equally between its two ends.
#
# An edge's share goes half to each end rather than all to its far end.
# All of it at the far end doubles the delay of the line's own
# capacitance, 1.35 degrees more lag at the far base of a 365 um Metal2
# line at 5.17 GHz than the line cut into fine sections.
proc spaq::line_ladder::shares {record net} {
    set edges [dict get [net_of $record $net] edges]
    set total 0.0
    dict for {node edge} $edges {
        set total [expr {$total + [dict get $edge length_um]}]
    }
    set result [dict create]
    if {$total <= 0} {
        return $result
    }
    dict for {node edge} $edges {
        set half [expr {0.5 * [dict get $edge length_um] / $total}]
        if {$half == 0} {
            continue
        }
        foreach end [list [dict get $edge from] $node] {
            if {![dict exists $result $end]} {
                dict set result $end 0.0
            }
            dict set result $end [expr {[dict get $result $end] + $half}]
        }
    }
    return $result
}

# Node of the netlist that stands for a node of the tree
proc spaq::line_ladder::netlist_node {net node} {
    if {$node eq "root"} {
        return $net
    }
    return ${net}__line_$node
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Index of the model on an X line, its last field without "="
proc spaq::line_ladder::subcircuit_call {where fields} {
    set model -1
    for {set i [expr {[llength $fields] - 1}]} {$i > 0} {incr i -1} {
        if {[string first = [lindex $fields $i]] < 0} {
            set model $i
            break
        }
    }
    if {$model < 2} {
        fail "$where: instance [lindex $fields 0] has no terminals and model to read"
    }
    return $model
}

# Tap of an npn13G2 instance on NET, from its other terminals
proc spaq::line_ladder::tap_of {where net taps terminals name} {
    set others {}
    foreach terminal $terminals {
        if {$terminal ne $net} {
            lappend others $terminal
        }
    }
    set matched {}
    foreach tap $taps {
        foreach terminal $others {
            if {[string match [dict get $tap pattern] $terminal]} {
                lappend matched $tap
                break
            }
        }
    }
    if {[llength $matched] == 0} {
        fail "$where: npn13G2 $name on $net matches no tap of $net"
    }
    if {[llength $matched] > 1} {
        set patterns {}
        foreach tap $matched {
            lappend patterns "[dict get $tap pattern] at [dict get $tap node]"
        }
        fail "$where: npn13G2 $name on $net matches the taps [join $patterns {, }]"
    }
    return [lindex $matched 0]
}

# Pieces {name plus minus farad} of one capacitor split over the ladder
# of NET at position POSITION (1 or 2)
# Recorded net that a netlist node belongs to, or "". A net with a cap
# item owns Magic's subnodes NET__*, where the extraction leaves the
# line's capacitance, but not the ladder's own nodes.
proc spaq::line_ladder::owner {record node} {
    if {[dict exists $record $node]} {
        return $node
    }
    set at [string first __ $node]
    if {$at > 0} {
        set net [string range $node 0 [expr {$at - 1}]]
        if {[dict exists $record $net] && [dict get $record $net cap] ne ""
            && ![string match ${net}__line_* $node]} {
            return $net
        }
    }
    return ""
}

# Pieces of a capacitor of which fraction goes along the ladder of net at
# position and the rest stays where the extraction put it
proc spaq::line_ladder::moved_pieces {pieces position net shares fraction} {
    set result {}
    foreach piece $pieces {
        set farad [lindex $piece 3]
        if {$fraction < 1.0} {
            set kept $piece
            lset kept 0 "[lindex $piece 0]__line_${net}_kept"
            lset kept 3 [expr {$farad * (1.0 - $fraction)}]
            lappend result $kept
        }
        set moved $piece
        lset moved 3 [expr {$farad * $fraction}]
        lappend result {*}[split_pieces [list $moved] $position $net $shares]
    }
    return $result
}

proc spaq::line_ladder::split_pieces {pieces position net shares} {
    set result {}
    foreach piece $pieces {
        set farad [lindex $piece 3]
        dict for {node share} $shares {
            set split [lreplace $piece $position $position [netlist_node $net $node]]
            lset split 0 "[lindex $piece 0]__line_${net}_$node"
            lset split 3 [expr {$farad * $share}]
            lappend result $split
        }
    }
    return $result
}

# Element name taken by a new element. A name that the netlist or an
# earlier new element holds fails, ngspice reading names in lower case.
proc spaq::line_ladder::take_name {names_name where name} {
    upvar 1 $names_name names
    set key [string tolower $name]
    if {[dict exists $names $key]} {
        fail "$where: the new element $name takes a name that the netlist holds"
    }
    dict set names $key 1
}

# Kind of a netlist line: blank, comment, card, element, or a failure for
# a continuation line
proc spaq::line_ladder::line_kind {where fields} {
    set first [string index [lindex $fields 0] 0]
    switch -- $first {
        ""      { return blank }
        "*"     { return comment }
        "."     { return card }
        "+"     { fail "$where: continuation lines are not read" }
        default { return element }
    }
}

# Nodes of an element line
proc spaq::line_ladder::terminals {where fields} {
    switch -- [string tolower [string index [lindex $fields 0] 0]] {
        c - r   { return [lrange $fields 1 2] }
        x       { return [lrange $fields 1 [subcircuit_call $where $fields]-1] }
        default { return [lrange $fields 1 end] }
    }
}

# Extracted netlist with each recorded net's ladder in place. COUNTS_NAME,
# when given, takes a dict of each net to its moved, capacitors, pieces
# and resistors, and of changed to the elements changed or added.
proc spaq::line_ladder::insert {text record {counts_name ""}} {
    if {$counts_name ne ""} {
        upvar 1 $counts_name counts
    }
    set nets [dict keys $record]
    set counts [dict create changed 0]
    set shares [dict create]
    foreach net $nets {
        dict set counts $net [dict create moved 0 capacitors 0 pieces 0 resistors 0]
        dict set shares $net [shares $record $net]
        foreach tap [dict get $record $net taps] {
            set used($net,[dict get $tap line]) 0
        }
    }
    set lines [split $text \n]

    # Subcircuit, element names and nodes
    set names [dict create]
    set nodes [dict create]
    set state before
    set index 0
    foreach line $lines {
        incr index
        set where "netlist line $index"
        set fields [regexp -all -inline {\S+} $line]
        switch -- [line_kind $where $fields] {
            card {
                switch -- [string tolower [lindex $fields 0]] {
                    .subckt {
                        if {$state ne "before"} {
                            fail "$where: a second .subckt, where one subcircuit is read"
                        }
                        set state inside
                        foreach port [lrange $fields 2 end] {
                            dict set nodes $port 1
                        }
                    }
                    .ends {
                        if {$state ne "inside"} {
                            fail "$where: .ends without .subckt"
                        }
                        set state after
                        set ends $index
                    }
                }
            }
            element {
                if {$state ne "inside"} {
                    fail "$where: element [lindex $fields 0] outside the subcircuit"
                }
                dict set names [string tolower [lindex $fields 0]] 1
                foreach node [terminals $where $fields] {
                    dict set nodes $node 1
                }
            }
        }
    }
    if {$state ne "after"} {
        fail "the netlist holds no whole subcircuit"
    }

    # Capacitance on the nodes that each net with a cap item owns, and the
    # fraction of it that its ladder takes
    set fractions [dict create]
    set net_farad [dict create]
    set index 0
    foreach line $lines {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[line_kind "netlist line $index" $fields] ne "element"
            || [string tolower [string index [lindex $fields 0] 0]] ne "c" || [llength $fields] != 4} {
            continue
        }
        if {[catch {spaq::units::spice_number [lindex $fields 3]} farad]} {
            fail "netlist line $index: capacitor value \"[lindex $fields 3]\" is not a SPICE number"
        }
        set owned [lsort -unique [lsearch -all -inline -not [lmap node [lrange $fields 1 2] {owner $record $node}] {}]]
        if {[llength $owned] == 2} {
            set farad [expr {$farad / 2.0}]
        }
        foreach net $owned {
            if {[dict get $record $net cap] ne ""} {
                if {![dict exists $net_farad $net]} {
                    dict set net_farad $net 0.0
                }
                dict set net_farad $net [expr {[dict get $net_farad $net] + $farad}]
            }
        }
    }
    foreach net $nets {
        set line_farad [dict get $record $net cap]
        if {$line_farad eq ""} {
            dict set fractions $net 1.0
        } elseif {![dict exists $net_farad $net]} {
            fail "the netlist holds no capacitance on $net, where its line has [number $line_farad] F"
        } else {
            dict set fractions $net [expr {min(1.0, $line_farad / [dict get $net_farad $net])}]
        }
    }
    foreach net $nets {
        if {![dict exists $nodes $net]} {
            fail "the netlist has no node $net"
        }
        dict for {node edge} [dict get $record $net edges] {
            set name [netlist_node $net $node]
            if {[dict exists $nodes $name]} {
                fail "the netlist has a node $name already"
            }
            dict set nodes $name 1
        }
    }

    # Capacitors split and npn13G2 instances moved
    set out {}
    set index 0
    foreach line $lines {
        incr index
        set where "netlist line $index"
        set fields [regexp -all -inline {\S+} $line]
        if {[line_kind $where $fields] ne "element"} {
            lappend out $line
            continue
        }
        set terminals [terminals $where $fields]
        set touched {}
        set owners {}
        foreach terminal $terminals {
            set net [owner $record $terminal]
            lappend owners $net
            if {$net ne "" && $net ni $touched} {
                lappend touched $net
            }
        }
        if {[llength $touched] == 0} {
            lappend out $line
            continue
        }
        switch -- [string tolower [string index [lindex $fields 0] 0]] {
            c {
                if {[llength $fields] != 4} {
                    fail "$where: capacitor \"$line\" is not NAME NODE NODE VALUE"
                }
                if {[catch {spaq::units::spice_number [lindex $fields 3]} farad]} {
                    fail "$where: capacitor value \"[lindex $fields 3]\" is not a SPICE number"
                }
                # A capacitor between two lines is halved, and each half is
                # spread along one line, so that it makes a + b pieces, not a x b
                set spread {}
                foreach position {1 2} {
                    set net [lindex $owners $position-1]
                    if {$net ne "" && !($position == 2 && $net eq [lindex $owners 0])} {
                        if {[dict size [dict get $shares $net]] == 0} {
                            fail "$where: capacitor [lindex $fields 0] on $net, whose line has no length to carry it"
                        }
                        lappend spread $position $net
                    }
                }
                set pieces {}
                foreach {position net} $spread {
                    set half [list [lindex $fields 0] {*}[lrange $fields 1 2] [expr {$farad / ([llength $spread] / 2)}]]
                    if {[llength $spread] == 4} {
                        lset half 0 "[lindex $fields 0]__half$position"
                    }
                    lappend pieces {*}[moved_pieces [list $half] $position $net [dict get $shares $net] \
                        [dict get $fractions $net]]
                }
                foreach piece $pieces {
                    lassign $piece name plus minus farad
                    take_name names $where $name
                    lappend out "$name $plus $minus [spaq::units::plain $farad 9]"
                }
                foreach net $touched {
                    dict update counts $net net_counts {
                        dict incr net_counts capacitors
                        dict incr net_counts pieces [llength $pieces]
                    }
                }
                dict incr counts changed
            }
            x {
                set model [subcircuit_call $where $fields]
                if {[string tolower [lindex $fields $model]] ne "npn13g2"} {
                    lappend out $line
                    continue
                }
                foreach net $touched {
                    if {$net ni $terminals} {
                        continue
                    }
                    set tap [tap_of $where $net [dict get $record $net taps] $terminals [lindex $fields 0]]
                    set used($net,[dict get $tap line]) 1
                    set node [netlist_node $net [dict get $tap node]]
                    for {set i 0} {$i < [llength $terminals]} {incr i} {
                        if {[lindex $terminals $i] eq $net} {
                            lset fields $i+1 $node
                        }
                    }
                    dict update counts $net net_counts {
                        dict incr net_counts moved
                    }
                }
                lappend out [join $fields " "]
                dict incr counts changed
            }
            default {
                lappend out $line
            }
        }
    }
    foreach net $nets {
        foreach tap [dict get $record $net taps] {
            if {!$used($net,[dict get $tap line])} {
                fail "tap [dict get $tap pattern] at [dict get $tap node] of $net matches no npn13G2 on $net"
            }
        }
    }

    # Ladder resistors before .ends
    set ladder {}
    foreach net $nets {
        set edges [dict get $record $net edges]
        if {[dict size $edges] == 0} {
            continue
        }
        lappend ladder "* Line ladder of $net"
        dict for {node edge} $edges {
            set name Rline_${net}_$node
            take_name names "line record, net $net" $name
            lappend ladder "$name [netlist_node $net [dict get $edge from]] [netlist_node $net $node]\
                [number [dict get $edge ohm]]"
            dict update counts $net net_counts {
                dict incr net_counts resistors
            }
            dict incr counts changed
        }
    }

    set after [expr {[llength $lines] - $ends}]
    set out [linsert $out [expr {[llength $out] - $after - 1}] {*}$ladder]
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Phase deck
# ------------------------------------------------------------------------------

# Lines of an AC deck of the line of NET, LINE_F in all, driven from root
# by an ideal source and loaded at each tap by a base. It prints the phase
# in degrees and the amplitude at every tap node of three models: the
# ladder as inserted, the line cut into fine sections, and the star with
# the path resistance in front of each base.
proc spaq::line_ladder::phase_deck {record net line_f frequency_hz} {
    variable base_f
    variable base_s
    variable sections
    variable banner
    variable rule
    set data [net_of $record $net]
    set edges [dict get $data edges]
    set taps [dict get $data taps]
    if {[llength $taps] == 0} {
        fail "$net has no tap to read"
    }
    if {$line_f < 0} {
        fail "line capacitance [number $line_f] F of $net is negative"
    }
    set shares [shares $record $net]
    set total 0.0
    dict for {node edge} $edges {
        set total [expr {$total + [dict get $edge length_um]}]
    }
    set f [number $frequency_hz]

    set lines [list "phase of $net along its line at $f Hz" \
        "* $banner" \
        "* phase.sp   Ladder, fine line and star of $net, written by spaq" \
        "* $banner" \
        "" \
        "vroot       root        0           dc 0 ac 1"]

    # Ladder
    lappend lines "" "* $rule" "* Ladder, one section per edge" "* $rule" ""
    dict for {node edge} $edges {
        lappend lines "rl_$node [deck_node l [dict get $edge from]] [deck_node l $node] [number [dict get $edge ohm]]"
    }
    dict for {node share} $shares {
        lappend lines "cl_$node [deck_node l $node] 0 [number [expr {$line_f * $share}]]"
    }

    # Fine line
    lappend lines "" "* $rule" "* Fine line, $sections sections per edge" "* $rule" ""
    dict for {node edge} $edges {
        set from [deck_node f [dict get $edge from]]
        set ohm [expr {[dict get $edge ohm] / $sections}]
        set half_f 0.0
        if {$total > 0} {
            set half_f [expr {0.5 * $line_f * [dict get $edge length_um] / $total / $sections}]
        }
        for {set k 1} {$k <= $sections} {incr k} {
            set to [expr {$k == $sections ? [deck_node f $node] : "fs_${node}_$k"}]
            lappend lines "rf_${node}_$k $from $to [number $ohm]"
            if {$half_f > 0} {
                lappend lines "cf_${node}_${k}a $from 0 [number $half_f]" "cf_${node}_${k}b $to 0 [number $half_f]"
            }
            set from $to
        }
    }

    # Star
    lappend lines "" "* $rule" "* Star, the path resistance in front of each base" "* $rule" ""
    set tap_nodes {}
    foreach tap $taps {
        set node [dict get $tap node]
        if {$node ni $tap_nodes} {
            lappend tap_nodes $node
            lappend lines "rs_$node root [deck_node s $node] [number [path_ohm $record $net $node]]"
        }
    }

    # Bases
    lappend lines "" "* $rule" "* Base at each tap" "* $rule" ""
    set k 0
    foreach tap $taps {
        incr k
        foreach model {l f s} {
            set node [deck_node $model [dict get $tap node]]
            lappend lines "cb${model}_$k $node 0 [number $base_f]" "rb${model}_$k $node 0 [number [expr {1.0 / $base_s}]]"
        }
    }

    lappend lines "" "* $rule" "* Phase and amplitude at each tap" "* $rule" "" \
        ".control" \
        "ac lin 1 $f $f"
    foreach node $tap_nodes {
        foreach model {l f s} name {ladder fine star} {
            set figure [string tolower ${name}_$node]
            lappend lines \
                "let ${figure}_deg = 180 / pi * cph(v([deck_node $model $node]))" \
                "let ${figure}_amp = mag(v([deck_node $model $node]))" \
                "echo \"${figure}_deg = \$&${figure}_deg\"" \
                "echo \"${figure}_amp = \$&${figure}_amp\""
        }
    }
    lappend lines ".endc" "" ".end"
    return $lines
}

proc spaq::line_ladder::deck_node {model node} {
    if {$node eq "root"} {
        return root
    }
    return ${model}_$node
}

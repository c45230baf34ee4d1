# ==============================================================================
# if_estimate.tcl   Wire resistance and capacitance of the tiled filter
# ==============================================================================

namespace eval spaq::if_estimate {

    # Magic's extraction rules of the kit, style ngspice, typical variant
    #   Layer    Sheet ohm
    variable sheet_ohm {
        metal1   0.110
        metal2   0.088
        metal3   0.088
        metal4   0.088
        metal5   0.088
        metal6   0.018
    }

    #   Cut      Ohm per cut   Size um   Spacing um   Border um
    variable cuts {
        pc       {15.0         0.16      0.18         0.0}
        via1     {9.0          0.19      0.22         0.005}
        via2     {9.0          0.19      0.22         0.005}
        via3     {9.0          0.19      0.22         0.005}
        via4     {9.0          0.19      0.22         0.005}
        via5     {2.2          0.42      0.42         0.0}
    }

    #   Layer    Area aF/um2   Fringe aF/um   Sidewall aF/um   Offset um
    variable capacitance {
        metal2   {18.180       34.798         40.981           -0.033}
        metal3   {11.994       31.352         37.679           -0.045}
        metal4   {8.948        29.083         49.526           0.004}
        metal5   {7.136        27.527         53.129           0.021}
        metal6   {5.649        37.383         162.172          0.343}
    }

    # Overlap of two layers in aF/um2
    variable overlap_af {
        {metal2 metal3} 67.225
        {metal3 metal4} 67.225
        {metal2 metal4} 23.122
    }

    # Farthest neighbour that Magic couples (sidehalo)
    variable halo_um 8.0

    # Leaf cells: the contacts of one rppd head, and the stubs and plate of
    # one unit_cmim, as drawn in cells/
    variable rppd_head      {{pc 0.86 0.16} {via1 0.86 0.28}}
    variable cmim_top       {{via5 0.62 0.62} {via4 0.80 0.60}}
    variable cmim_bottom    {{via4 0.80 0.80}}
    variable cmim_bottom_wire {metal5 3.0 1.0}
    variable cmim_plate_um  21.2
    variable mim_side_um    20.0
    variable rppd_width_um  1.0
}

proc spaq::if_estimate::fail {message} {
    return -code error -errorcode {SPAQ WIRING} $message
}

# ------------------------------------------------------------------------------
# Resistance
# ------------------------------------------------------------------------------

# Cuts along one side of a via area
proc spaq::if_estimate::cut_count {length_um size_um spacing_um border_um} {
    set count [expr {int(floor(($length_um - 2.0 * $border_um + $spacing_um) \
        / ($size_um + $spacing_um) + 1e-9))}]
    return [expr {max(1, $count)}]
}

# Via of a layer over an area of width by height, as Magic extracts it
proc spaq::if_estimate::via_ohm {layer width_um height_um} {
    variable cuts
    if {![dict exists $cuts $layer]} {
        fail "no cut resistance for $layer"
    }
    lassign [dict get $cuts $layer] ohm size spacing border
    return [expr {$ohm / [cut_count $width_um $size $spacing $border] \
        / [cut_count $height_um $size $spacing $border]}]
}

proc spaq::if_estimate::wire_ohm {layer length_um width_um} {
    variable sheet_ohm
    if {![dict exists $sheet_ohm $layer]} {
        fail "no sheet resistance for $layer"
    }
    if {$width_um <= 0} {
        fail "$layer wire of width $width_um um"
    }
    return [expr {[dict get $sheet_ohm $layer] * abs($length_um) / $width_um}]
}

proc spaq::if_estimate::vias_ohm {vias} {
    set total 0.0
    foreach via $vias {
        set total [expr {$total + [via_ohm {*}$via]}]
    }
    return $total
}

# Extracted rppd unit less the schematic one: both heads' contacts, less
# the contact share that the kit's model drops when postsim is set
proc spaq::if_estimate::rppd_head_excess_ohm {rqrc_ohm_m} {
    variable rppd_head
    variable rppd_width_um
    set head [vias_ohm $rppd_head]
    return [expr {2.0 * ($head - $rqrc_ohm_m / ($rppd_width_um * 1e-6))}]
}

proc spaq::if_estimate::cmim_stub_ohm {plate} {
    variable cmim_top
    variable cmim_bottom
    variable cmim_bottom_wire
    if {$plate eq "top"} {
        return [vias_ohm $cmim_top]
    }
    return [expr {[vias_ohm $cmim_bottom] + [wire_ohm {*}$cmim_bottom_wire]}]
}

# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

proc spaq::if_estimate::layer_values {layer} {
    variable capacitance
    if {![dict exists $capacitance $layer]} {
        fail "no capacitance values for $layer"
    }
    return [dict get $capacitance $layer]
}

# Area and fringe capacitance of a wire to the substrate, in farad
proc spaq::if_estimate::ground_f {layer length_um width_um} {
    if {$width_um <= 0} {
        fail "$layer wire of width $width_um um"
    }
    lassign [layer_values $layer] area fringe
    return [expr {(abs($length_um) * $width_um * $area \
        + 2.0 * (abs($length_um) + $width_um) * $fringe) * 1e-18}]
}

# Coupling of two parallel wires of one layer over a run, in farad
proc spaq::if_estimate::sidewall_f {layer run_um spacing_um} {
    lassign [layer_values $layer] area fringe sidewall offset
    if {$spacing_um + $offset <= 0} {
        fail "$layer wires $spacing_um um apart"
    }
    return [expr {$sidewall * $run_um / ($spacing_um + $offset) * 1e-18}]
}

proc spaq::if_estimate::crossing_f {lower upper area_um2} {
    variable overlap_af
    foreach pair [list [list $lower $upper] [list $upper $lower]] {
        if {[dict exists $overlap_af $pair]} {
            return [expr {[dict get $overlap_af $pair] * $area_um2 * 1e-18}]
        }
    }
    fail "no overlap capacitance for $lower and $upper"
}

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

# Node {stage k} of a net of the filter, or "ground" for vss
proc spaq::if_estimate::node {net stages} {
    set phases {i_p q_p i_n q_n}
    if {$net eq "vss"} {
        return ground
    }
    if {$net eq "if_out_p"} {
        return [list $stages 0]
    }
    if {$net eq "if_out_n"} {
        return [list $stages 2]
    }
    if {[regexp {^if([0-9]*)_([iq]_[pn])$} $net -> stage phase]} {
        if {$stage eq ""} {
            set stage 0
        }
        if {$stage >= $stages} {
            fail "net $net lies past stage $stages"
        }
        return [list $stage [lsearch -exact $phases $phase]]
    }
    fail "net $net is not a net of the filter"
}

# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

# Wiring of a tiled filter from the tiler's record. unit_ohm is one rppd
# unit at the typical corner as extracted, heads included. Returns a dict of
#   series_ohm      stage -> phase -> wire resistance in series with the branch resistor
#   cap_series_ohm  stage -> phase -> wire resistance in series with the branch capacitor
#   across_f        stage -> phase -> capacitance across the branch capacitor
#   shunts          {node farad} to ground
#   couplings       {node node farad} between nets of the filter
#   nets            net -> bus_um trunk_um ground_f
proc spaq::if_estimate::estimate {record stages unit_ohm} {
    variable cmim_plate_um
    variable mim_side_um
    set phases {i_p q_p i_n q_n}
    foreach key {strings caps trunks buses} {
        if {![dict exists $record $key]} {
            fail "wiring record has no $key"
        }
    }
    set strings [dict get $record strings]
    set caps [dict get $record caps]
    set trunks [dict create]
    foreach trunk [dict get $record trunks] {
        dict set trunks [dict get $trunk net] $trunk
    }
    set buses [dict get $record buses]

    # Star point of each net on its trunk, between the strings that feed it
    # and the strings that it feeds
    set star [dict create]
    set ends [dict create]
    foreach end {input output} {
        foreach string $strings {
            set attached [dict get $string $end]
            dict lappend ends [dict get $attached net] [dict get $attached bus_y_um]
        }
    }
    dict for {net ys} $ends {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        dict set star $net [expr {($low + $high) / 2.0}]
    }

    # Branch resistors
    set admittance [dict create]
    set model [dict create]
    foreach string $strings {
        set s [dict get $string stage]
        set k [lsearch -exact $phases [dict get $string phase]]
        set series [dict get $string series]
        set path [expr {[path_ohm [dict get $string input] $trunks $star] \
            + [path_ohm [dict get $string output] $trunks $star]}]
        dict set admittance $s $k [expr {[dict_or $admittance [list $s $k] 0.0] \
            + 1.0 / ($series * $unit_ohm + $path)}]
        dict set model $s $k [expr {[dict_or $model [list $s $k] 0.0] \
            + 1.0 / ($series * $unit_ohm)}]
    }
    set series_ohm [dict create]
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            if {![dict exists $admittance $s $k]} {
                fail "wiring record has no resistor string of stage $s phase [lindex $phases $k]"
            }
            dict set series_ohm $s $k [expr {1.0 / [dict get $admittance $s $k] \
                - 1.0 / [dict get $model $s $k]}]
        }
    }

    # Branch capacitors, each unit with its own path
    set cap_paths [dict create]
    foreach cap $caps {
        set s [dict get $cap stage]
        set k [lsearch -exact $phases [dict get $cap phase]]
        set path [expr {[path_ohm [dict get $cap bottom] $trunks $star] \
            + [path_ohm [dict get $cap top] $trunks $star] \
            + [cmim_stub_ohm top] + [cmim_stub_ohm bottom]}]
        dict lappend cap_paths [list $s $k] $path
    }
    set cap_series_ohm [dict create]
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            if {![dict exists $cap_paths [list $s $k]]} {
                fail "wiring record has no capacitor of stage $s phase [lindex $phases $k]"
            }
            set paths [dict get $cap_paths [list $s $k]]
            set mean [expr {[tcl::mathop::+ {*}$paths] / [llength $paths]}]
            dict set cap_series_ohm $s $k [expr {$mean / [llength $paths]}]
        }
    }

    # Capacitance of every wire to the substrate
    set ground [dict create]
    set lengths [dict create]
    foreach bus $buses {
        set length [expr {[dict get $bus x2_um] - [dict get $bus x1_um]}]
        set width [expr {[dict get $bus y2_um] - [dict get $bus y1_um]}]
        add ground [dict get $bus net] [ground_f [dict get $bus layer] $length $width]
        add lengths [dict get $bus net] $length
    }
    dict for {net trunk} $trunks {
        set length [expr {[dict get $trunk y2_um] - [dict get $trunk y1_um]}]
        set width [expr {[dict get $trunk x2_um] - [dict get $trunk x1_um]}]
        add ground $net [ground_f [dict get $trunk layer] $length $width]
    }
    foreach element [concat $strings $caps] {
        foreach end {input output bottom top} {
            if {![dict exists $element $end]} {
                continue
            }
            set attached [dict get $element $end]
            foreach segment [dict get $attached segments] {
                add ground [dict get $attached net] [ground_f {*}$segment]
            }
        }
    }
    lassign [layer_values metal5] area fringe
    set plate_f [expr {($cmim_plate_um * $cmim_plate_um * $area + 4.0 * $cmim_plate_um * $fringe) * 1e-18}]
    lassign [layer_values metal6] area fringe
    set top_f [expr {4.0 * $mim_side_um * $fringe * 1e-18}]
    foreach cap $caps {
        add ground [dict get $cap bottom net] $plate_f
        add ground [dict get $cap top net] $top_f
    }

    # Coupling of facing buses and trunks, and of crossings
    set pairs [dict create]
    neighbours pairs $buses y x metal3
    set trunk_list [dict values $trunks]
    neighbours pairs $trunk_list x y metal2
    foreach bus $buses {
        foreach trunk $trunk_list {
            if {[dict get $trunk net] eq [dict get $bus net]} {
                continue
            }
            set width [run [dict get $bus x1_um] [dict get $bus x2_um] \
                [dict get $trunk x1_um] [dict get $trunk x2_um]]
            set height [run [dict get $bus y1_um] [dict get $bus y2_um] \
                [dict get $trunk y1_um] [dict get $trunk y2_um]]
            if {$width > 0 && $height > 0} {
                add_pair pairs [dict get $bus net] [dict get $trunk net] \
                    [crossing_f metal2 metal3 [expr {$width * $height}]]
            }
        }
    }
    foreach element [concat $strings $caps] {
        foreach end {input output bottom top} {
            if {![dict exists $element $end]} {
                continue
            }
            set attached [dict get $element $end]
            lassign [lindex [dict get $attached segments] 0] layer length width
            set x [dict get $attached x_um]
            set y [dict get $attached bus_y_um]
            set low [expr {min($y, $y + $length)}]
            set high [expr {max($y, $y + $length)}]
            foreach bus $buses {
                if {[dict get $bus net] eq [dict get $attached net]} {
                    continue
                }
                set bus_y [expr {([dict get $bus y1_um] + [dict get $bus y2_um]) / 2.0}]
                if {$bus_y <= $low || $bus_y >= $high
                        || $x <= [dict get $bus x1_um] || $x >= [dict get $bus x2_um]} {
                    continue
                }
                set area [expr {$width * ([dict get $bus y2_um] - [dict get $bus y1_um])}]
                add_pair pairs [dict get $attached net] [dict get $bus net] \
                    [crossing_f $layer metal3 $area]
            }
        }
    }

    # Pairs to vss go to ground; pairs across a branch capacitor add to it
    set shunts {}
    set couplings {}
    set across_f [dict create]
    for {set s 1} {$s <= $stages} {incr s} {
        for {set k 0} {$k < 4} {incr k} {
            dict set across_f $s $k 0.0
        }
    }
    dict for {pair farad} $pairs {
        lassign $pair a b
        if {$a eq "vss" || $b eq "vss"} {
            add ground [expr {$a eq "vss" ? $b : $a}] $farad
            continue
        }
        set node_a [node $a $stages]
        set node_b [node $b $stages]
        set branch [across $node_a $node_b $stages]
        if {$branch ne ""} {
            lassign $branch s k
            dict set across_f $s $k [expr {[dict get $across_f $s $k] + $farad}]
        } else {
            lappend couplings [list $node_a $node_b $farad]
        }
    }
    set nets [dict create]
    dict for {net farad} $ground {
        if {$net eq "vss"} {
            continue
        }
        lappend shunts [list [node $net $stages] $farad]
        set trunk_um 0.0
        if {[dict exists $trunks $net]} {
            set trunk_um [expr {[dict get $trunks $net y2_um] - [dict get $trunks $net y1_um]}]
        }
        dict set nets $net [dict create bus_um [dict_or $lengths $net 0.0] \
            trunk_um $trunk_um ground_f $farad]
    }
    return [dict create series_ohm $series_ohm cap_series_ohm $cap_series_ohm \
        across_f $across_f shunts $shunts couplings $couplings nets $nets]
}

# Resistance from an attachment to its net's star point: the feeder and its
# vias, the bus to the trunk, the trunk's via and the trunk to the star
proc spaq::if_estimate::path_ohm {attached trunks star} {
    set net [dict get $attached net]
    if {![dict exists $trunks $net]} {
        fail "net $net has no trunk"
    }
    set trunk [dict get $trunks $net]
    set total [vias_ohm [dict get $attached vias]]
    foreach segment [dict get $attached segments] {
        set total [expr {$total + [wire_ohm {*}$segment]}]
    }
    set trunk_x [expr {([dict get $trunk x1_um] + [dict get $trunk x2_um]) / 2.0}]
    set total [expr {$total + [wire_ohm metal3 [expr {[dict get $attached x_um] - $trunk_x}] \
        [dict get $attached bus_width_um]]}]
    set total [expr {$total + [via_ohm {*}[dict get $trunk via]]}]
    if {[dict exists $star $net]} {
        set y_star [dict get $star $net]
    } else {
        set y_star [dict get $attached bus_y_um]
    }
    return [expr {$total + [wire_ohm [dict get $trunk layer] \
        [expr {[dict get $attached bus_y_um] - $y_star}] \
        [expr {[dict get $trunk x2_um] - [dict get $trunk x1_um]}]]}]
}

# Branch {stage k} whose capacitor joins the two nodes, or ""
proc spaq::if_estimate::across {node_a node_b stages} {
    foreach {input output} [list $node_a $node_b $node_b $node_a] {
        lassign $input s_in k_in
        lassign $output s_out k_out
        if {$s_out != $s_in + 1} {
            continue
        }
        if {$s_out == $stages} {
            # Joined outputs: if_out_p takes phases 0 and 1, if_out_n 2 and 3
            set joined {2 3}
            if {$k_out < 2} {
                set joined {0 1}
            }
            foreach k $joined {
                if {$k_in == ($k + 3) % 4} {
                    return [list $s_out $k]
                }
            }
        } elseif {$k_in == ($k_out + 3) % 4} {
            return [list $s_out $k_out]
        }
    }
    return ""
}

# Sidewall coupling of parallel wires of one layer, each with the nearest
# wire on either side over the same run. across is the axis on which they
# are spaced (y for buses) and along the axis of their run.
proc spaq::if_estimate::neighbours {name wires across along layer} {
    variable halo_um
    upvar 1 $name pairs
    set sorted [lsort -real -command {apply {{a b} {expr {$a < $b ? -1 : $a > $b}}}} \
        -index 0 [lmap wire $wires {list [dict get $wire ${across}1_um] $wire}]]
    set sorted [lmap entry $sorted {lindex $entry 1}]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $sorted $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $sorted $j]
            set spacing [gap [dict get $a ${across}1_um] [dict get $a ${across}2_um] \
                [dict get $b ${across}1_um] [dict get $b ${across}2_um]]
            if {$spacing > $halo_um} {
                break
            }
            set run [run [dict get $a ${along}1_um] [dict get $a ${along}2_um] \
                [dict get $b ${along}1_um] [dict get $b ${along}2_um]]
            if {$spacing <= 0 || $run <= 0} {
                continue
            }
            # Only the part of the run with no wire between them couples
            set start [expr {max([dict get $a ${along}1_um], [dict get $b ${along}1_um])}]
            set end [expr {min([dict get $a ${along}2_um], [dict get $b ${along}2_um])}]
            set covers {}
            for {set m [expr {$i + 1}]} {$m < $j} {incr m} {
                set c [lindex $sorted $m]
                set low [expr {max($start, [dict get $c ${along}1_um])}]
                set high [expr {min($end, [dict get $c ${along}2_um])}]
                if {$high > $low} {
                    lappend covers [list $low $high]
                }
            }
            set open [expr {$run - [covered $covers]}]
            if {$open > 0} {
                add_pair pairs [dict get $a net] [dict get $b net] [sidewall_f $layer $open $spacing]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc spaq::if_estimate::dict_or {values keys default} {
    if {[dict exists $values {*}$keys]} {
        return [dict get $values {*}$keys]
    }
    return $default
}

proc spaq::if_estimate::add {name key value} {
    upvar 1 $name values
    if {![info exists values]} {
        set values [dict create]
    }
    if {[dict exists $values $key]} {
        dict set values $key [expr {[dict get $values $key] + $value}]
    } else {
        dict set values $key $value
    }
}

# Pairs are kept in name order, so that a pair found either way adds up
proc spaq::if_estimate::add_pair {name a b value} {
    upvar 1 $name pairs
    if {$a eq $b} {
        return
    }
    add pairs [lsort [list $a $b]] $value
}

# Length of the union of ranges
proc spaq::if_estimate::covered {ranges} {
    set total 0.0
    set reach -Inf
    foreach range [lsort -real -index 0 $ranges] {
        lassign $range low high
        if {$high <= $reach} {
            continue
        }
        set total [expr {$total + $high - max($low, $reach)}]
        set reach $high
    }
    return $total
}

# Space between two ranges, zero or less where they overlap
proc spaq::if_estimate::gap {a1 a2 b1 b2} {
    return [expr {max($a1, $b1) - min($a2, $b2)}]
}

# Length over which two ranges overlap
proc spaq::if_estimate::run {a1 a2 b1 b2} {
    return [expr {max(0.0, min($a2, $b2) - max($a1, $b1))}]
}

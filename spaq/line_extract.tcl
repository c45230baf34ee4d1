# ==============================================================================
# line_extract.tcl   Line record against Magic's two-pin extraction
# ==============================================================================

namespace eval spaq::line_extract {
    variable point_layers {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    variable via_metals   {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                           via4 {metal4 metal5}}
    variable fields       {edge 7 tap 4 point 6 rect 7 cap 3}

    # Largest share by which the record's path resistance may differ from
    # Magic's
    variable tolerance     0.10

    variable cell          line
    variable magic         {magic}
    variable magic_seconds 300
    variable magicrc       {ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc}
}

proc spaq::line_extract::fail {message} {
    return -code error -errorcode {SPAQ LINE} $message
}

# ------------------------------------------------------------------------------
# Line record
# ------------------------------------------------------------------------------

# Record of a lines.txt as a dict of file and nets. Each net holds edges
# {from to ohm length what line}, parents (node -> {parent ohm}), taps
# (node -> patterns), points (node -> {layer x y line}) and rects
# {layer x1 y1 x2 y2 line}.
proc spaq::line_extract::read_record {file} {
    variable point_layers
    variable via_metals
    variable fields
    set text [spaq::read_text $file "line record" {SPAQ LINE}]
    set nets [dict create]
    set tap_lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "$file line $number"
        set kind [lindex $words 0]
        if {![dict exists $fields $kind]} {
            fail "$where: \"$kind\" is not an edge, tap, point, rect or cap"
        }
        if {[llength $words] != [dict get $fields $kind]} {
            fail "$where: $kind takes [dict get $fields $kind] fields, not [llength $words]"
        }
        set net [lindex $words 1]
        if {![dict exists $nets $net]} {
            dict set nets $net [dict create edges {} parents {} taps {} points {} rects {}]
        }
        switch -- $kind {
            cap {
                # The line's capacitance is the ladder's, not the extraction's
                if {![string is double -strict [lindex $words 2]]} {
                    fail "$where: \"[lindex $words 2]\" is not a number"
                }
            }
            edge {
                lassign $words - - from to ohm length what
                numbers $where [list $ohm $length]
                if {$ohm < 0 || $length < 0} {
                    fail "$where: edge $from $to has a negative resistance or length"
                }
                if {$from eq $to} {
                    fail "$where: edge $from $to joins a node to itself"
                }
                dict set nets $net edges [linsert [dict get $nets $net edges] end \
                    [list $from $to $ohm $length $what $number]]
            }
            tap {
                lassign $words - - node pattern
                set taps [dict get $nets $net taps]
                dict lappend taps $node $pattern
                dict set nets $net taps $taps
                dict set tap_lines $net $node $number
            }
            point {
                lassign $words - - node layer x y
                numbers $where [list $x $y]
                if {$layer ni $point_layers} {
                    fail "$where: point layer $layer is not one of [join $point_layers {, }]"
                }
                if {[dict exists $nets $net points $node]} {
                    fail "$where: $net node $node has a point already, on line\
                        [lindex [dict get $nets $net points $node] 3]"
                }
                dict set nets $net points $node [list $layer $x $y $number]
            }
            rect {
                lassign $words - - layer x1 y1 x2 y2
                numbers $where [list $x1 $y1 $x2 $y2]
                if {$layer ni $point_layers && ![dict exists $via_metals $layer]} {
                    fail "$where: rect layer $layer is no metal or via of Magic's"
                }
                if {$x1 >= $x2 || $y1 >= $y2} {
                    fail "$where: rect $x1 $y1 $x2 $y2 is no box"
                }
                dict set nets $net rects [linsert [dict get $nets $net rects] end \
                    [list $layer $x1 $y1 $x2 $y2 $number]]
            }
        }
    }
    if {[dict size $nets] == 0} {
        fail "$file holds no line"
    }

    # Trees from root
    dict for {net items} $nets {
        dict set nets $net parents [tree $file $net [dict get $items edges]]
        set parents [dict get $nets $net parents]
        if {[dict exists $tap_lines $net]} {
            dict for {node line} [dict get $tap_lines $net] {
                if {![dict exists $parents $node]} {
                    fail "$file line $line: tap $node is no node of the tree of $net"
                }
            }
        }
        dict for {node point} [dict get $items points] {
            if {![dict exists $parents $node]} {
                fail "$file line [lindex $point 3]: point $node is no node of the tree of $net"
            }
        }
    }
    return [dict create file $file nets $nets]
}

proc spaq::line_extract::numbers {where values} {
    foreach value $values {
        if {![spaq::units::is_number $value]} {
            fail "$where: \"$value\" is not a number"
        }
    }
}

# Parent and edge resistance of every node of a net's tree, root's parent
# being "". Edges that close a loop or stay apart from root fail.
proc spaq::line_extract::tree {file net edges} {
    set parents [dict create root {"" 0}]
    set pending $edges
    while {[llength $pending] > 0} {
        set left {}
        foreach edge $pending {
            lassign $edge from to ohm - - line
            set known [list [dict exists $parents $from] [dict exists $parents $to]]
            switch -- $known {
                {1 1} {
                    fail "$file line $line: edge $from $to closes a loop in $net"
                }
                {1 0} {
                    dict set parents $to [list $from $ohm]
                }
                {0 1} {
                    dict set parents $from [list $to $ohm]
                }
                default {
                    lappend left $edge
                }
            }
        }
        if {[llength $left] == [llength $pending]} {
            lassign [lindex $left 0] from to - - - line
            fail "$file line $line: edge $from $to of $net does not reach root"
        }
        set pending $left
    }
    return $parents
}

# Sum of the edge resistances from root to node
proc spaq::line_extract::path_ohm {record net node} {
    set parents [net_part $record $net parents]
    if {![dict exists $parents $node]} {
        fail "[dict get $record file]: $node is no node of $net"
    }
    set total 0.0
    while {$node ne "root"} {
        lassign [dict get $parents $node] node ohm
        set total [expr {$total + $ohm}]
    }
    return $total
}

proc spaq::line_extract::net_part {record net key} {
    if {![dict exists $record nets $net]} {
        fail "[dict get $record file] holds no line $net"
    }
    return [dict get $record nets $net $key]
}

# ------------------------------------------------------------------------------
# Magic script
# ------------------------------------------------------------------------------

# Point of node, which must lie on a rect of its metal and off every via
# area that joins that metal. Magic joins a label on a via area to the via's
# upper metal whatever the label's layer, which would take the via out of
# the path or put it in.
proc spaq::line_extract::point_on_rect {record net node} {
    variable via_metals
    set file [dict get $record file]
    set points [net_part $record $net points]
    if {![dict exists $points $node]} {
        fail "$file: $net has no point for $node"
    }
    lassign [dict get $points $node] layer x y line
    set found 0
    foreach rect [net_part $record $net rects] {
        lassign $rect kind x1 y1 x2 y2
        if {$x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} {
            continue
        }
        if {[dict exists $via_metals $kind] && $layer in [dict get $via_metals $kind]} {
            fail "$file line $line: point $node of $net at $x $y lies on a $kind area,\
                where Magic would join its label to [lindex [dict get $via_metals $kind] 1]"
        }
        if {$kind eq $layer} {
            set found 1
        }
    }
    if {!$found} {
        fail "$file line $line: point $node of $net at $x $y lies on no rect of $layer"
    }
    return [list $layer $x $y]
}

# Writes line.tcl in folder: every rect of net painted into a cell of its
# own, a port at root and a plain label at node, and Magic's extraction with
# resistance into line.spice. Returns the script's path.
proc spaq::line_extract::write_script {record net node folder} {
    variable cell
    variable via_metals
    set fmt spaq::if_tiling::fmt
    if {$node eq "root"} {
        fail "the far tap of $net must be another node than root"
    }
    set rects [net_part $record $net rects]
    if {[llength $rects] == 0} {
        fail "[dict get $record file]: $net has no rect"
    }
    set root_point [point_on_rect $record $net root]
    set tap_point [point_on_rect $record $net $node]

    # Metals before vias, as the tiler paints them
    set lines [list "# Line $net from root to $node, written by spaq/line_extract.tcl" \
        "drc off" "crashbackups stop" "cellname create $cell" "load $cell -silent"]
    foreach vias {0 1} {
        foreach rect $rects {
            lassign $rect layer x1 y1 x2 y2
            if {[dict exists $via_metals $layer] == $vias} {
                lappend lines "box [$fmt $x1]um [$fmt $y1]um [$fmt $x2]um [$fmt $y2]um" "paint $layer"
            }
        }
    }

    # Magic 8.3.629 crashes in extresist on a net of two ports and no
    # device, so only root is made a port. Without aliases the tap label
    # stays a node of its own, and ext2spice keeps the resistors to it.
    lassign $root_point layer x y
    lappend lines "box [$fmt $x]um [$fmt $y]um [$fmt $x]um [$fmt $y]um" \
        "label root FreeSans 0.5um 0 0 0 c $layer" "port root make 1"
    lassign $tap_point layer x y
    lappend lines "box [$fmt $x]um [$fmt $y]um [$fmt $x]um [$fmt $y]um" \
        "label tap FreeSans 0.5um 0 0 0 c $layer" "save $cell" \
        "if {\[catch {" \
        "    extract do local" \
        "    extract no aliases" \
        "    extract all" \
        "    extresist threshold 0" \
        "    extresist tolerance 1e-6" \
        "    extresist all" \
        "    ext2spice format ngspice" \
        "    ext2spice cthresh 0" \
        "    ext2spice rthresh 0" \
        "    ext2spice extresist on" \
        "    ext2spice -o $cell.spice" \
        "} problem\]} {" \
        "    puts \"line_extract: error \$problem\"" \
        "} else {" \
        "    puts \"line_extract: done\"" \
        "}" \
        "quit -noprompt"

    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder $cell.*] {
        file delete $old
    }
    set script [file join $folder $cell.tcl]
    spaq::netlist::write_file $script $lines
    return $script
}

# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

# Run line.tcl in its folder and return Magic's log. A missing Magic, a
# crash, a time-out or a script that stopped early is an error.
proc spaq::line_extract::run_magic {folder} {
    variable cell
    variable magic
    variable magic_seconds
    variable magicrc
    set rc [file join [file normalize [spaq::pdk_root]] {*}$magicrc]
    if {![file readable $rc]} {
        fail "Magic rc file $rc not found"
    }
    if {![file readable [file join $folder $cell.tcl]]} {
        fail "no Magic script [file join $folder $cell.tcl]"
    }
    if {[auto_execok [lindex $magic 0]] eq ""} {
        fail "Magic ([lindex $magic 0]) not found on PATH"
    }
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec timeout $magic_seconds {*}$magic -dnull -noconsole -rcfile $rc $cell.tcl \
                < /dev/null 2>@1
        } output options]
    } finally {
        cd $here
    }
    spaq::netlist::write_file [file join $folder $cell.log] [list $output]
    set log [file join $folder $cell.log]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                if {[lindex $code 2] == 124} {
                    fail "Magic took over $magic_seconds s, see $log"
                }
                fail "Magic exited with status [lindex $code 2], see $log"
            }
            CHILDKILLED {
                fail "Magic crashed ([lindex $code 2]), see $log"
            }
            default {
                fail "Magic could not be run: $output"
            }
        }
    }
    if {[regexp -line {^line_extract: error (.*)$} $output -> problem]} {
        fail "Magic: $problem"
    }
    if {![regexp -line {^line_extract: done$} $output]} {
        fail "Magic stopped before the end of its script, see $log"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Resistance between two nodes of a SPICE netlist of resistors and
# capacitors. One ampere is driven into to with from grounded and the
# nodal equations of the resistors that reach from are solved.
proc spaq::line_extract::netlist_ohm {file {from root} {to tap}} {
    set text [spaq::read_text $file "extracted netlist" {SPAQ LINE}]
    set resistors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[llength $words] == 0 || [string index $first 0] eq "*"
                || $first in {.subckt .ends .end}} {
            continue
        }
        switch -- [string index $first 0] {
            r {
                if {[llength $words] != 4} {
                    fail "$file line $number: resistor \"$line\" not understood"
                }
                lassign $words name a b value
                if {[catch {spaq::units::spice_number $value} ohm]} {
                    fail "$file line $number: resistor value \"$value\" is not a number"
                }
                if {$ohm <= 0} {
                    fail "$file line $number: resistor $name has $value ohm"
                }
                if {$a ne $b} {
                    lappend resistors [list $a $b $ohm]
                }
            }
            c {
                if {[llength $words] != 4} {
                    fail "$file line $number: capacitor \"$line\" not understood"
                }
            }
            default {
                fail "$file line $number: \"$line\" is no resistor or capacitor of a line"
            }
        }
    }

    # Nodes that reach from
    set reached [dict create $from 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach resistor $resistors {
            lassign $resistor a b
            if {[dict exists $reached $a] != [dict exists $reached $b]} {
                dict set reached $a 1
                dict set reached $b 1
                set grown 1
            }
        }
    }
    if {![dict exists $reached $to]} {
        fail "$file has no resistor path from $from to $to"
    }

    # Nodal equations
    set nodes [lsearch -all -inline -not -exact [dict keys $reached] $from]
    set n [llength $nodes]
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set matrix [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach resistor $resistors {
        lassign $resistor a b ohm
        if {![dict exists $reached $a]} {
            continue
        }
        set g [expr {1.0 / $ohm}]
        set i [expr {$a eq $from ? -1 : [dict get $index $a]}]
        set j [expr {$b eq $from ? -1 : [dict get $index $b]}]
        foreach {p q} [list $i $j $j $i] {
            if {$p >= 0} {
                lset matrix $p $p [expr {[lindex $matrix $p $p] + $g}]
                if {$q >= 0} {
                    lset matrix $p $q [expr {[lindex $matrix $p $q] - $g}]
                }
            }
        }
    }
    lset matrix [dict get $index $to] $n 1.0
    set voltages [solve $matrix]
    return [lindex $voltages [dict get $index $to]]
}

# Solution of the augmented rows by Gaussian elimination with partial
# pivoting
proc spaq::line_extract::solve {matrix} {
    set n [llength $matrix]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $k] == 0.0} {
            fail "the resistor network is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
        }
        set top [lindex $matrix $k]
        set diagonal [lindex $top $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $matrix $i]
            set factor [expr {[lindex $row $k] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $k} {$j <= $n} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $top $j]}]
            }
            lset matrix $i $row
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $matrix $i]
        set sum [lindex $row $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $row $i]}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Line of the record's path resistance against Magic's, or the same line as
# the error when they differ by more than the tolerance
proc spaq::line_extract::compare {net node record_ohm magic_ohm} {
    variable tolerance
    if {![string is double -strict $magic_ohm] || $magic_ohm <= 0} {
        fail "$net $node: Magic's resistance $magic_ohm is no positive number"
    }
    set share [expr {$record_ohm / $magic_ohm - 1.0}]
    set line [format "%s root to %s: record %s ohm, Magic %s ohm, %+.1f %%" $net $node \
        [spaq::units::plain $record_ohm 4] [spaq::units::plain $magic_ohm 4] [expr {100.0 * $share}]]
    if {abs($share) > $tolerance} {
        fail "$line, FAIL beyond [spaq::units::plain [expr {100.0 * $tolerance}]] %"
    }
    return "$line, PASS"
}

# Record of file against Magic's extraction of net from root to node in
# folder; returns the comparison line
proc spaq::line_extract::check {file net node folder} {
    variable cell
    set record [read_record $file]
    set record_ohm [path_ohm $record $net $node]
    write_script $record $net $node $folder
    run_magic $folder
    set magic_ohm [netlist_ohm [file join $folder $cell.spice]]
    return [compare $net $node $record_ohm $magic_ohm]
}

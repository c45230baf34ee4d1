# ==============================================================================
# line_extract.test   Tests of the line record against Magic
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set line_build [file join $test_build line_extract]
file delete -force $line_build

proc record_of {name} {
    global cases
    return [spaq::line_extract::read_record [file join $cases $name]]
}

# Check of a case's net from root to node in its own run folder
proc line_check {name net node} {
    global cases line_build
    return [spaq::line_extract::check [file join $cases $name] $net $node \
        [file join $line_build [file rootname $name]_$net]]
}

# Run of the L-shaped line's script with a stand-in for Magic
proc with_magic {command {seconds ""}} {
    global cases line_build
    set saved [list $spaq::line_extract::magic $spaq::line_extract::magic_seconds]
    set spaq::line_extract::magic $command
    if {$seconds ne ""} {
        set spaq::line_extract::magic_seconds $seconds
    }
    set folder [file join $line_build stand_in]
    try {
        spaq::line_extract::write_script [record_of lines_l_shape.txt] line n5 $folder
        return [spaq::line_extract::run_magic $folder]
    } finally {
        lassign $saved spaq::line_extract::magic spaq::line_extract::magic_seconds
    }
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

# 88 mohm a square and 9 ohm a cut: 80 squares of Metal2 (7.04), one cut
# (9.0), 59.5 squares of Metal3 (5.236), four cuts (2.25) and 5 squares of
# Metal2 (0.44)
test line_extract-1.1 {path resistance of the L-shaped line by hand} -body {
    format %.4f [spaq::line_extract::path_ohm [record_of lines_l_shape.txt] line n5]
} -result 23.9660

test line_extract-1.2 {path resistance of a branched tree with edges out of order} -body {
    set record [record_of lines_branched.txt]
    list [spaq::line_extract::path_ohm $record line n2] [spaq::line_extract::path_ohm $record line n3] \
        [dict get $record nets line taps]
} -result {2.25 3.5 {n2 x1 n3 x2}}

test line_extract-1.3 {a node off the tree has no path} -body {
    spaq::line_extract::path_ohm [record_of lines_branched.txt] line n9
} -returnCodes error -match glob -result {*lines_branched.txt: n9 is no node of line}

test line_extract-1.4 {a net that the record does not hold fails} -body {
    spaq::line_extract::path_ohm [record_of lines_branched.txt] rf_i_p n1
} -returnCodes error -match glob -result {*lines_branched.txt holds no line rf_i_p}

test line_extract-1.5 {a missing record fails} -body {
    record_of lines_nokit.txt
} -returnCodes error -match glob -result {line record */lines_nokit.txt not found}

foreach {id name message} {
    1.6  lines_short_field.txt  {line 2: edge takes 7 fields, not 6}
    1.7  lines_not_number.txt   {line 2: "2ohm" is not a number}
    1.8  lines_loop.txt         {line 4: edge n2 root closes a loop in line}
    1.9  lines_apart.txt        {line 3: edge n7 n8 of line does not reach root}
    1.10 lines_stray_tap.txt    {line 3: tap n2 is no node of the tree of line}
    1.11 lines_stray_point.txt  {line 3: point n2 is no node of the tree of line}
    1.12 lines_kind.txt         {line 3: "label" is not an edge, tap, point, rect or cap}
    1.13 lines_layer.txt        {line 3: rect layer Metal2 is no metal or via of Magic's}
    1.14 lines_flat_rect.txt    {line 3: rect 0.0 0.5 2.0 0.5 is no box}
    1.15 lines_two_points.txt   {line 4: line node n1 has a point already, on line 3}
    1.16 lines_empty.txt        {holds no line}
    1.17 lines_negative.txt     {line 2: edge root n1 has a negative resistance or length}
} {
    test line_extract-$id "a faulty record fails: $name" -body {
        record_of $name
    } -returnCodes error -match glob -result "*$name $message"
}

# ------------------------------------------------------------------------------
# Magic script
# ------------------------------------------------------------------------------

test line_extract-2.1 {the script paints every rect, vias last, and names no absolute path} -body {
    set script [spaq::line_extract::write_script [record_of lines_l_shape.txt] line n5 \
        [file join $line_build script]]
    set text [read_text $script]
    list [regexp -all -line {^paint metal[23]$} $text] [regexp -all -line {^paint via2$} $text] \
        [regexp {paint via2.*paint metal} $text] [regexp {(^|\s)/} $text] \
        [regexp -line {^label root .* c metal2$} $text] [regexp -line {^label tap .* c metal2$} $text] \
        [regexp -all -line {^port } $text]
} -result {6 2 0 0 1 1 1}

test line_extract-2.2 {a point on no rect fails before Magic runs} -body {
    spaq::line_extract::write_script [record_of lines_off_rect.txt] line n5 [file join $line_build off_rect]
} -returnCodes error -match glob -result {*lines_off_rect.txt line 11: point n5 of line at 44.0 30.0 lies on no rect of metal2}

test line_extract-2.3 {a point on a rect of its metal lies on a rect} -body {
    spaq::line_extract::point_on_rect [record_of lines_vias.txt] via03 root
} -result {metal2 0.25 0.25}

test line_extract-2.4 {a point on a via area fails} -body {
    spaq::line_extract::write_script [record_of lines_on_via.txt] line n4 [file join $line_build on_via]
} -returnCodes error -match glob -result {*lines_on_via.txt line 11: point n4 of line at 40.25 30.0 lies on a via2 area,\
    where Magic would join its label to metal3}

test line_extract-2.5 {root is not a far tap} -body {
    spaq::line_extract::write_script [record_of lines_l_shape.txt] line root [file join $line_build root]
} -returnCodes error -result {the far tap of line must be another node than root}

test line_extract-2.6 {a net without a point for its tap fails} -body {
    spaq::line_extract::write_script [record_of lines_l_shape.txt] line n3 [file join $line_build n3]
} -returnCodes error -match glob -result {*lines_l_shape.txt: line has no point for n3}

# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

test line_extract-3.1 {a missing Magic fails} -body {
    with_magic nokit_magic
} -returnCodes error -result {Magic (nokit_magic) not found on PATH}

test line_extract-3.2 {a Magic that exits with an error fails} -body {
    with_magic {sh -c {exit 3}}
} -returnCodes error -match glob -result {Magic exited with status 3, see *}

test line_extract-3.3 {a Magic that crashes fails} -body {
    with_magic {sh -c {kill -SEGV $$}}
} -returnCodes error -match glob -result {Magic crashed (SIGSEGV), see *}

test line_extract-3.4 {a Magic that stops before the end of its script fails} -body {
    with_magic {sh -c {echo "line_extract: begun"}}
} -returnCodes error -match glob -result {Magic stopped before the end of its script, see *}

test line_extract-3.5 {an error in the extraction fails} -body {
    with_magic {sh -c {echo "line_extract: error no cell"; echo "line_extract: done"}}
} -returnCodes error -result {Magic: no cell}

test line_extract-3.6 {a Magic that runs over its time fails} -body {
    with_magic {sh -c {sleep 5}} 1
} -returnCodes error -match glob -result {Magic took over 1 s, see *}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test line_extract-4.1 {resistance of a network with a parallel pair and parts off the path} -body {
    within [spaq::line_extract::netlist_ohm [file join $cases lines_network.spice]] 20.0 1e-9
} -result 1

test line_extract-4.2 {resistance of an unbalanced bridge} -body {
    within [spaq::line_extract::netlist_ohm [file join $cases lines_bridge.spice]] 1.49975 1e-5
} -result 1

test line_extract-4.3 {a netlist with no resistor path between the pins fails} -body {
    spaq::line_extract::netlist_ohm [file join $cases lines_open.spice]
} -returnCodes error -match glob -result {*lines_open.spice has no resistor path from root to tap}

test line_extract-4.4 {a device that no line holds fails} -body {
    spaq::line_extract::netlist_ohm [file join $cases lines_garbled.spice]
} -returnCodes error -match glob -result {*lines_garbled.spice line 3: "Q1 c b e npn13G2" is no resistor or capacitor of a line}

test line_extract-4.5 {a resistor of no resistance fails} -body {
    spaq::line_extract::netlist_ohm [file join $cases lines_zero.spice]
} -returnCodes error -match glob -result {*lines_zero.spice line 2: resistor R0 has 0 ohm}

test line_extract-4.6 {a missing netlist fails} -body {
    spaq::line_extract::netlist_ohm [file join $cases lines_nokit.spice]
} -returnCodes error -match glob -result {extracted netlist */lines_nokit.spice not found}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

test line_extract-5.1 {a record just inside 10 percent passes, high and low} -body {
    list [spaq::line_extract::compare line n1 10.999 10.0] [spaq::line_extract::compare line n1 9.001 10.0]
} -result {{line root to n1: record 11 ohm, Magic 10 ohm, +10.0 %, PASS}\
    {line root to n1: record 9.001 ohm, Magic 10 ohm, -10.0 %, PASS}}

test line_extract-5.2 {a record just past 10 percent high fails} -body {
    spaq::line_extract::compare line n1 11.001 10.0
} -returnCodes error -result {line root to n1: record 11 ohm, Magic 10 ohm, +10.0 %, FAIL beyond 10 %}

test line_extract-5.3 {a record just past 10 percent low fails} -body {
    spaq::line_extract::compare line n1 8.999 10.0
} -returnCodes error -result {line root to n1: record 8.999 ohm, Magic 10 ohm, -10.0 %, FAIL beyond 10 %}

test line_extract-5.4 {no resistance from Magic fails} -body {
    spaq::line_extract::compare line n1 10.0 0.0
} -returnCodes error -result {line n1: Magic's resistance 0.0 is no positive number}

# ------------------------------------------------------------------------------
# Records against Magic
# ------------------------------------------------------------------------------

test line_extract-6.1 {the L-shaped line agrees with Magic} -body {
    line_check lines_l_shape.txt line n5
} -match regexp -result {^line root to n5: record 23\.97 ohm, Magic 23\.\d+ ohm, [-+][0-4]\.\d %, PASS$}

test line_extract-6.2 {an L-shaped record 15 percent high fails} -body {
    line_check lines_high.txt line n5
} -returnCodes error -match regexp -result {^line root to n5: record 27\.56 ohm, Magic 23\.\d+ ohm, \+1[4-6]\.\d %, FAIL}

test line_extract-6.3 {an L-shaped record 15 percent low fails} -body {
    line_check lines_low.txt line n5
} -returnCodes error -match regexp -result {^line root to n5: record 20\.37 ohm, Magic 23\.\d+ ohm, -1[4-6]\.\d %, FAIL}

test line_extract-6.4 {a missing rect leaves no resistor path and fails} -body {
    line_check lines_no_rect.txt line n5
} -returnCodes error -match glob -result {*line.spice has no resistor path from root to tap}

test line_extract-6.5 {Magic counts 1, 4 and 9 cuts in via2 areas of 0.3, 1.0 and 1.2 um} -body {
    lmap net {via03 via10 via12} {
        regexp -inline {[-+][0-9.]+ %, PASS$} [line_check lines_vias.txt $net n3]
    }
} -result {{{-0.0 %, PASS}} {{+2.8 %, PASS}} {{+5.5 %, PASS}}}

# Magic's extraction divides a via area by the small arrays' spacing
# (0.22 um) at every size, where the GDS is cut at 0.29 um from 1.43 um up
listed_miss line_extract-6.6 {Magic counts 16 cuts in a 1.5 um via2 area, the GDS holds 9} {
    string range [line_check lines_vias.txt via15 n3] end-3 end
} PASS

# ------------------------------------------------------------------------------
# Lines of the built reference
# ------------------------------------------------------------------------------

test line_extract-8.1 {the far base of the reference's rf_i_p line within 10 percent of Magic's extraction of it} -body {
    set file [file join $repo build reference layout lines.txt]
    set record [spaq::line_extract::read_record $file]
    set far ""
    foreach node [dict keys [spaq::line_extract::net_part $record rf_i_p taps]] {
        if {$far eq "" || [spaq::line_extract::path_ohm $record rf_i_p $node] > $farthest} {
            set far $node
            set farthest [spaq::line_extract::path_ohm $record rf_i_p $node]
        }
    }
    set folder [file join $test_build line_extract reference_rf_i_p]
    file delete -force $folder
    file mkdir $folder
    spaq::line_extract::check $file rf_i_p $far $folder
} -match glob -result {rf_i_p root to * PASS}

test line_extract-8.2 {a cap item is read, and one that is no number fails} -body {
    set file [file join $test_build line_extract cap.txt]
    write_text $file "edge a root n1 1.0 1.0 metal2/0.50\ncap a 1e-15\n"
    set read [catch {spaq::line_extract::read_record $file}]
    write_text $file "edge a root n1 1.0 1.0 metal2/0.50\ncap a one\n"
    list $read [catch {spaq::line_extract::read_record $file} message] [string match {*line 2: "one" is not a number} $message]
} -result {0 1 1}

cleanupTests

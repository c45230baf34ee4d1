# ==============================================================================
# buffer_tiling.tcl   Shared loads, first buffer and output buffer cells
# ==============================================================================

namespace eval spaq::buffer_tiling {
    namespace path ::spaq::cell_tiling
    spaq::cell_tiling::link [namespace current]

    variable first_keys  {load_series load_parallel fb_collector_series fb_collector_parallel}
    variable output_keys {ob_cells ob_collector_series ob_collector_parallel}
    variable ports       {vdd in_p in_n out_p out_n bias}
}

# Strings of count units from vdd, parallel times for each net
proc spaq::buffer_tiling::strings {group count parallel nets} {
    set result {}
    foreach net $nets {
        for {set k 1} {$k <= $parallel} {incr k} {
            lappend result ${group}_${net}_$k $count vdd $net
        }
    }
    return $result
}

# Rows of strings above an empty bottom edge, then the followers
proc spaq::buffer_tiling::plan {strings followers} {
    variable rppd_pitch_um
    variable row_limit_um
    set longest 0
    foreach {name count from to} $strings {
        set longest [expr {max($longest, $count)}]
    }
    set capacity [expr {max($longest, int($row_limit_um / $rppd_pitch_um) - 2)}]
    set elements [list [dict create kind edge up {} down {}]]
    foreach row [spaq::bias_tiling::pack_strings $strings $capacity] {
        set up {}
        set down {}
        foreach string $row {
            lassign $string name count from to
            lappend down $from
            lappend [expr {$count % 2 == 1 ? "up" : "down"}] $to
        }
        lappend elements [dict create kind rppd strings $row up [lsort -unique $up] \
            down [lsort -unique $down]]
    }
    for {set k 1} {$k <= $followers} {incr k} {
        lappend elements [dict create kind follower up {} down {} nets [dict create \
            name xfollower_$k c_p c_p c_n c_n e_p out_p e_n out_n b_p in_p b_n in_n bias bias]]
    }
    return $elements
}

# The shared loads of one output pair with its first buffer: in is the
# pair's collector net, out the buffer's emitter
proc spaq::buffer_tiling::first_script {sizing cells} {
    variable first_keys
    variable ports
    set counts [counts $sizing $first_keys]
    set strings [concat \
        [strings load [dict get $counts load_series] [dict get $counts load_parallel] {in_p in_n}] \
        [strings collector [dict get $counts fb_collector_series] \
            [dict get $counts fb_collector_parallel] {c_p c_n}]]
    return [spaq::bias_tiling::block_script first_buffer [plan $strings 1] $ports $cells]
}

# The output buffer: its followers side by side in parallel
proc spaq::buffer_tiling::output_script {sizing cells} {
    variable output_keys
    variable ports
    set counts [counts $sizing $output_keys]
    set strings [strings collector [dict get $counts ob_collector_series] \
        [dict get $counts ob_collector_parallel] {c_p c_n}]
    return [spaq::bias_tiling::block_script output_buffer [plan $strings [dict get $counts ob_cells]] \
        $ports $cells]
}

# Writes first_buffer.tcl and output_buffer.tcl in folder; returns their
# outlines
proc spaq::buffer_tiling::write {sizing folder} {
    set cells [cells_path $folder]
    set outlines [dict create]
    foreach {cell proc} {first_buffer first_script output_buffer output_script} {
        set script [$proc $sizing $cells]
        dict set outlines $cell $spaq::bias_tiling::outline
        spaq::netlist::write_file [file join $folder $cell.tcl] [list [string trimright $script \n]]
    }
    return $outlines
}

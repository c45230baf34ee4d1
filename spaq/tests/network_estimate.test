# ==============================================================================
# network_estimate.test   Tests of the RF and LO networks' wiring estimate
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

test network_estimate-2.2 {the four phases of a stage get equal shunts} -body {
    set record [spaq::network_tiling::tile rf {5 6} {1 1}]
    set wiring [spaq::network_estimate::estimate $record 2]
    set shunts [dict create]
    foreach entry [dict get $wiring shunts] {
        lassign $entry node farad
        dict set shunts $node $farad
    }
    set spread {}
    foreach stage {1 2} {
        set values [lmap k {0 1 2 3} {dict get $shunts [list $stage $k]}]
        lappend spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) \
            / [tcl::mathfunc::max {*}$values] < 0.02}]
    }
    set spread
} -result {1 1}

cleanupTests

# ==============================================================================
# bias_sizing.test   Tests of the bias sizing's resistor strings
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

test bias_sizing-4.1 {the fewest units within 5 percent win over a nearer longer string} -body {
    spaq::bias_sizing::string_for 1000.0 583.834
} -result {5 3}

test bias_sizing-4.2 {a resistance under a quarter unit takes four in parallel} -body {
    spaq::bias_sizing::string_for 100.0 583.834
} -result {1 4}

test bias_sizing-4.3 {one unit where it is within 5 percent} -body {
    spaq::bias_sizing::string_for 600.0 583.834
} -result {1 1}

cleanupTests

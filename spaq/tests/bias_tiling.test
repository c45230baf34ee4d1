# ==============================================================================
# bias_tiling.test   Tests of the bias tiling script
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ones [dict create bias_ref_series 1 bias_ref_units 1 bias_cm_top_series 1 bias_cm_bottom_series 1 \
    bias_rep_series 1 bias_rep_units 1 bias_lo_units 1 bias_feed_series 1]
set typical [dict create bias_ref_series 13 bias_ref_units 3 bias_cm_top_series 30 \
    bias_cm_bottom_series 12 bias_rep_series 5 bias_rep_units 1 bias_lo_units 1 bias_feed_series 4]

test bias_tiling-2.1 {a bias of single units holds one unit in each string, all in one row} -body {
    leaves [spaq::bias_tiling::bias_script $ones ../cells]
} -result [list {hbt_pair xpair} 1 {hv_mirror xnlo} 1 {hv_mirror xnref} 1 {hv_mirror xnrep} 1 \
    {unit_rppd xr_dummy} 2 {unit_rppd xrcm_bottom} 1 {unit_rppd xrcm_top} 1 \
    {unit_rppd xrfeed_lo_n} 1 {unit_rppd xrfeed_lo_p} 1 {unit_rppd xrfeed_rf_n} 1 \
    {unit_rppd xrfeed_rf_p} 1 {unit_rppd xrref} 1 {unit_rppd xrrep} 1]

test bias_tiling-2.2 {the typical bias holds every string at its length} -body {
    leaves [spaq::bias_tiling::bias_script $typical ../cells]
} -result [list {hbt_pair xpair} 1 {hv_mirror xnlo} 1 {hv_mirror xnref} 3 {hv_mirror xnrep} 1 \
    {unit_rppd xr_dummy} 6 {unit_rppd xrcm_bottom} 12 {unit_rppd xrcm_top} 30 \
    {unit_rppd xrfeed_lo_n} 4 {unit_rppd xrfeed_lo_p} 4 {unit_rppd xrfeed_rf_n} 4 \
    {unit_rppd xrfeed_rf_p} 4 {unit_rppd xrref} 13 {unit_rppd xrrep} 5]

test bias_tiling-2.3 {strings are packed longest first into rows no longer than the longest} -body {
    lmap row [spaq::bias_tiling::pack_strings [spaq::bias_tiling::bias_strings $typical] 30] {
        lmap string $row {lindex $string 0}
    }
} -result {cm_top {ref cm_bottom rep} {feed_rf_p feed_rf_n feed_lo_p feed_lo_n}}

cleanupTests

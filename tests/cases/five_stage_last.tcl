# ==============================================================================
# five_stage_last.tcl   Five IF stages with a last stage off its pole
# ==============================================================================

set lo_hz       5.17e9
set if_band_hz  {44e6 132e6}
set rf_stages   2
set lo_stages   2
set if_stages   5
set vdd         3.3
set current_ma  12
set gain_db     -3
set iip3_dbm    -12
set rc_spread   0.21

# ==============================================================================
# half_band.tcl   The reference with its IF band halved, 7.5 to 22.5 MHz
# ==============================================================================

set lo_hz       5.17e9
set if_band_hz  {7.5e6 22.5e6}
set rf_stages   2
set lo_stages   2
set if_stages   4
set vdd         3.3
set current_ma  12
set gain_db     -3
set iip3_dbm    -12
set rc_spread   0.21

# ==============================================================================
# vdd_low.tcl   Supply too low for the RF common mode
# ==============================================================================

set lo_hz       5.17e9
set if_band_hz  {15e6 45e6}
set rf_stages   2
set lo_stages   2
set if_stages   4
set vdd         1.2
set current_ma  12
set gain_db     -3
set iip3_dbm    -12
set rc_spread   0.21

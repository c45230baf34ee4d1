# ==============================================================================
# gain_iip3_high.tcl   Gain and IIP3 targets that no tail reaches
# ==============================================================================

set lo_hz       5.17e9
set if_band_hz  {15e6 45e6}
set rf_stages   2
set lo_stages   2
set if_stages   4
set vdd         3.3
set current_ma  12
set gain_db     20
set iip3_dbm    10
set rc_spread   0.21

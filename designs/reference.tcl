# ==============================================================================
# reference.tcl   Design point of the SiGe paper
# ==============================================================================

set lo_hz       5.17e9
set if_band_hz  {15e6 45e6}
set rf_stages   2
set lo_stages   2
set if_stages   4
set vdd         3.3
set current_ma  12
# The gain target lies 5 dB over the conversion_gain row, because the
# sizing's estimate reads 3.2 to 4.7 dB over the extracted top
set gain_db     2
set iip3_dbm    -12
set rc_spread   0.21

<< checkpaint >>
rect 7360 98280 55920 107120
use unit_cmim  xc1_i_p_1
timestamp 1797973190
transform 1 0 400 0 1 12880
box 0 -600 4240 4240

magic
tech ihp-sg13g2
timestamp 1798015198
<< checkpaint >>
rect -1046 -1046 1258 1444
use unit_rppd  xload_1
timestamp 1797973190
transform 1 0 0 0 1 0
box -46 -46 258 444
use unit_rppd  xload_2
timestamp 1797973190
transform 1 0 400 0 1 0
box -46 -46 258 444
<< end >>

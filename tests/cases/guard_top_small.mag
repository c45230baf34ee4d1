magic
tech ihp-sg13g2
timestamp 1798015198
<< checkpaint >>
rect -1409 1452 3149 4452
rect -1409 -1407 4309 1452
use hbt_quad  xquad
timestamp 1797983630
transform 1 0 0 0 1 0
box -409 -407 3309 452
use emitter_follower  xfollower
timestamp 1797986543
transform 1 0 0 0 1 3000
box -409 -1804 2149 452
use unit_rppd  xload
timestamp 1797973190
transform 1 0 3000 0 1 0
box -46 -46 258 444
<< end >>

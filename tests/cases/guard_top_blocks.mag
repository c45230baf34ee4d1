magic
tech ihp-sg13g2
timestamp 1798015198
<< checkpaint >>
rect -1409 -1407 4309 10452
use guard_top_small  xmixer
timestamp 1798015198
transform 1 0 0 0 1 0
box -409 -407 3309 3452
use hbt_quad  xquad
timestamp 1797983630
transform 1 0 0 0 1 6000
box -409 -407 3309 452
use hbt_pair  xpair
timestamp 1797986277
transform 1 0 0 0 1 9000
box -409 -407 3309 452
<< end >>

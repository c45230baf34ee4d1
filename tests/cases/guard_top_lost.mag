magic
tech ihp-sg13g2
timestamp 1798015198
<< checkpaint >>
rect -1409 -1407 4309 1452
use hbt_quad  xquad
timestamp 1797983630
transform 1 0 0 0 1 0
box -409 -407 3309 452
use lo_buffer  xbuffer
timestamp 1797983630
transform 1 0 0 0 1 3000
box -409 -407 3309 452
<< end >>

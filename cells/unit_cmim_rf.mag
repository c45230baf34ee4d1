magic
tech ihp-sg13g2
timestamp 1797983799
<< checkpaint >>
rect 46 1000 2374 2880
rect -800 440 2374 1000
rect -800 -1300 1420 440
<< metal4 >>
rect 1100 1870 1320 1880
rect 1100 1770 1110 1870
rect 1310 1770 1320 1870
rect 1100 1760 1320 1770
rect 200 -90 420 -80
rect 200 -190 210 -90
rect 410 -190 420 -90
rect 200 -300 420 -190
<< via4 >>
rect 1110 1770 1310 1870
rect 210 -190 410 -90
<< metal5 >>
rect 1046 1870 1374 1880
rect 1046 1770 1110 1870
rect 1310 1770 1374 1870
rect 1046 1720 1374 1770
rect 1046 1658 1079 1720
rect 1141 1658 1279 1720
rect 1341 1658 1374 1720
rect 1046 1640 1374 1658
rect 0 0 1520 1520
rect 200 -90 420 0
rect 200 -190 210 -90
rect 410 -190 420 -90
rect 200 -300 420 -190
<< via5 >>
rect 1079 1658 1141 1720
rect 1279 1658 1341 1720
<< mimcap >>
rect 60 1440 1460 1460
rect 60 80 80 1440
rect 1440 80 1460 1440
rect 60 60 1460 80
<< mimcapcontact >>
rect 80 80 1440 1440
<< metal6 >>
rect 1046 1720 1374 1760
rect 1046 1658 1079 1720
rect 1141 1658 1279 1720
rect 1341 1658 1374 1720
rect 1046 1440 1374 1658
<< labels >>
flabel metal4 200 -300 420 -295 0 FreeSans 80 0 0 0 bottom
port 2 nsew signal bidirectional
flabel metal4 1100 1875 1320 1880 0 FreeSans 80 0 0 0 top
port 1 nsew signal bidirectional
<< end >>

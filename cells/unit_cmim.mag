magic
tech ihp-sg13g2
timestamp 1797973190
<< checkpaint >>
rect 500 1000 2664 1160
rect -810 -1300 2664 1000
<< metal4 >>
rect 190 -110 290 -80
rect 190 -190 200 -110
rect 280 -190 290 -110
rect 190 -300 290 -190
rect 1552 -230 1652 -220
rect 1552 -290 1562 -230
rect 1642 -290 1652 -230
rect 1552 -300 1652 -290
<< via4 >>
rect 200 -190 280 -110
rect 1562 -290 1642 -230
<< metal5 >>
rect 0 0 2120 2120
rect 190 -110 290 0
rect 190 -190 200 -110
rect 280 -190 290 -110
rect 190 -300 290 -190
rect 1500 -138 1664 -120
rect 1500 -200 1551 -138
rect 1613 -200 1664 -138
rect 1500 -230 1664 -200
rect 1500 -290 1562 -230
rect 1642 -290 1664 -230
rect 1500 -300 1664 -290
<< via5 >>
rect 1551 -200 1613 -138
<< mimcap >>
rect 60 2040 2060 2060
rect 60 80 80 2040
rect 2040 80 2060 2040
rect 60 60 2060 80
<< mimcapcontact >>
rect 80 80 2040 2040
<< metal6 >>
rect 1500 -138 1664 80
rect 1500 -200 1551 -138
rect 1613 -200 1664 -138
rect 1500 -240 1664 -200
<< labels >>
flabel metal4 190 -300 290 -295 0 FreeSans 80 0 0 0 bottom
port 2 nsew signal bidirectional
flabel metal4 1552 -300 1652 -295 0 FreeSans 80 0 0 0 top
port 1 nsew signal bidirectional
<< end >>

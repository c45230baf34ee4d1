magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797978814
<< metal3 >>
rect 0 2760 63120 2880
rect 0 3200 63120 3320
<< labels >>
flabel metal3 0 2760 120 2880 0 FreeSans 100 0 0 0 vss
port 7 nsew ground bidirectional
<< end >>

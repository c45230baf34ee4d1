magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797973190
<< pwell >>
rect -92 -92 516 888
<< psubdiff >>
rect -30 812 454 826
rect -30 780 62 812
rect 362 780 454 812
rect -30 766 454 780
rect -30 734 30 766
rect -30 62 -16 734
rect 16 62 30 734
rect 394 734 454 766
rect -30 30 30 62
rect 394 62 408 734
rect 440 62 454 734
rect 394 30 454 62
rect -30 16 454 30
rect -30 -16 62 16
rect 362 -16 454 16
rect -30 -30 454 -16
<< psubdiffcont >>
rect 62 780 362 812
rect -16 62 16 734
rect 408 62 440 734
rect 62 -16 362 16
<< poly >>
rect 112 670 312 684
rect 112 638 126 670
rect 298 638 312 670
rect 112 598 312 638
rect 112 158 312 198
rect 112 126 126 158
rect 298 126 312 158
rect 112 112 312 126
<< polycont >>
rect 126 638 298 670
rect 126 126 298 158
<< ppolyres >>
rect 112 198 312 598
<< metal1 >>
rect -16 780 62 812
rect 362 780 440 812
rect -16 734 16 780
rect 408 734 440 780
rect 116 674 308 675
rect 116 618 126 674
rect 298 618 308 674
rect 116 617 308 618
rect 116 178 308 179
rect 116 122 126 178
rect 298 122 308 178
rect 116 121 308 122
rect -16 16 16 62
rect 408 16 440 62
rect -16 -16 62 16
rect 362 -16 440 16
<< via1 >>
rect 126 670 298 674
rect 126 638 298 670
rect 126 618 298 638
rect 126 158 298 178
rect 126 126 298 158
rect 126 122 298 126
<< metal2 >>
rect 126 674 298 683
rect 126 609 298 618
rect 126 178 298 187
rect 126 113 298 122
<< labels >>
flabel metal2 126 113 298 187 0 FreeSans 160 0 0 0 a
port 1 nsew signal bidirectional
flabel metal2 126 609 298 683 0 FreeSans 160 0 0 0 b
port 2 nsew signal bidirectional
flabel metal1 -16 -16 16 16 0 FreeSans 160 0 0 0 vss
port 3 nsew ground bidirectional
<< end >>

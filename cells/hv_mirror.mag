magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797987095
<< checkpaint >>
rect -2030 -2030 3338 3286
<< hvnmos >>
rect 140 136 340 1136
rect 416 136 616 1136
rect 692 136 892 1136
rect 968 136 1168 1136
<< hvndiff >>
rect 72 1122 140 1136
rect 72 150 86 1122
rect 118 150 140 1122
rect 72 136 140 150
rect 340 1122 416 1136
rect 340 150 362 1122
rect 394 150 416 1122
rect 340 136 416 150
rect 616 1122 692 1136
rect 616 150 638 1122
rect 670 150 692 1122
rect 616 136 692 150
rect 892 1122 968 1136
rect 892 150 914 1122
rect 946 150 968 1122
rect 892 136 968 150
rect 1168 1122 1236 1136
rect 1168 150 1190 1122
rect 1222 150 1236 1122
rect 1168 136 1236 150
<< hvndiffc >>
rect 86 150 118 1122
rect 362 150 394 1122
rect 638 150 670 1122
rect 914 150 946 1122
rect 1190 150 1222 1122
<< hvpsubdiff >>
rect -30 1272 1338 1286
rect -30 1240 80 1272
rect 1228 1240 1338 1272
rect -30 1226 1338 1240
rect -30 1176 30 1226
rect -30 80 -16 1176
rect 16 80 30 1176
rect 1278 1176 1338 1226
rect -30 30 30 80
rect 1278 80 1292 1176
rect 1324 80 1338 1176
rect 1278 30 1338 80
rect -30 16 1338 30
rect -30 -16 80 16
rect 1228 -16 1338 16
rect -30 -30 1338 -16
<< hvpsubdiffcont >>
rect 80 1240 1228 1272
rect -16 80 16 1176
rect 1292 80 1324 1176
rect 80 -16 1228 16
<< poly >>
rect 140 1136 340 1172
rect 416 1136 616 1172
rect 692 1136 892 1172
rect 968 1136 1168 1172
rect 140 108 340 136
rect 140 76 154 108
rect 326 76 340 108
rect 140 62 340 76
rect 416 108 616 136
rect 416 76 430 108
rect 602 76 616 108
rect 416 62 616 76
rect 692 108 892 136
rect 692 76 706 108
rect 878 76 892 108
rect 692 62 892 76
rect 968 108 1168 136
rect 968 76 982 108
rect 1154 76 1168 108
rect 968 62 1168 76
<< polycont >>
rect 154 76 326 108
rect 430 76 602 108
rect 706 76 878 108
rect 982 76 1154 108
<< metal1 >>
rect -30 1272 1338 1286
rect -30 1240 80 1272
rect 1228 1240 1338 1272
rect -30 1226 1338 1240
rect -30 1176 30 1226
rect -30 80 -16 1176
rect 16 1122 30 1176
rect 76 1122 128 1226
rect 628 1122 680 1226
rect 1180 1122 1232 1226
rect 1278 1176 1338 1226
rect 1278 1122 1292 1176
rect 16 150 86 1122
rect 118 150 128 1122
rect 352 1060 362 1122
rect 394 1060 404 1122
rect 352 1020 358 1060
rect 398 1020 404 1060
rect 352 150 362 1020
rect 394 150 404 1020
rect 628 150 638 1122
rect 670 150 680 1122
rect 904 1060 914 1122
rect 946 1060 956 1122
rect 904 1020 910 1060
rect 950 1020 956 1060
rect 904 150 914 1020
rect 946 150 956 1020
rect 1180 150 1190 1122
rect 1222 150 1292 1122
rect 16 80 30 150
rect -30 30 30 80
rect 102 76 154 108
rect 326 76 430 108
rect 602 76 706 108
rect 878 76 982 108
rect 1154 76 1206 108
rect 102 67 220 76
rect 260 67 496 76
rect 536 67 772 76
rect 812 67 1048 76
rect 1088 67 1206 76
rect 102 66 1206 67
rect 1278 80 1292 150
rect 1324 80 1338 1176
rect 1278 30 1338 80
rect -30 16 1338 30
rect -30 -16 80 16
rect 1228 -16 1338 16
rect -30 -30 1338 -16
<< via1 >>
rect 358 1020 362 1060
rect 362 1020 394 1060
rect 394 1020 398 1060
rect 910 1020 914 1060
rect 914 1020 946 1060
rect 946 1020 950 1060
rect 220 76 260 107
rect 496 76 536 107
rect 772 76 812 107
rect 1048 76 1088 107
rect 220 67 260 76
rect 496 67 536 76
rect 772 67 812 76
rect 1048 67 1088 76
<< metal2 >>
rect 50 1060 1258 1090
rect 50 1020 358 1060
rect 398 1020 910 1060
rect 950 1020 1258 1060
rect 50 990 1258 1020
rect 50 107 1258 108
rect 50 67 220 107
rect 260 67 496 107
rect 536 67 772 107
rect 812 67 1048 107
rect 1088 67 1258 107
rect 50 10 1258 67
<< labels >>
flabel metal2 50 990 110 1090 0 FreeSans 160 0 0 0 d
port 1 nsew signal bidirectional
flabel metal2 50 10 110 108 0 FreeSans 160 0 0 0 g
port 2 nsew signal bidirectional
flabel metal1 200 -30 260 30 0 FreeSans 160 0 0 0 vss
port 3 nsew ground bidirectional
<< end >>

magic
tech ihp-sg13g2
timestamp 1797986277
<< checkpaint >>
rect -1409 -1407 4309 1452
<< psubdiff >>
rect -409 440 3309 452
rect -409 424 -344 440
rect 3244 424 3309 440
rect -409 412 3309 424
rect -409 387 -369 412
rect -409 -342 -397 387
rect -381 -342 -369 387
rect -409 -367 -369 -342
rect 3269 387 3309 412
rect 3269 -342 3281 387
rect 3297 -342 3309 387
rect 3269 -367 3309 -342
rect -409 -379 3309 -367
rect -409 -395 -344 -379
rect 3244 -395 3309 -379
rect -409 -407 3309 -395
<< psubdiffcont >>
rect -344 424 3244 440
rect -397 -342 -381 387
rect 3281 -342 3297 387
rect -344 -395 3244 -379
<< metal1 >>
rect -404 440 3304 447
rect -404 424 -344 440
rect 3244 424 3304 440
rect -404 417 3304 424
rect -404 387 -374 417
rect -404 -342 -397 387
rect -381 15 -374 387
rect 3274 387 3304 417
rect -35 15 35 125
rect -381 -15 35 15
rect -381 -342 -374 -15
rect -35 -126 35 -15
rect 2865 15 2935 125
rect 3274 15 3281 387
rect 2865 -15 3281 15
rect 2865 -126 2935 -15
rect -404 -372 -374 -342
rect 3274 -342 3281 -15
rect 3297 -342 3304 387
rect 3274 -372 3304 -342
rect -404 -379 3304 -372
rect -404 -395 -344 -379
rect 3244 -395 3304 -379
rect -404 -402 3304 -395
<< via1 >>
rect 570 103 590 123
rect 1150 103 1170 123
rect 1730 103 1750 123
rect 2310 103 2330 123
rect 570 -124 590 -104
rect 1150 -124 1170 -104
rect 1730 -124 1750 -104
rect 2310 -124 2330 -104
<< metal2 >>
rect 1145 240 1175 245
rect 1145 220 1150 240
rect 1170 220 1175 240
rect 565 180 595 185
rect 565 160 570 180
rect 590 160 595 180
rect 565 123 595 160
rect 565 103 570 123
rect 590 103 595 123
rect 1145 123 1175 220
rect 1145 103 1150 123
rect 1170 103 1175 123
rect 1725 240 1755 245
rect 1725 220 1730 240
rect 1750 220 1755 240
rect 1725 123 1755 220
rect 1725 103 1730 123
rect 1750 103 1755 123
rect 2305 180 2335 185
rect 2305 160 2310 180
rect 2330 160 2335 180
rect 2305 123 2335 160
rect 2305 103 2310 123
rect 2330 103 2335 123
rect 565 -124 570 -104
rect 590 -124 595 -104
rect 565 -160 595 -124
rect 565 -180 570 -160
rect 590 -180 595 -160
rect 565 -185 595 -180
rect 1145 -124 1150 -104
rect 1170 -124 1175 -104
rect 1145 -220 1175 -124
rect 1145 -240 1150 -220
rect 1170 -240 1175 -220
rect 1145 -245 1175 -240
rect 1725 -124 1730 -104
rect 1750 -124 1755 -104
rect 1725 -220 1755 -124
rect 2305 -124 2310 -104
rect 2330 -124 2335 -104
rect 2305 -160 2335 -124
rect 2305 -180 2310 -160
rect 2330 -180 2335 -160
rect 2305 -185 2335 -180
rect 1725 -240 1730 -220
rect 1750 -240 1755 -220
rect 1725 -245 1755 -240
<< via2 >>
rect 1150 220 1170 240
rect 570 160 590 180
rect 1730 220 1750 240
rect 2310 160 2330 180
rect 570 20 590 40
rect 2310 20 2330 40
rect 1150 -40 1170 -20
rect 1730 -40 1750 -20
rect 570 -180 590 -160
rect 1150 -240 1170 -220
rect 2310 -180 2330 -160
rect 1730 -240 1750 -220
<< metal3 >>
rect 520 240 2380 245
rect 520 220 1150 240
rect 1170 220 1730 240
rect 1750 220 2380 240
rect 520 215 2380 220
rect 520 180 2380 185
rect 520 160 570 180
rect 590 160 2310 180
rect 2330 160 2380 180
rect 520 155 2380 160
rect 520 40 2380 45
rect 520 20 570 40
rect 590 20 2310 40
rect 2330 20 2380 40
rect 520 15 2380 20
rect 520 -20 2380 -15
rect 520 -40 1150 -20
rect 1170 -40 1730 -20
rect 1750 -40 2380 -20
rect 520 -45 2380 -40
rect 520 -160 2380 -155
rect 520 -180 570 -160
rect 590 -180 2310 -160
rect 2330 -180 2380 -160
rect 520 -185 2380 -180
rect 520 -220 2380 -215
rect 520 -240 1150 -220
rect 1170 -240 1730 -220
rect 1750 -240 2380 -220
rect 520 -245 2380 -240
use npn13G2  xa1
timestamp 1592079479
transform 1 0 580 0 1 0
box -328 -326 328 371
use npn13G2  xa2
timestamp 1592079479
transform 1 0 2320 0 1 0
box -328 -326 328 371
use npn13G2  xb1
timestamp 1592079479
transform 1 0 1160 0 1 0
box -328 -326 328 371
use npn13G2  xb2
timestamp 1592079479
transform 1 0 1740 0 1 0
box -328 -326 328 371
use npn13G2  xd1
timestamp 1592079479
transform 1 0 0 0 1 0
box -328 -326 328 371
use npn13G2  xd2
timestamp 1592079479
transform 1 0 2900 0 1 0
box -328 -326 328 371
<< labels >>
flabel metal3 525 155 555 185 0 FreeSans 80 0 0 0 c_p
port 3 nsew signal bidirectional
flabel metal3 525 215 555 245 0 FreeSans 80 0 0 0 c_n
port 4 nsew signal bidirectional
flabel metal3 525 15 555 45 0 FreeSans 80 0 0 0 e_p
port 5 nsew signal bidirectional
flabel metal3 525 -45 555 -15 0 FreeSans 80 0 0 0 e_n
port 6 nsew signal bidirectional
flabel metal3 525 -185 555 -155 0 FreeSans 80 0 0 0 rf_p
port 1 nsew signal bidirectional
flabel metal3 525 -245 555 -215 0 FreeSans 80 0 0 0 rf_n
port 2 nsew signal bidirectional
flabel metal1 -269 -402 -239 -372 0 FreeSans 80 0 0 0 vss
port 7 nsew ground bidirectional
<< end >>

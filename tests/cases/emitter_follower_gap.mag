magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797986597
<< checkpaint >>
rect -2818 -2814 6298 2904
rect -2662 -5608 6142 -2814
<< pwell >>
rect -662 -3608 4142 -952
<< hvnmos >>
rect -430 -2162 -230 -1162
rect -154 -2162 46 -1162
rect 122 -2162 322 -1162
rect 398 -2162 598 -1162
rect 674 -2162 874 -1162
rect 950 -2162 1150 -1162
rect 1226 -2162 1426 -1162
rect 1502 -2162 1702 -1162
rect 1778 -2162 1978 -1162
rect 2054 -2162 2254 -1162
rect 2330 -2162 2530 -1162
rect 2606 -2162 2806 -1162
rect 2882 -2162 3082 -1162
rect 3158 -2162 3358 -1162
rect 3434 -2162 3634 -1162
rect 3710 -2162 3910 -1162
rect -430 -3398 -230 -2398
rect -154 -3398 46 -2398
rect 122 -3398 322 -2398
rect 398 -3398 598 -2398
rect 674 -3398 874 -2398
rect 950 -3398 1150 -2398
rect 1226 -3398 1426 -2398
rect 1502 -3398 1702 -2398
rect 1778 -3398 1978 -2398
rect 2054 -3398 2254 -2398
rect 2330 -3398 2530 -2398
rect 2606 -3398 2806 -2398
rect 2882 -3398 3082 -2398
rect 3158 -3398 3358 -2398
rect 3434 -3398 3634 -2398
rect 3710 -3398 3910 -2398
<< hvndiff >>
rect -498 -1176 -430 -1162
rect -498 -2148 -484 -1176
rect -452 -2148 -430 -1176
rect -498 -2162 -430 -2148
rect -230 -1176 -154 -1162
rect -230 -2148 -208 -1176
rect -176 -2148 -154 -1176
rect -230 -2162 -154 -2148
rect 46 -1176 122 -1162
rect 46 -2148 68 -1176
rect 100 -2148 122 -1176
rect 46 -2162 122 -2148
rect 322 -1176 398 -1162
rect 322 -2148 344 -1176
rect 376 -2148 398 -1176
rect 322 -2162 398 -2148
rect 598 -1176 674 -1162
rect 598 -2148 620 -1176
rect 652 -2148 674 -1176
rect 598 -2162 674 -2148
rect 874 -1176 950 -1162
rect 874 -2148 896 -1176
rect 928 -2148 950 -1176
rect 874 -2162 950 -2148
rect 1150 -1176 1226 -1162
rect 1150 -2148 1172 -1176
rect 1204 -2148 1226 -1176
rect 1150 -2162 1226 -2148
rect 1426 -1176 1502 -1162
rect 1426 -2148 1448 -1176
rect 1480 -2148 1502 -1176
rect 1426 -2162 1502 -2148
rect 1702 -1176 1778 -1162
rect 1702 -2148 1724 -1176
rect 1756 -2148 1778 -1176
rect 1702 -2162 1778 -2148
rect 1978 -1176 2054 -1162
rect 1978 -2148 2000 -1176
rect 2032 -2148 2054 -1176
rect 1978 -2162 2054 -2148
rect 2254 -1176 2330 -1162
rect 2254 -2148 2276 -1176
rect 2308 -2148 2330 -1176
rect 2254 -2162 2330 -2148
rect 2530 -1176 2606 -1162
rect 2530 -2148 2552 -1176
rect 2584 -2148 2606 -1176
rect 2530 -2162 2606 -2148
rect 2806 -1176 2882 -1162
rect 2806 -2148 2828 -1176
rect 2860 -2148 2882 -1176
rect 2806 -2162 2882 -2148
rect 3082 -1176 3158 -1162
rect 3082 -2148 3104 -1176
rect 3136 -2148 3158 -1176
rect 3082 -2162 3158 -2148
rect 3358 -1176 3434 -1162
rect 3358 -2148 3380 -1176
rect 3412 -2148 3434 -1176
rect 3358 -2162 3434 -2148
rect 3634 -1176 3710 -1162
rect 3634 -2148 3656 -1176
rect 3688 -2148 3710 -1176
rect 3634 -2162 3710 -2148
rect 3910 -1176 3978 -1162
rect 3910 -2148 3932 -1176
rect 3964 -2148 3978 -1176
rect 3910 -2162 3978 -2148
rect -498 -2412 -430 -2398
rect -498 -3384 -484 -2412
rect -452 -3384 -430 -2412
rect -498 -3398 -430 -3384
rect -230 -2412 -154 -2398
rect -230 -3384 -208 -2412
rect -176 -3384 -154 -2412
rect -230 -3398 -154 -3384
rect 46 -2412 122 -2398
rect 46 -3384 68 -2412
rect 100 -3384 122 -2412
rect 46 -3398 122 -3384
rect 322 -2412 398 -2398
rect 322 -3384 344 -2412
rect 376 -3384 398 -2412
rect 322 -3398 398 -3384
rect 598 -2412 674 -2398
rect 598 -3384 620 -2412
rect 652 -3384 674 -2412
rect 598 -3398 674 -3384
rect 874 -2412 950 -2398
rect 874 -3384 896 -2412
rect 928 -3384 950 -2412
rect 874 -3398 950 -3384
rect 1150 -2412 1226 -2398
rect 1150 -3384 1172 -2412
rect 1204 -3384 1226 -2412
rect 1150 -3398 1226 -3384
rect 1426 -2412 1502 -2398
rect 1426 -3384 1448 -2412
rect 1480 -3384 1502 -2412
rect 1426 -3398 1502 -3384
rect 1702 -2412 1778 -2398
rect 1702 -3384 1724 -2412
rect 1756 -3384 1778 -2412
rect 1702 -3398 1778 -3384
rect 1978 -2412 2054 -2398
rect 1978 -3384 2000 -2412
rect 2032 -3384 2054 -2412
rect 1978 -3398 2054 -3384
rect 2254 -2412 2330 -2398
rect 2254 -3384 2276 -2412
rect 2308 -3384 2330 -2412
rect 2254 -3398 2330 -3384
rect 2530 -2412 2606 -2398
rect 2530 -3384 2552 -2412
rect 2584 -3384 2606 -2412
rect 2530 -3398 2606 -3384
rect 2806 -2412 2882 -2398
rect 2806 -3384 2828 -2412
rect 2860 -3384 2882 -2412
rect 2806 -3398 2882 -3384
rect 3082 -2412 3158 -2398
rect 3082 -3384 3104 -2412
rect 3136 -3384 3158 -2412
rect 3082 -3398 3158 -3384
rect 3358 -2412 3434 -2398
rect 3358 -3384 3380 -2412
rect 3412 -3384 3434 -2412
rect 3358 -3398 3434 -3384
rect 3634 -2412 3710 -2398
rect 3634 -3384 3656 -2412
rect 3688 -3384 3710 -2412
rect 3634 -3398 3710 -3384
rect 3910 -2412 3978 -2398
rect 3910 -3384 3932 -2412
rect 3964 -3384 3978 -2412
rect 3910 -3398 3978 -3384
<< hvndiffc >>
rect -484 -2148 -452 -1176
rect -208 -2148 -176 -1176
rect 68 -2148 100 -1176
rect 344 -2148 376 -1176
rect 620 -2148 652 -1176
rect 896 -2148 928 -1176
rect 1172 -2148 1204 -1176
rect 1448 -2148 1480 -1176
rect 1724 -2148 1756 -1176
rect 2000 -2148 2032 -1176
rect 2276 -2148 2308 -1176
rect 2552 -2148 2584 -1176
rect 2828 -2148 2860 -1176
rect 3104 -2148 3136 -1176
rect 3380 -2148 3412 -1176
rect 3656 -2148 3688 -1176
rect 3932 -2148 3964 -1176
rect -484 -3384 -452 -2412
rect -208 -3384 -176 -2412
rect 68 -3384 100 -2412
rect 344 -3384 376 -2412
rect 620 -3384 652 -2412
rect 896 -3384 928 -2412
rect 1172 -3384 1204 -2412
rect 1448 -3384 1480 -2412
rect 1724 -3384 1756 -2412
rect 2000 -3384 2032 -2412
rect 2276 -3384 2308 -2412
rect 2552 -3384 2584 -2412
rect 2828 -3384 2860 -2412
rect 3104 -3384 3136 -2412
rect 3380 -3384 3412 -2412
rect 3656 -3384 3688 -2412
rect 3932 -3384 3964 -2412
<< psubdiff >>
rect -818 880 1740 904
rect -818 848 -688 880
rect -818 824 1740 848
rect 1741 880 4298 904
rect 4168 848 4298 880
rect 1741 824 4298 848
rect -818 774 -738 824
rect -818 -684 -794 774
rect -762 -684 -738 774
rect -818 -734 -738 -684
rect 4218 774 4298 824
rect 4218 -684 4242 774
rect 4274 -684 4298 774
rect 4218 -734 4298 -684
rect -818 -758 4298 -734
rect -818 -790 -688 -758
rect 4168 -790 4298 -758
rect -818 -814 4298 -790
<< hvpsubdiff >>
rect -600 -1028 4080 -1014
rect -600 -1060 -508 -1028
rect 3988 -1060 4080 -1028
rect -600 -1074 4080 -1060
rect -600 -1106 -540 -1074
rect -600 -2218 -586 -1106
rect -554 -2218 -540 -1106
rect 4020 -1106 4080 -1074
rect -600 -2250 -540 -2218
rect 4020 -2218 4034 -1106
rect 4066 -2218 4080 -1106
rect 4020 -2250 4080 -2218
rect -600 -2264 4080 -2250
rect -600 -2296 -508 -2264
rect 3988 -2296 4080 -2264
rect -600 -2310 4080 -2296
rect -600 -2342 -540 -2310
rect -600 -3454 -586 -2342
rect -554 -3454 -540 -2342
rect 4020 -2342 4080 -2310
rect -600 -3486 -540 -3454
rect 4020 -3454 4034 -2342
rect 4066 -3454 4080 -2342
rect 4020 -3486 4080 -3454
rect -600 -3500 4080 -3486
rect -600 -3532 -508 -3500
rect 3988 -3532 4080 -3500
rect -600 -3546 4080 -3532
<< psubdiffcont >>
rect -688 848 1740 880
rect 1741 848 4168 880
rect -794 -684 -762 774
rect 4242 -684 4274 774
rect -688 -790 4168 -758
<< hvpsubdiffcont >>
rect -508 -1060 3988 -1028
rect -586 -2218 -554 -1106
rect 4034 -2218 4066 -1106
rect -508 -2296 3988 -2264
rect -586 -3454 -554 -2342
rect 4034 -3454 4066 -2342
rect -508 -3532 3988 -3500
<< poly >>
rect -430 -1102 -230 -1088
rect -430 -1134 -408 -1102
rect -252 -1134 -230 -1102
rect -430 -1162 -230 -1134
rect -154 -1102 46 -1088
rect -154 -1134 -132 -1102
rect 24 -1134 46 -1102
rect -154 -1162 46 -1134
rect 122 -1102 322 -1088
rect 122 -1134 144 -1102
rect 300 -1134 322 -1102
rect 122 -1162 322 -1134
rect 398 -1102 598 -1088
rect 398 -1134 420 -1102
rect 576 -1134 598 -1102
rect 398 -1162 598 -1134
rect 674 -1102 874 -1088
rect 674 -1134 696 -1102
rect 852 -1134 874 -1102
rect 674 -1162 874 -1134
rect 950 -1102 1150 -1088
rect 950 -1134 972 -1102
rect 1128 -1134 1150 -1102
rect 950 -1162 1150 -1134
rect 1226 -1102 1426 -1088
rect 1226 -1134 1248 -1102
rect 1404 -1134 1426 -1102
rect 1226 -1162 1426 -1134
rect 1502 -1102 1702 -1088
rect 1502 -1134 1524 -1102
rect 1680 -1134 1702 -1102
rect 1502 -1162 1702 -1134
rect 1778 -1102 1978 -1088
rect 1778 -1134 1800 -1102
rect 1956 -1134 1978 -1102
rect 1778 -1162 1978 -1134
rect 2054 -1102 2254 -1088
rect 2054 -1134 2076 -1102
rect 2232 -1134 2254 -1102
rect 2054 -1162 2254 -1134
rect 2330 -1102 2530 -1088
rect 2330 -1134 2352 -1102
rect 2508 -1134 2530 -1102
rect 2330 -1162 2530 -1134
rect 2606 -1102 2806 -1088
rect 2606 -1134 2628 -1102
rect 2784 -1134 2806 -1102
rect 2606 -1162 2806 -1134
rect 2882 -1102 3082 -1088
rect 2882 -1134 2904 -1102
rect 3060 -1134 3082 -1102
rect 2882 -1162 3082 -1134
rect 3158 -1102 3358 -1088
rect 3158 -1134 3180 -1102
rect 3336 -1134 3358 -1102
rect 3158 -1162 3358 -1134
rect 3434 -1102 3634 -1088
rect 3434 -1134 3456 -1102
rect 3612 -1134 3634 -1102
rect 3434 -1162 3634 -1134
rect 3710 -1102 3910 -1088
rect 3710 -1134 3732 -1102
rect 3888 -1134 3910 -1102
rect 3710 -1162 3910 -1134
rect -430 -2190 -230 -2162
rect -430 -2222 -408 -2190
rect -252 -2222 -230 -2190
rect -430 -2236 -230 -2222
rect -154 -2190 46 -2162
rect -154 -2222 -132 -2190
rect 24 -2222 46 -2190
rect -154 -2236 46 -2222
rect 122 -2190 322 -2162
rect 122 -2222 144 -2190
rect 300 -2222 322 -2190
rect 122 -2236 322 -2222
rect 398 -2190 598 -2162
rect 398 -2222 420 -2190
rect 576 -2222 598 -2190
rect 398 -2236 598 -2222
rect 674 -2190 874 -2162
rect 674 -2222 696 -2190
rect 852 -2222 874 -2190
rect 674 -2236 874 -2222
rect 950 -2190 1150 -2162
rect 950 -2222 972 -2190
rect 1128 -2222 1150 -2190
rect 950 -2236 1150 -2222
rect 1226 -2190 1426 -2162
rect 1226 -2222 1248 -2190
rect 1404 -2222 1426 -2190
rect 1226 -2236 1426 -2222
rect 1502 -2190 1702 -2162
rect 1502 -2222 1524 -2190
rect 1680 -2222 1702 -2190
rect 1502 -2236 1702 -2222
rect 1778 -2190 1978 -2162
rect 1778 -2222 1800 -2190
rect 1956 -2222 1978 -2190
rect 1778 -2236 1978 -2222
rect 2054 -2190 2254 -2162
rect 2054 -2222 2076 -2190
rect 2232 -2222 2254 -2190
rect 2054 -2236 2254 -2222
rect 2330 -2190 2530 -2162
rect 2330 -2222 2352 -2190
rect 2508 -2222 2530 -2190
rect 2330 -2236 2530 -2222
rect 2606 -2190 2806 -2162
rect 2606 -2222 2628 -2190
rect 2784 -2222 2806 -2190
rect 2606 -2236 2806 -2222
rect 2882 -2190 3082 -2162
rect 2882 -2222 2904 -2190
rect 3060 -2222 3082 -2190
rect 2882 -2236 3082 -2222
rect 3158 -2190 3358 -2162
rect 3158 -2222 3180 -2190
rect 3336 -2222 3358 -2190
rect 3158 -2236 3358 -2222
rect 3434 -2190 3634 -2162
rect 3434 -2222 3456 -2190
rect 3612 -2222 3634 -2190
rect 3434 -2236 3634 -2222
rect 3710 -2190 3910 -2162
rect 3710 -2222 3732 -2190
rect 3888 -2222 3910 -2190
rect 3710 -2236 3910 -2222
rect -430 -2338 -230 -2324
rect -430 -2370 -408 -2338
rect -252 -2370 -230 -2338
rect -430 -2398 -230 -2370
rect -154 -2338 46 -2324
rect -154 -2370 -132 -2338
rect 24 -2370 46 -2338
rect -154 -2398 46 -2370
rect 122 -2338 322 -2324
rect 122 -2370 144 -2338
rect 300 -2370 322 -2338
rect 122 -2398 322 -2370
rect 398 -2338 598 -2324
rect 398 -2370 420 -2338
rect 576 -2370 598 -2338
rect 398 -2398 598 -2370
rect 674 -2338 874 -2324
rect 674 -2370 696 -2338
rect 852 -2370 874 -2338
rect 674 -2398 874 -2370
rect 950 -2338 1150 -2324
rect 950 -2370 972 -2338
rect 1128 -2370 1150 -2338
rect 950 -2398 1150 -2370
rect 1226 -2338 1426 -2324
rect 1226 -2370 1248 -2338
rect 1404 -2370 1426 -2338
rect 1226 -2398 1426 -2370
rect 1502 -2338 1702 -2324
rect 1502 -2370 1524 -2338
rect 1680 -2370 1702 -2338
rect 1502 -2398 1702 -2370
rect 1778 -2338 1978 -2324
rect 1778 -2370 1800 -2338
rect 1956 -2370 1978 -2338
rect 1778 -2398 1978 -2370
rect 2054 -2338 2254 -2324
rect 2054 -2370 2076 -2338
rect 2232 -2370 2254 -2338
rect 2054 -2398 2254 -2370
rect 2330 -2338 2530 -2324
rect 2330 -2370 2352 -2338
rect 2508 -2370 2530 -2338
rect 2330 -2398 2530 -2370
rect 2606 -2338 2806 -2324
rect 2606 -2370 2628 -2338
rect 2784 -2370 2806 -2338
rect 2606 -2398 2806 -2370
rect 2882 -2338 3082 -2324
rect 2882 -2370 2904 -2338
rect 3060 -2370 3082 -2338
rect 2882 -2398 3082 -2370
rect 3158 -2338 3358 -2324
rect 3158 -2370 3180 -2338
rect 3336 -2370 3358 -2338
rect 3158 -2398 3358 -2370
rect 3434 -2338 3634 -2324
rect 3434 -2370 3456 -2338
rect 3612 -2370 3634 -2338
rect 3434 -2398 3634 -2370
rect 3710 -2338 3910 -2324
rect 3710 -2370 3732 -2338
rect 3888 -2370 3910 -2338
rect 3710 -2398 3910 -2370
rect -430 -3426 -230 -3398
rect -430 -3458 -408 -3426
rect -252 -3458 -230 -3426
rect -430 -3472 -230 -3458
rect -154 -3426 46 -3398
rect -154 -3458 -132 -3426
rect 24 -3458 46 -3426
rect -154 -3472 46 -3458
rect 122 -3426 322 -3398
rect 122 -3458 144 -3426
rect 300 -3458 322 -3426
rect 122 -3472 322 -3458
rect 398 -3426 598 -3398
rect 398 -3458 420 -3426
rect 576 -3458 598 -3426
rect 398 -3472 598 -3458
rect 674 -3426 874 -3398
rect 674 -3458 696 -3426
rect 852 -3458 874 -3426
rect 674 -3472 874 -3458
rect 950 -3426 1150 -3398
rect 950 -3458 972 -3426
rect 1128 -3458 1150 -3426
rect 950 -3472 1150 -3458
rect 1226 -3426 1426 -3398
rect 1226 -3458 1248 -3426
rect 1404 -3458 1426 -3426
rect 1226 -3472 1426 -3458
rect 1502 -3426 1702 -3398
rect 1502 -3458 1524 -3426
rect 1680 -3458 1702 -3426
rect 1502 -3472 1702 -3458
rect 1778 -3426 1978 -3398
rect 1778 -3458 1800 -3426
rect 1956 -3458 1978 -3426
rect 1778 -3472 1978 -3458
rect 2054 -3426 2254 -3398
rect 2054 -3458 2076 -3426
rect 2232 -3458 2254 -3426
rect 2054 -3472 2254 -3458
rect 2330 -3426 2530 -3398
rect 2330 -3458 2352 -3426
rect 2508 -3458 2530 -3426
rect 2330 -3472 2530 -3458
rect 2606 -3426 2806 -3398
rect 2606 -3458 2628 -3426
rect 2784 -3458 2806 -3426
rect 2606 -3472 2806 -3458
rect 2882 -3426 3082 -3398
rect 2882 -3458 2904 -3426
rect 3060 -3458 3082 -3426
rect 2882 -3472 3082 -3458
rect 3158 -3426 3358 -3398
rect 3158 -3458 3180 -3426
rect 3336 -3458 3358 -3426
rect 3158 -3472 3358 -3458
rect 3434 -3426 3634 -3398
rect 3434 -3458 3456 -3426
rect 3612 -3458 3634 -3426
rect 3434 -3472 3634 -3458
rect 3710 -3426 3910 -3398
rect 3710 -3458 3732 -3426
rect 3888 -3458 3910 -3426
rect 3710 -3472 3910 -3458
<< polycont >>
rect -408 -1134 -252 -1102
rect -132 -1134 24 -1102
rect 144 -1134 300 -1102
rect 420 -1134 576 -1102
rect 696 -1134 852 -1102
rect 972 -1134 1128 -1102
rect 1248 -1134 1404 -1102
rect 1524 -1134 1680 -1102
rect 1800 -1134 1956 -1102
rect 2076 -1134 2232 -1102
rect 2352 -1134 2508 -1102
rect 2628 -1134 2784 -1102
rect 2904 -1134 3060 -1102
rect 3180 -1134 3336 -1102
rect 3456 -1134 3612 -1102
rect 3732 -1134 3888 -1102
rect -408 -2222 -252 -2190
rect -132 -2222 24 -2190
rect 144 -2222 300 -2190
rect 420 -2222 576 -2190
rect 696 -2222 852 -2190
rect 972 -2222 1128 -2190
rect 1248 -2222 1404 -2190
rect 1524 -2222 1680 -2190
rect 1800 -2222 1956 -2190
rect 2076 -2222 2232 -2190
rect 2352 -2222 2508 -2190
rect 2628 -2222 2784 -2190
rect 2904 -2222 3060 -2190
rect 3180 -2222 3336 -2190
rect 3456 -2222 3612 -2190
rect 3732 -2222 3888 -2190
rect -408 -2370 -252 -2338
rect -132 -2370 24 -2338
rect 144 -2370 300 -2338
rect 420 -2370 576 -2338
rect 696 -2370 852 -2338
rect 972 -2370 1128 -2338
rect 1248 -2370 1404 -2338
rect 1524 -2370 1680 -2338
rect 1800 -2370 1956 -2338
rect 2076 -2370 2232 -2338
rect 2352 -2370 2508 -2338
rect 2628 -2370 2784 -2338
rect 2904 -2370 3060 -2338
rect 3180 -2370 3336 -2338
rect 3456 -2370 3612 -2338
rect 3732 -2370 3888 -2338
rect -408 -3458 -252 -3426
rect -132 -3458 24 -3426
rect 144 -3458 300 -3426
rect 420 -3458 576 -3426
rect 696 -3458 852 -3426
rect 972 -3458 1128 -3426
rect 1248 -3458 1404 -3426
rect 1524 -3458 1680 -3426
rect 1800 -3458 1956 -3426
rect 2076 -3458 2232 -3426
rect 2352 -3458 2508 -3426
rect 2628 -3458 2784 -3426
rect 2904 -3458 3060 -3426
rect 3180 -3458 3336 -3426
rect 3456 -3458 3612 -3426
rect 3732 -3458 3888 -3426
<< metal1 >>
rect -808 880 4288 894
rect -808 848 -688 880
rect 1740 848 1741 880
rect 4168 848 4288 880
rect -808 834 4288 848
rect -808 774 -748 834
rect -808 -684 -794 774
rect -762 30 -748 774
rect 4228 774 4288 834
rect -70 30 70 250
rect -762 -30 70 30
rect -762 -684 -748 -30
rect -70 -252 70 -30
rect 3410 30 3550 250
rect 4228 30 4242 774
rect 3410 -30 4242 30
rect 3410 -252 3550 -30
rect -808 -744 -748 -684
rect 4228 -684 4242 -30
rect 4274 -684 4288 774
rect 4228 -744 4288 -684
rect -808 -758 4288 -744
rect -808 -790 -688 -758
rect 4168 -790 4288 -758
rect -808 -804 4288 -790
rect -430 -1028 -370 -804
rect 3850 -1028 3910 -804
rect -586 -1060 -508 -1028
rect 3988 -1060 4066 -1028
rect -586 -1106 -554 -1060
rect -600 -1986 -586 -1976
rect -468 -1098 3948 -1097
rect -468 -1138 -408 -1098
rect -252 -1138 -132 -1098
rect 24 -1138 144 -1098
rect 300 -1138 420 -1098
rect 576 -1138 696 -1098
rect 852 -1138 972 -1098
rect 1128 -1138 1248 -1098
rect 1404 -1138 1524 -1098
rect 1680 -1138 1800 -1098
rect 1956 -1138 2076 -1098
rect 2232 -1138 2352 -1098
rect 2508 -1138 2628 -1098
rect 2784 -1138 2904 -1098
rect 3060 -1138 3180 -1098
rect 3336 -1138 3456 -1098
rect 3612 -1138 3732 -1098
rect 3888 -1138 3948 -1098
rect -468 -1139 3948 -1138
rect 4034 -1106 4066 -1060
rect -494 -1883 -484 -1176
rect -498 -1884 -484 -1883
rect -452 -1883 -442 -1176
rect -218 -1515 -208 -1176
rect -222 -1516 -208 -1515
rect -176 -1515 -166 -1176
rect -176 -1516 -162 -1515
rect -222 -1808 -212 -1516
rect -172 -1808 -162 -1516
rect -222 -1809 -208 -1808
rect -452 -1884 -438 -1883
rect -554 -1986 -540 -1976
rect -600 -2026 -590 -1986
rect -550 -2026 -540 -1986
rect -600 -2036 -586 -2026
rect -554 -2036 -540 -2026
rect -498 -2127 -488 -1884
rect -448 -2127 -438 -1884
rect -498 -2128 -484 -2127
rect -494 -2148 -484 -2128
rect -452 -2128 -438 -2127
rect -452 -2148 -442 -2128
rect -218 -2148 -208 -1809
rect -176 -1809 -162 -1808
rect -176 -2148 -166 -1809
rect 58 -1883 68 -1176
rect 54 -1884 68 -1883
rect 100 -1883 110 -1176
rect 334 -1515 344 -1176
rect 330 -1516 344 -1515
rect 376 -1515 386 -1176
rect 376 -1516 390 -1515
rect 330 -1808 340 -1516
rect 380 -1808 390 -1516
rect 330 -1809 344 -1808
rect 100 -1884 114 -1883
rect 54 -2127 64 -1884
rect 104 -2127 114 -1884
rect 54 -2128 68 -2127
rect 58 -2148 68 -2128
rect 100 -2128 114 -2127
rect 100 -2148 110 -2128
rect 334 -2148 344 -1809
rect 376 -1809 390 -1808
rect 376 -2148 386 -1809
rect 610 -1883 620 -1176
rect 606 -1884 620 -1883
rect 652 -1883 662 -1176
rect 886 -1515 896 -1176
rect 882 -1516 896 -1515
rect 928 -1515 938 -1176
rect 928 -1516 942 -1515
rect 882 -1808 892 -1516
rect 932 -1808 942 -1516
rect 882 -1809 896 -1808
rect 652 -1884 666 -1883
rect 606 -2127 616 -1884
rect 656 -2127 666 -1884
rect 606 -2128 620 -2127
rect 610 -2148 620 -2128
rect 652 -2128 666 -2127
rect 652 -2148 662 -2128
rect 886 -2148 896 -1809
rect 928 -1809 942 -1808
rect 928 -2148 938 -1809
rect 1162 -1883 1172 -1176
rect 1158 -1884 1172 -1883
rect 1204 -1883 1214 -1176
rect 1438 -1515 1448 -1176
rect 1434 -1516 1448 -1515
rect 1480 -1515 1490 -1176
rect 1480 -1516 1494 -1515
rect 1434 -1808 1444 -1516
rect 1484 -1808 1494 -1516
rect 1434 -1809 1448 -1808
rect 1204 -1884 1218 -1883
rect 1158 -2127 1168 -1884
rect 1208 -2127 1218 -1884
rect 1158 -2128 1172 -2127
rect 1162 -2148 1172 -2128
rect 1204 -2128 1218 -2127
rect 1204 -2148 1214 -2128
rect 1438 -2148 1448 -1809
rect 1480 -1809 1494 -1808
rect 1480 -2148 1490 -1809
rect 1714 -1883 1724 -1176
rect 1710 -1884 1724 -1883
rect 1756 -1883 1766 -1176
rect 1990 -1515 2000 -1176
rect 1986 -1516 2000 -1515
rect 2032 -1515 2042 -1176
rect 2032 -1516 2046 -1515
rect 1986 -1808 1996 -1516
rect 2036 -1808 2046 -1516
rect 1986 -1809 2000 -1808
rect 1756 -1884 1770 -1883
rect 1710 -2127 1720 -1884
rect 1760 -2127 1770 -1884
rect 1710 -2128 1724 -2127
rect 1714 -2148 1724 -2128
rect 1756 -2128 1770 -2127
rect 1756 -2148 1766 -2128
rect 1990 -2148 2000 -1809
rect 2032 -1809 2046 -1808
rect 2032 -2148 2042 -1809
rect 2266 -1883 2276 -1176
rect 2262 -1884 2276 -1883
rect 2308 -1883 2318 -1176
rect 2542 -1515 2552 -1176
rect 2538 -1516 2552 -1515
rect 2584 -1515 2594 -1176
rect 2584 -1516 2598 -1515
rect 2538 -1808 2548 -1516
rect 2588 -1808 2598 -1516
rect 2538 -1809 2552 -1808
rect 2308 -1884 2322 -1883
rect 2262 -2127 2272 -1884
rect 2312 -2127 2322 -1884
rect 2262 -2128 2276 -2127
rect 2266 -2148 2276 -2128
rect 2308 -2128 2322 -2127
rect 2308 -2148 2318 -2128
rect 2542 -2148 2552 -1809
rect 2584 -1809 2598 -1808
rect 2584 -2148 2594 -1809
rect 2818 -1883 2828 -1176
rect 2814 -1884 2828 -1883
rect 2860 -1883 2870 -1176
rect 3094 -1515 3104 -1176
rect 3090 -1516 3104 -1515
rect 3136 -1515 3146 -1176
rect 3136 -1516 3150 -1515
rect 3090 -1808 3100 -1516
rect 3140 -1808 3150 -1516
rect 3090 -1809 3104 -1808
rect 2860 -1884 2874 -1883
rect 2814 -2127 2824 -1884
rect 2864 -2127 2874 -1884
rect 2814 -2128 2828 -2127
rect 2818 -2148 2828 -2128
rect 2860 -2128 2874 -2127
rect 2860 -2148 2870 -2128
rect 3094 -2148 3104 -1809
rect 3136 -1809 3150 -1808
rect 3136 -2148 3146 -1809
rect 3370 -1883 3380 -1176
rect 3366 -1884 3380 -1883
rect 3412 -1883 3422 -1176
rect 3646 -1515 3656 -1176
rect 3642 -1516 3656 -1515
rect 3688 -1515 3698 -1176
rect 3688 -1516 3702 -1515
rect 3642 -1808 3652 -1516
rect 3692 -1808 3702 -1516
rect 3642 -1809 3656 -1808
rect 3412 -1884 3426 -1883
rect 3366 -2127 3376 -1884
rect 3416 -2127 3426 -1884
rect 3366 -2128 3380 -2127
rect 3370 -2148 3380 -2128
rect 3412 -2128 3426 -2127
rect 3412 -2148 3422 -2128
rect 3646 -2148 3656 -1809
rect 3688 -1809 3702 -1808
rect 3688 -2148 3698 -1809
rect 3922 -1883 3932 -1176
rect 3918 -1884 3932 -1883
rect 3964 -1883 3974 -1176
rect 3964 -1884 3978 -1883
rect 3918 -2127 3928 -1884
rect 3968 -2127 3978 -1884
rect 4020 -1986 4034 -1976
rect 4066 -1986 4080 -1976
rect 4020 -2026 4030 -1986
rect 4070 -2026 4080 -1986
rect 4020 -2036 4034 -2026
rect 3918 -2128 3932 -2127
rect 3922 -2148 3932 -2128
rect 3964 -2128 3978 -2127
rect 3964 -2148 3974 -2128
rect -586 -2264 -554 -2218
rect -468 -2186 3948 -2185
rect -468 -2226 -408 -2186
rect -252 -2226 -132 -2186
rect 24 -2226 144 -2186
rect 300 -2226 420 -2186
rect 576 -2226 696 -2186
rect 852 -2226 972 -2186
rect 1128 -2226 1248 -2186
rect 1404 -2226 1524 -2186
rect 1680 -2226 1800 -2186
rect 1956 -2226 2076 -2186
rect 2232 -2226 2352 -2186
rect 2508 -2226 2628 -2186
rect 2784 -2226 2904 -2186
rect 3060 -2226 3180 -2186
rect 3336 -2226 3456 -2186
rect 3612 -2226 3732 -2186
rect 3888 -2226 3948 -2186
rect -468 -2227 3948 -2226
rect 4066 -2036 4080 -2026
rect 4034 -2264 4066 -2218
rect -586 -2296 -508 -2264
rect 3988 -2296 4066 -2264
rect -586 -2342 -554 -2296
rect -600 -3222 -586 -3212
rect -468 -2334 3948 -2333
rect -468 -2374 -408 -2334
rect -252 -2374 -132 -2334
rect 24 -2374 144 -2334
rect 300 -2374 420 -2334
rect 576 -2374 696 -2334
rect 852 -2374 972 -2334
rect 1128 -2374 1248 -2334
rect 1404 -2374 1524 -2334
rect 1680 -2374 1800 -2334
rect 1956 -2374 2076 -2334
rect 2232 -2374 2352 -2334
rect 2508 -2374 2628 -2334
rect 2784 -2374 2904 -2334
rect 3060 -2374 3180 -2334
rect 3336 -2374 3456 -2334
rect 3612 -2374 3732 -2334
rect 3888 -2374 3948 -2334
rect -468 -2375 3948 -2374
rect 4034 -2342 4066 -2296
rect -494 -3119 -484 -2412
rect -498 -3120 -484 -3119
rect -452 -3119 -442 -2412
rect -218 -2751 -208 -2412
rect -222 -2752 -208 -2751
rect -176 -2751 -166 -2412
rect -176 -2752 -162 -2751
rect -222 -3044 -212 -2752
rect -172 -3044 -162 -2752
rect -222 -3045 -208 -3044
rect -452 -3120 -438 -3119
rect -554 -3222 -540 -3212
rect -600 -3262 -590 -3222
rect -550 -3262 -540 -3222
rect -600 -3272 -586 -3262
rect -554 -3272 -540 -3262
rect -498 -3363 -488 -3120
rect -448 -3363 -438 -3120
rect -498 -3364 -484 -3363
rect -494 -3384 -484 -3364
rect -452 -3364 -438 -3363
rect -452 -3384 -442 -3364
rect -218 -3384 -208 -3045
rect -176 -3045 -162 -3044
rect -176 -3384 -166 -3045
rect 58 -3119 68 -2412
rect 54 -3120 68 -3119
rect 100 -3119 110 -2412
rect 334 -2751 344 -2412
rect 330 -2752 344 -2751
rect 376 -2751 386 -2412
rect 376 -2752 390 -2751
rect 330 -3044 340 -2752
rect 380 -3044 390 -2752
rect 330 -3045 344 -3044
rect 100 -3120 114 -3119
rect 54 -3363 64 -3120
rect 104 -3363 114 -3120
rect 54 -3364 68 -3363
rect 58 -3384 68 -3364
rect 100 -3364 114 -3363
rect 100 -3384 110 -3364
rect 334 -3384 344 -3045
rect 376 -3045 390 -3044
rect 376 -3384 386 -3045
rect 610 -3119 620 -2412
rect 606 -3120 620 -3119
rect 652 -3119 662 -2412
rect 886 -2751 896 -2412
rect 882 -2752 896 -2751
rect 928 -2751 938 -2412
rect 928 -2752 942 -2751
rect 882 -3044 892 -2752
rect 932 -3044 942 -2752
rect 882 -3045 896 -3044
rect 652 -3120 666 -3119
rect 606 -3363 616 -3120
rect 656 -3363 666 -3120
rect 606 -3364 620 -3363
rect 610 -3384 620 -3364
rect 652 -3364 666 -3363
rect 652 -3384 662 -3364
rect 886 -3384 896 -3045
rect 928 -3045 942 -3044
rect 928 -3384 938 -3045
rect 1162 -3119 1172 -2412
rect 1158 -3120 1172 -3119
rect 1204 -3119 1214 -2412
rect 1438 -2751 1448 -2412
rect 1434 -2752 1448 -2751
rect 1480 -2751 1490 -2412
rect 1480 -2752 1494 -2751
rect 1434 -3044 1444 -2752
rect 1484 -3044 1494 -2752
rect 1434 -3045 1448 -3044
rect 1204 -3120 1218 -3119
rect 1158 -3363 1168 -3120
rect 1208 -3363 1218 -3120
rect 1158 -3364 1172 -3363
rect 1162 -3384 1172 -3364
rect 1204 -3364 1218 -3363
rect 1204 -3384 1214 -3364
rect 1438 -3384 1448 -3045
rect 1480 -3045 1494 -3044
rect 1480 -3384 1490 -3045
rect 1714 -3119 1724 -2412
rect 1710 -3120 1724 -3119
rect 1756 -3119 1766 -2412
rect 1990 -2751 2000 -2412
rect 1986 -2752 2000 -2751
rect 2032 -2751 2042 -2412
rect 2032 -2752 2046 -2751
rect 1986 -3044 1996 -2752
rect 2036 -3044 2046 -2752
rect 1986 -3045 2000 -3044
rect 1756 -3120 1770 -3119
rect 1710 -3363 1720 -3120
rect 1760 -3363 1770 -3120
rect 1710 -3364 1724 -3363
rect 1714 -3384 1724 -3364
rect 1756 -3364 1770 -3363
rect 1756 -3384 1766 -3364
rect 1990 -3384 2000 -3045
rect 2032 -3045 2046 -3044
rect 2032 -3384 2042 -3045
rect 2266 -3119 2276 -2412
rect 2262 -3120 2276 -3119
rect 2308 -3119 2318 -2412
rect 2542 -2751 2552 -2412
rect 2538 -2752 2552 -2751
rect 2584 -2751 2594 -2412
rect 2584 -2752 2598 -2751
rect 2538 -3044 2548 -2752
rect 2588 -3044 2598 -2752
rect 2538 -3045 2552 -3044
rect 2308 -3120 2322 -3119
rect 2262 -3363 2272 -3120
rect 2312 -3363 2322 -3120
rect 2262 -3364 2276 -3363
rect 2266 -3384 2276 -3364
rect 2308 -3364 2322 -3363
rect 2308 -3384 2318 -3364
rect 2542 -3384 2552 -3045
rect 2584 -3045 2598 -3044
rect 2584 -3384 2594 -3045
rect 2818 -3119 2828 -2412
rect 2814 -3120 2828 -3119
rect 2860 -3119 2870 -2412
rect 3094 -2751 3104 -2412
rect 3090 -2752 3104 -2751
rect 3136 -2751 3146 -2412
rect 3136 -2752 3150 -2751
rect 3090 -3044 3100 -2752
rect 3140 -3044 3150 -2752
rect 3090 -3045 3104 -3044
rect 2860 -3120 2874 -3119
rect 2814 -3363 2824 -3120
rect 2864 -3363 2874 -3120
rect 2814 -3364 2828 -3363
rect 2818 -3384 2828 -3364
rect 2860 -3364 2874 -3363
rect 2860 -3384 2870 -3364
rect 3094 -3384 3104 -3045
rect 3136 -3045 3150 -3044
rect 3136 -3384 3146 -3045
rect 3370 -3119 3380 -2412
rect 3366 -3120 3380 -3119
rect 3412 -3119 3422 -2412
rect 3646 -2751 3656 -2412
rect 3642 -2752 3656 -2751
rect 3688 -2751 3698 -2412
rect 3688 -2752 3702 -2751
rect 3642 -3044 3652 -2752
rect 3692 -3044 3702 -2752
rect 3642 -3045 3656 -3044
rect 3412 -3120 3426 -3119
rect 3366 -3363 3376 -3120
rect 3416 -3363 3426 -3120
rect 3366 -3364 3380 -3363
rect 3370 -3384 3380 -3364
rect 3412 -3364 3426 -3363
rect 3412 -3384 3422 -3364
rect 3646 -3384 3656 -3045
rect 3688 -3045 3702 -3044
rect 3688 -3384 3698 -3045
rect 3922 -3119 3932 -2412
rect 3918 -3120 3932 -3119
rect 3964 -3119 3974 -2412
rect 3964 -3120 3978 -3119
rect 3918 -3363 3928 -3120
rect 3968 -3363 3978 -3120
rect 4020 -3222 4034 -3212
rect 4066 -3222 4080 -3212
rect 4020 -3262 4030 -3222
rect 4070 -3262 4080 -3222
rect 4020 -3272 4034 -3262
rect 3918 -3364 3932 -3363
rect 3922 -3384 3932 -3364
rect 3964 -3364 3978 -3363
rect 3964 -3384 3974 -3364
rect -586 -3500 -554 -3454
rect -468 -3422 3948 -3421
rect -468 -3462 -408 -3422
rect -252 -3462 -132 -3422
rect 24 -3462 144 -3422
rect 300 -3462 420 -3422
rect 576 -3462 696 -3422
rect 852 -3462 972 -3422
rect 1128 -3462 1248 -3422
rect 1404 -3462 1524 -3422
rect 1680 -3462 1800 -3422
rect 1956 -3462 2076 -3422
rect 2232 -3462 2352 -3422
rect 2508 -3462 2628 -3422
rect 2784 -3462 2904 -3422
rect 3060 -3462 3180 -3422
rect 3336 -3462 3456 -3422
rect 3612 -3462 3732 -3422
rect 3888 -3462 3948 -3422
rect -468 -3463 3948 -3462
rect 4066 -3272 4080 -3262
rect 4034 -3500 4066 -3454
rect -586 -3532 -508 -3500
rect 3988 -3532 4066 -3500
<< via1 >>
rect 1140 206 1180 246
rect 2300 206 2340 246
rect 1140 -248 1180 -208
rect 2300 -248 2340 -208
rect -408 -1102 -252 -1098
rect -408 -1134 -252 -1102
rect -408 -1138 -252 -1134
rect -132 -1102 24 -1098
rect -132 -1134 24 -1102
rect -132 -1138 24 -1134
rect 144 -1102 300 -1098
rect 144 -1134 300 -1102
rect 144 -1138 300 -1134
rect 420 -1102 576 -1098
rect 420 -1134 576 -1102
rect 420 -1138 576 -1134
rect 696 -1102 852 -1098
rect 696 -1134 852 -1102
rect 696 -1138 852 -1134
rect 972 -1102 1128 -1098
rect 972 -1134 1128 -1102
rect 972 -1138 1128 -1134
rect 1248 -1102 1404 -1098
rect 1248 -1134 1404 -1102
rect 1248 -1138 1404 -1134
rect 1524 -1102 1680 -1098
rect 1524 -1134 1680 -1102
rect 1524 -1138 1680 -1134
rect 1800 -1102 1956 -1098
rect 1800 -1134 1956 -1102
rect 1800 -1138 1956 -1134
rect 2076 -1102 2232 -1098
rect 2076 -1134 2232 -1102
rect 2076 -1138 2232 -1134
rect 2352 -1102 2508 -1098
rect 2352 -1134 2508 -1102
rect 2352 -1138 2508 -1134
rect 2628 -1102 2784 -1098
rect 2628 -1134 2784 -1102
rect 2628 -1138 2784 -1134
rect 2904 -1102 3060 -1098
rect 2904 -1134 3060 -1102
rect 2904 -1138 3060 -1134
rect 3180 -1102 3336 -1098
rect 3180 -1134 3336 -1102
rect 3180 -1138 3336 -1134
rect 3456 -1102 3612 -1098
rect 3456 -1134 3612 -1102
rect 3456 -1138 3612 -1134
rect 3732 -1102 3888 -1098
rect 3732 -1134 3888 -1102
rect 3732 -1138 3888 -1134
rect -212 -1808 -208 -1516
rect -208 -1808 -176 -1516
rect -176 -1808 -172 -1516
rect -590 -2026 -586 -1986
rect -586 -2026 -554 -1986
rect -554 -2026 -550 -1986
rect -488 -2127 -484 -1884
rect -484 -2127 -452 -1884
rect -452 -2127 -448 -1884
rect 340 -1808 344 -1516
rect 344 -1808 376 -1516
rect 376 -1808 380 -1516
rect 64 -2127 68 -1884
rect 68 -2127 100 -1884
rect 100 -2127 104 -1884
rect 892 -1808 896 -1516
rect 896 -1808 928 -1516
rect 928 -1808 932 -1516
rect 616 -2127 620 -1884
rect 620 -2127 652 -1884
rect 652 -2127 656 -1884
rect 1444 -1808 1448 -1516
rect 1448 -1808 1480 -1516
rect 1480 -1808 1484 -1516
rect 1168 -2127 1172 -1884
rect 1172 -2127 1204 -1884
rect 1204 -2127 1208 -1884
rect 1996 -1808 2000 -1516
rect 2000 -1808 2032 -1516
rect 2032 -1808 2036 -1516
rect 1720 -2127 1724 -1884
rect 1724 -2127 1756 -1884
rect 1756 -2127 1760 -1884
rect 2548 -1808 2552 -1516
rect 2552 -1808 2584 -1516
rect 2584 -1808 2588 -1516
rect 2272 -2127 2276 -1884
rect 2276 -2127 2308 -1884
rect 2308 -2127 2312 -1884
rect 3100 -1808 3104 -1516
rect 3104 -1808 3136 -1516
rect 3136 -1808 3140 -1516
rect 2824 -2127 2828 -1884
rect 2828 -2127 2860 -1884
rect 2860 -2127 2864 -1884
rect 3652 -1808 3656 -1516
rect 3656 -1808 3688 -1516
rect 3688 -1808 3692 -1516
rect 3376 -2127 3380 -1884
rect 3380 -2127 3412 -1884
rect 3412 -2127 3416 -1884
rect 3928 -2127 3932 -1884
rect 3932 -2127 3964 -1884
rect 3964 -2127 3968 -1884
rect 4030 -2026 4034 -1986
rect 4034 -2026 4066 -1986
rect 4066 -2026 4070 -1986
rect -408 -2190 -252 -2186
rect -408 -2222 -252 -2190
rect -408 -2226 -252 -2222
rect -132 -2190 24 -2186
rect -132 -2222 24 -2190
rect -132 -2226 24 -2222
rect 144 -2190 300 -2186
rect 144 -2222 300 -2190
rect 144 -2226 300 -2222
rect 420 -2190 576 -2186
rect 420 -2222 576 -2190
rect 420 -2226 576 -2222
rect 696 -2190 852 -2186
rect 696 -2222 852 -2190
rect 696 -2226 852 -2222
rect 972 -2190 1128 -2186
rect 972 -2222 1128 -2190
rect 972 -2226 1128 -2222
rect 1248 -2190 1404 -2186
rect 1248 -2222 1404 -2190
rect 1248 -2226 1404 -2222
rect 1524 -2190 1680 -2186
rect 1524 -2222 1680 -2190
rect 1524 -2226 1680 -2222
rect 1800 -2190 1956 -2186
rect 1800 -2222 1956 -2190
rect 1800 -2226 1956 -2222
rect 2076 -2190 2232 -2186
rect 2076 -2222 2232 -2190
rect 2076 -2226 2232 -2222
rect 2352 -2190 2508 -2186
rect 2352 -2222 2508 -2190
rect 2352 -2226 2508 -2222
rect 2628 -2190 2784 -2186
rect 2628 -2222 2784 -2190
rect 2628 -2226 2784 -2222
rect 2904 -2190 3060 -2186
rect 2904 -2222 3060 -2190
rect 2904 -2226 3060 -2222
rect 3180 -2190 3336 -2186
rect 3180 -2222 3336 -2190
rect 3180 -2226 3336 -2222
rect 3456 -2190 3612 -2186
rect 3456 -2222 3612 -2190
rect 3456 -2226 3612 -2222
rect 3732 -2190 3888 -2186
rect 3732 -2222 3888 -2190
rect 3732 -2226 3888 -2222
rect -408 -2338 -252 -2334
rect -408 -2370 -252 -2338
rect -408 -2374 -252 -2370
rect -132 -2338 24 -2334
rect -132 -2370 24 -2338
rect -132 -2374 24 -2370
rect 144 -2338 300 -2334
rect 144 -2370 300 -2338
rect 144 -2374 300 -2370
rect 420 -2338 576 -2334
rect 420 -2370 576 -2338
rect 420 -2374 576 -2370
rect 696 -2338 852 -2334
rect 696 -2370 852 -2338
rect 696 -2374 852 -2370
rect 972 -2338 1128 -2334
rect 972 -2370 1128 -2338
rect 972 -2374 1128 -2370
rect 1248 -2338 1404 -2334
rect 1248 -2370 1404 -2338
rect 1248 -2374 1404 -2370
rect 1524 -2338 1680 -2334
rect 1524 -2370 1680 -2338
rect 1524 -2374 1680 -2370
rect 1800 -2338 1956 -2334
rect 1800 -2370 1956 -2338
rect 1800 -2374 1956 -2370
rect 2076 -2338 2232 -2334
rect 2076 -2370 2232 -2338
rect 2076 -2374 2232 -2370
rect 2352 -2338 2508 -2334
rect 2352 -2370 2508 -2338
rect 2352 -2374 2508 -2370
rect 2628 -2338 2784 -2334
rect 2628 -2370 2784 -2338
rect 2628 -2374 2784 -2370
rect 2904 -2338 3060 -2334
rect 2904 -2370 3060 -2338
rect 2904 -2374 3060 -2370
rect 3180 -2338 3336 -2334
rect 3180 -2370 3336 -2338
rect 3180 -2374 3336 -2370
rect 3456 -2338 3612 -2334
rect 3456 -2370 3612 -2338
rect 3456 -2374 3612 -2370
rect 3732 -2338 3888 -2334
rect 3732 -2370 3888 -2338
rect 3732 -2374 3888 -2370
rect -212 -3044 -208 -2752
rect -208 -3044 -176 -2752
rect -176 -3044 -172 -2752
rect -590 -3262 -586 -3222
rect -586 -3262 -554 -3222
rect -554 -3262 -550 -3222
rect -488 -3363 -484 -3120
rect -484 -3363 -452 -3120
rect -452 -3363 -448 -3120
rect 340 -3044 344 -2752
rect 344 -3044 376 -2752
rect 376 -3044 380 -2752
rect 64 -3363 68 -3120
rect 68 -3363 100 -3120
rect 100 -3363 104 -3120
rect 892 -3044 896 -2752
rect 896 -3044 928 -2752
rect 928 -3044 932 -2752
rect 616 -3363 620 -3120
rect 620 -3363 652 -3120
rect 652 -3363 656 -3120
rect 1444 -3044 1448 -2752
rect 1448 -3044 1480 -2752
rect 1480 -3044 1484 -2752
rect 1168 -3363 1172 -3120
rect 1172 -3363 1204 -3120
rect 1204 -3363 1208 -3120
rect 1996 -3044 2000 -2752
rect 2000 -3044 2032 -2752
rect 2032 -3044 2036 -2752
rect 1720 -3363 1724 -3120
rect 1724 -3363 1756 -3120
rect 1756 -3363 1760 -3120
rect 2548 -3044 2552 -2752
rect 2552 -3044 2584 -2752
rect 2584 -3044 2588 -2752
rect 2272 -3363 2276 -3120
rect 2276 -3363 2308 -3120
rect 2308 -3363 2312 -3120
rect 3100 -3044 3104 -2752
rect 3104 -3044 3136 -2752
rect 3136 -3044 3140 -2752
rect 2824 -3363 2828 -3120
rect 2828 -3363 2860 -3120
rect 2860 -3363 2864 -3120
rect 3652 -3044 3656 -2752
rect 3656 -3044 3688 -2752
rect 3688 -3044 3692 -2752
rect 3376 -3363 3380 -3120
rect 3380 -3363 3412 -3120
rect 3412 -3363 3416 -3120
rect 3928 -3363 3932 -3120
rect 3932 -3363 3964 -3120
rect 3964 -3363 3968 -3120
rect 4030 -3262 4034 -3222
rect 4034 -3262 4066 -3222
rect 4066 -3262 4070 -3222
rect -408 -3426 -252 -3422
rect -408 -3458 -252 -3426
rect -408 -3462 -252 -3458
rect -132 -3426 24 -3422
rect -132 -3458 24 -3426
rect -132 -3462 24 -3458
rect 144 -3426 300 -3422
rect 144 -3458 300 -3426
rect 144 -3462 300 -3458
rect 420 -3426 576 -3422
rect 420 -3458 576 -3426
rect 420 -3462 576 -3458
rect 696 -3426 852 -3422
rect 696 -3458 852 -3426
rect 696 -3462 852 -3458
rect 972 -3426 1128 -3422
rect 972 -3458 1128 -3426
rect 972 -3462 1128 -3458
rect 1248 -3426 1404 -3422
rect 1248 -3458 1404 -3426
rect 1248 -3462 1404 -3458
rect 1524 -3426 1680 -3422
rect 1524 -3458 1680 -3426
rect 1524 -3462 1680 -3458
rect 1800 -3426 1956 -3422
rect 1800 -3458 1956 -3426
rect 1800 -3462 1956 -3458
rect 2076 -3426 2232 -3422
rect 2076 -3458 2232 -3426
rect 2076 -3462 2232 -3458
rect 2352 -3426 2508 -3422
rect 2352 -3458 2508 -3426
rect 2352 -3462 2508 -3458
rect 2628 -3426 2784 -3422
rect 2628 -3458 2784 -3426
rect 2628 -3462 2784 -3458
rect 2904 -3426 3060 -3422
rect 2904 -3458 3060 -3426
rect 2904 -3462 3060 -3458
rect 3180 -3426 3336 -3422
rect 3180 -3458 3336 -3426
rect 3180 -3462 3336 -3458
rect 3456 -3426 3612 -3422
rect 3456 -3458 3612 -3426
rect 3456 -3462 3612 -3458
rect 3732 -3426 3888 -3422
rect 3732 -3458 3888 -3426
rect 3732 -3462 3888 -3458
<< metal2 >>
rect 2290 480 2350 490
rect 2290 440 2300 480
rect 2340 440 2350 480
rect 1130 360 1190 370
rect 1130 320 1140 360
rect 1180 320 1190 360
rect 1130 246 1190 320
rect 1130 206 1140 246
rect 1180 206 1190 246
rect 2290 246 2350 440
rect 2290 206 2300 246
rect 2340 206 2350 246
rect 1130 -248 1140 -208
rect 1180 -248 1190 -208
rect 1130 -320 1190 -248
rect 1130 -360 1140 -320
rect 1180 -360 1190 -320
rect 1130 -370 1190 -360
rect 2290 -248 2300 -208
rect 2340 -248 2350 -208
rect 2290 -440 2350 -248
rect 2290 -480 2300 -440
rect 2340 -480 2350 -440
rect 2290 -490 2350 -480
rect -408 -1098 -252 -1089
rect -132 -1098 24 -1089
rect 144 -1098 300 -1089
rect 420 -1098 576 -1089
rect 696 -1098 852 -1089
rect 972 -1098 1128 -1089
rect 1248 -1098 1404 -1089
rect 1524 -1098 1680 -1089
rect 1800 -1098 1956 -1089
rect 2076 -1098 2232 -1089
rect 2352 -1098 2508 -1089
rect 2628 -1098 2784 -1089
rect 2904 -1098 3060 -1089
rect 3180 -1098 3336 -1089
rect 3456 -1098 3612 -1089
rect 3732 -1098 3888 -1089
rect -468 -1138 -428 -1098
rect -252 -1138 -132 -1098
rect 24 -1138 144 -1098
rect 300 -1138 420 -1098
rect 576 -1138 696 -1098
rect 852 -1138 972 -1098
rect 1128 -1138 1248 -1098
rect 1404 -1138 1524 -1098
rect 1680 -1138 1800 -1098
rect 1956 -1138 2076 -1098
rect 2232 -1138 2352 -1098
rect 2508 -1138 2628 -1098
rect 2784 -1138 2904 -1098
rect 3060 -1138 3180 -1098
rect 3336 -1138 3456 -1098
rect 3612 -1138 3732 -1098
rect 3888 -1138 3948 -1098
rect -408 -1147 -252 -1138
rect -132 -1147 24 -1138
rect 144 -1147 300 -1138
rect 420 -1147 576 -1138
rect 696 -1147 852 -1138
rect 972 -1147 1128 -1138
rect 1248 -1147 1404 -1138
rect 1524 -1147 1680 -1138
rect 1800 -1147 1956 -1138
rect 2076 -1147 2232 -1138
rect 2352 -1147 2508 -1138
rect 2628 -1147 2784 -1138
rect 2904 -1147 3060 -1138
rect 3180 -1147 3336 -1138
rect 3456 -1147 3612 -1138
rect 3732 -1147 3888 -1138
rect -212 -1516 -172 -1507
rect 340 -1516 380 -1507
rect -172 -1722 340 -1602
rect -212 -1817 -172 -1808
rect 892 -1516 932 -1507
rect 380 -1722 892 -1602
rect 340 -1817 380 -1808
rect 1444 -1516 1484 -1507
rect 932 -1722 1444 -1602
rect 892 -1817 932 -1808
rect 1996 -1516 2036 -1507
rect 1484 -1642 1996 -1602
rect 1484 -1682 1600 -1642
rect 1640 -1682 1996 -1642
rect 1484 -1722 1996 -1682
rect 1444 -1817 1484 -1808
rect 2548 -1516 2588 -1507
rect 2036 -1722 2548 -1602
rect 1996 -1817 2036 -1808
rect 3100 -1516 3140 -1507
rect 2588 -1722 3100 -1602
rect 2548 -1817 2588 -1808
rect 3652 -1516 3692 -1507
rect 3140 -1722 3652 -1602
rect 3100 -1817 3140 -1808
rect 3652 -1817 3692 -1808
rect -488 -1884 -448 -1875
rect -590 -1986 -488 -1946
rect -550 -2026 -488 -1986
rect -590 -2066 -488 -2026
rect 64 -1884 104 -1875
rect -448 -2066 64 -1946
rect -488 -2136 -448 -2127
rect 616 -1884 656 -1875
rect 104 -2066 616 -1946
rect 64 -2136 104 -2127
rect 1168 -1884 1208 -1875
rect 656 -2066 1168 -1946
rect 616 -2136 656 -2127
rect 1720 -1884 1760 -1875
rect 1208 -2066 1720 -1946
rect 1168 -2136 1208 -2127
rect 2272 -1884 2312 -1875
rect 1760 -2066 2272 -1946
rect 1720 -2136 1760 -2127
rect 2824 -1884 2864 -1875
rect 2312 -2066 2824 -1946
rect 2272 -2136 2312 -2127
rect 3376 -1884 3416 -1875
rect 2864 -2066 3376 -1946
rect 2824 -2136 2864 -2127
rect 3928 -1884 3968 -1875
rect 3416 -2066 3928 -1946
rect 3376 -2136 3416 -2127
rect 3968 -1986 4070 -1946
rect 3968 -2026 4030 -1986
rect 3968 -2066 4070 -2026
rect 3928 -2136 3968 -2127
rect -408 -2186 -252 -2177
rect -132 -2186 24 -2177
rect 144 -2186 300 -2177
rect 420 -2186 576 -2177
rect 696 -2186 852 -2177
rect 972 -2186 1128 -2177
rect 1248 -2186 1404 -2177
rect 1524 -2186 1680 -2177
rect 1800 -2186 1956 -2177
rect 2076 -2186 2232 -2177
rect 2352 -2186 2508 -2177
rect 2628 -2186 2784 -2177
rect 2904 -2186 3060 -2177
rect 3180 -2186 3336 -2177
rect 3456 -2186 3612 -2177
rect 3732 -2186 3888 -2177
rect -468 -2226 -428 -2186
rect -252 -2226 -132 -2186
rect 24 -2226 144 -2186
rect 300 -2226 420 -2186
rect 576 -2226 696 -2186
rect 852 -2226 972 -2186
rect 1128 -2226 1248 -2186
rect 1404 -2226 1524 -2186
rect 1680 -2226 1800 -2186
rect 1956 -2226 2076 -2186
rect 2232 -2226 2352 -2186
rect 2508 -2226 2628 -2186
rect 2784 -2226 2904 -2186
rect 3060 -2226 3180 -2186
rect 3336 -2226 3456 -2186
rect 3612 -2226 3732 -2186
rect 3888 -2226 3948 -2186
rect -408 -2235 -252 -2226
rect -132 -2235 24 -2226
rect 144 -2235 300 -2226
rect 420 -2235 576 -2226
rect 696 -2235 852 -2226
rect 972 -2235 1128 -2226
rect 1248 -2235 1404 -2226
rect 1524 -2235 1680 -2226
rect 1800 -2235 1956 -2226
rect 2076 -2235 2232 -2226
rect 2352 -2235 2508 -2226
rect 2628 -2235 2784 -2226
rect 2904 -2235 3060 -2226
rect 3180 -2235 3336 -2226
rect 3456 -2235 3612 -2226
rect 3732 -2235 3888 -2226
rect -408 -2334 -252 -2325
rect -132 -2334 24 -2325
rect 144 -2334 300 -2325
rect 420 -2334 576 -2325
rect 696 -2334 852 -2325
rect 972 -2334 1128 -2325
rect 1248 -2334 1404 -2325
rect 1524 -2334 1680 -2325
rect 1800 -2334 1956 -2325
rect 2076 -2334 2232 -2325
rect 2352 -2334 2508 -2325
rect 2628 -2334 2784 -2325
rect 2904 -2334 3060 -2325
rect 3180 -2334 3336 -2325
rect 3456 -2334 3612 -2325
rect 3732 -2334 3888 -2325
rect -468 -2374 -428 -2334
rect -252 -2374 -132 -2334
rect 24 -2374 144 -2334
rect 300 -2374 420 -2334
rect 576 -2374 696 -2334
rect 852 -2374 972 -2334
rect 1128 -2374 1248 -2334
rect 1404 -2374 1524 -2334
rect 1680 -2374 1800 -2334
rect 1956 -2374 2076 -2334
rect 2232 -2374 2352 -2334
rect 2508 -2374 2628 -2334
rect 2784 -2374 2904 -2334
rect 3060 -2374 3180 -2334
rect 3336 -2374 3456 -2334
rect 3612 -2374 3732 -2334
rect 3888 -2374 3948 -2334
rect -408 -2383 -252 -2374
rect -132 -2383 24 -2374
rect 144 -2383 300 -2374
rect 420 -2383 576 -2374
rect 696 -2383 852 -2374
rect 972 -2383 1128 -2374
rect 1248 -2383 1404 -2374
rect 1524 -2383 1680 -2374
rect 1800 -2383 1956 -2374
rect 2076 -2383 2232 -2374
rect 2352 -2383 2508 -2374
rect 2628 -2383 2784 -2374
rect 2904 -2383 3060 -2374
rect 3180 -2383 3336 -2374
rect 3456 -2383 3612 -2374
rect 3732 -2383 3888 -2374
rect -212 -2752 -172 -2743
rect 340 -2752 380 -2743
rect -172 -2958 340 -2838
rect -212 -3053 -172 -3044
rect 892 -2752 932 -2743
rect 380 -2958 892 -2838
rect 340 -3053 380 -3044
rect 1444 -2752 1484 -2743
rect 932 -2958 1444 -2838
rect 892 -3053 932 -3044
rect 1996 -2752 2036 -2743
rect 1484 -2878 1996 -2838
rect 1484 -2918 1840 -2878
rect 1880 -2918 1996 -2878
rect 1484 -2958 1996 -2918
rect 1444 -3053 1484 -3044
rect 2548 -2752 2588 -2743
rect 2036 -2958 2548 -2838
rect 1996 -3053 2036 -3044
rect 3100 -2752 3140 -2743
rect 2588 -2958 3100 -2838
rect 2548 -3053 2588 -3044
rect 3652 -2752 3692 -2743
rect 3140 -2958 3652 -2838
rect 3100 -3053 3140 -3044
rect 3652 -3053 3692 -3044
rect -488 -3120 -448 -3111
rect -590 -3222 -488 -3182
rect -550 -3262 -488 -3222
rect -590 -3302 -488 -3262
rect 64 -3120 104 -3111
rect -448 -3302 64 -3182
rect -488 -3372 -448 -3363
rect 616 -3120 656 -3111
rect 104 -3302 616 -3182
rect 64 -3372 104 -3363
rect 1168 -3120 1208 -3111
rect 656 -3302 1168 -3182
rect 616 -3372 656 -3363
rect 1720 -3120 1760 -3111
rect 1208 -3302 1720 -3182
rect 1168 -3372 1208 -3363
rect 2272 -3120 2312 -3111
rect 1760 -3302 2272 -3182
rect 1720 -3372 1760 -3363
rect 2824 -3120 2864 -3111
rect 2312 -3302 2824 -3182
rect 2272 -3372 2312 -3363
rect 3376 -3120 3416 -3111
rect 2864 -3302 3376 -3182
rect 2824 -3372 2864 -3363
rect 3928 -3120 3968 -3111
rect 3416 -3302 3928 -3182
rect 3376 -3372 3416 -3363
rect 3968 -3222 4070 -3182
rect 3968 -3262 4030 -3222
rect 3968 -3302 4070 -3262
rect 3928 -3372 3968 -3363
rect -408 -3422 -252 -3413
rect -132 -3422 24 -3413
rect 144 -3422 300 -3413
rect 420 -3422 576 -3413
rect 696 -3422 852 -3413
rect 972 -3422 1128 -3413
rect 1248 -3422 1404 -3413
rect 1524 -3422 1680 -3413
rect 1800 -3422 1956 -3413
rect 2076 -3422 2232 -3413
rect 2352 -3422 2508 -3413
rect 2628 -3422 2784 -3413
rect 2904 -3422 3060 -3413
rect 3180 -3422 3336 -3413
rect 3456 -3422 3612 -3413
rect 3732 -3422 3888 -3413
rect -468 -3462 -428 -3422
rect -252 -3462 -132 -3422
rect 24 -3462 144 -3422
rect 300 -3462 420 -3422
rect 576 -3462 696 -3422
rect 852 -3462 972 -3422
rect 1128 -3462 1248 -3422
rect 1404 -3462 1524 -3422
rect 1680 -3462 1800 -3422
rect 1956 -3462 2076 -3422
rect 2232 -3462 2352 -3422
rect 2508 -3462 2628 -3422
rect 2784 -3462 2904 -3422
rect 3060 -3462 3180 -3422
rect 3336 -3462 3456 -3422
rect 3612 -3462 3732 -3422
rect 3888 -3462 3948 -3422
rect -408 -3471 -252 -3462
rect -132 -3471 24 -3462
rect 144 -3471 300 -3462
rect 420 -3471 576 -3462
rect 696 -3471 852 -3462
rect 972 -3471 1128 -3462
rect 1248 -3471 1404 -3462
rect 1524 -3471 1680 -3462
rect 1800 -3471 1956 -3462
rect 2076 -3471 2232 -3462
rect 2352 -3471 2508 -3462
rect 2628 -3471 2784 -3462
rect 2904 -3471 3060 -3462
rect 3180 -3471 3336 -3462
rect 3456 -3471 3612 -3462
rect 3732 -3471 3888 -3462
<< via2 >>
rect 2300 440 2340 480
rect 1140 320 1180 360
rect 1140 40 1180 80
rect 2300 -80 2340 -40
rect 1140 -360 1180 -320
rect 2300 -480 2340 -440
rect -428 -1138 -408 -1098
rect -408 -1138 -388 -1098
rect 1600 -1682 1640 -1642
rect -428 -2226 -408 -2186
rect -408 -2226 -388 -2186
rect -428 -2374 -408 -2334
rect -408 -2374 -388 -2334
rect 1840 -2918 1880 -2878
rect -428 -3462 -408 -3422
rect -408 -3462 -388 -3422
<< metal3 >>
rect 1040 480 2440 490
rect 1040 440 2300 480
rect 2340 440 2440 480
rect 1040 430 2440 440
rect 1040 360 2440 370
rect 1040 320 1140 360
rect 1180 320 2440 360
rect 1040 310 2440 320
rect 1040 80 2440 90
rect 1040 40 1140 80
rect 1180 40 1600 80
rect 1640 40 2440 80
rect 1040 30 2440 40
rect 1040 -40 2440 -30
rect 1040 -80 1840 -40
rect 1880 -80 2300 -40
rect 2340 -80 2440 -40
rect 1040 -90 2440 -80
rect 1040 -320 2440 -310
rect 1040 -360 1140 -320
rect 1180 -360 2440 -320
rect 1040 -370 2440 -360
rect 1040 -440 2440 -430
rect 1040 -480 2300 -440
rect 2340 -480 2440 -440
rect 1040 -490 2440 -480
rect -438 -1098 -378 -1088
rect -438 -1138 -428 -1098
rect -388 -1138 -378 -1098
rect -438 -2186 -378 -1138
rect 1580 -1642 1660 -1622
rect 1580 -1682 1600 -1642
rect 1640 -1682 1660 -1642
rect 1580 -1702 1660 -1682
rect -438 -2226 -428 -2186
rect -388 -2226 -378 -2186
rect -438 -2334 -378 -2226
rect -438 -2374 -428 -2334
rect -388 -2374 -378 -2334
rect -438 -3422 -378 -2374
rect 1820 -2878 1900 -2858
rect 1820 -2918 1840 -2878
rect 1880 -2918 1900 -2878
rect 1820 -2938 1900 -2918
rect -438 -3462 -428 -3422
rect -388 -3462 -378 -3422
rect -438 -3472 -378 -3462
<< via3 >>
rect 1600 40 1640 80
rect 1840 -80 1880 -40
rect 1600 -1682 1640 -1642
rect 1840 -2918 1880 -2878
<< metal4 >>
rect 1590 80 1650 90
rect 1590 40 1600 80
rect 1640 40 1650 80
rect 1590 -1642 1650 40
rect 1590 -1682 1600 -1642
rect 1640 -1682 1650 -1642
rect 1590 -1692 1650 -1682
rect 1830 -40 1890 -30
rect 1830 -80 1840 -40
rect 1880 -80 1890 -40
rect 1830 -2878 1890 -80
rect 1830 -2918 1840 -2878
rect 1880 -2918 1890 -2878
rect 1830 -2928 1890 -2918
use npn13G2  xd1 cells
timestamp 1592079479
transform 1 0 0 0 1 0
box -656 -652 656 742
use npn13G2  xd2
timestamp 1592079479
transform 1 0 3480 0 1 0
box -656 -652 656 742
use npn13G2  xq1
timestamp 1592079479
transform 1 0 1160 0 1 0
box -656 -652 656 742
use npn13G2  xq2
timestamp 1592079479
transform 1 0 2320 0 1 0
box -656 -652 656 742
<< labels >>
flabel metal3 1050 310 1110 370 0 FreeSans 160 0 0 0 c_p
port 3 nsew signal bidirectional
flabel metal3 1050 430 1110 490 0 FreeSans 160 0 0 0 c_n
port 4 nsew signal bidirectional
flabel metal3 1050 30 1110 90 0 FreeSans 160 0 0 0 e_p
port 5 nsew signal bidirectional
flabel metal3 1050 -90 1110 -30 0 FreeSans 160 0 0 0 e_n
port 6 nsew signal bidirectional
flabel metal3 1050 -370 1110 -310 0 FreeSans 160 0 0 0 b_p
port 1 nsew signal bidirectional
flabel metal3 1050 -490 1110 -430 0 FreeSans 160 0 0 0 b_n
port 2 nsew signal bidirectional
flabel metal1 -538 -804 -478 -744 0 FreeSans 160 0 0 0 vss
port 8 nsew ground bidirectional
flabel metal3 -438 -1208 -378 -1148 0 FreeSans 160 0 0 0 bias
port 7 nsew signal bidirectional
<< properties >>
string generated by tests/cases/make_guard_cases.tcl from cells/emitter_follower.mag: a gap of one grid step across the top side of the ring
<< end >>

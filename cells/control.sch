v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 55 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -400 140 0 0 {name=p_WE lab=WE}
C {ipin.sym} -400 180 0 0 {name=p_CAL lab=CAL}
C {opin.sym} 4360 55 0 0 {name=p_CKI lab=CKI}
C {opin.sym} 4360 1155 0 0 {name=p_PRE_N lab=PRE_N}
C {opin.sym} 4360 1595 0 0 {name=p_PAE lab=PAE}
C {opin.sym} 4360 2035 0 0 {name=p_WLEN lab=WLEN}
C {opin.sym} 4360 2475 0 0 {name=p_SAE lab=SAE}
C {opin.sym} 4360 2915 0 0 {name=p_WDE lab=WDE}
C {iopin.sym} -400 240 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -400 280 0 1 {name=p_VSS lab=VSS}
N -20 0 -20 55 {}
N -20 55 -20 110 {}
N 20 30 20 55 {}
N 20 55 20 80 {}
N 20 0 20 -30 {}
N 20 -30 20 -60 {}
N 20 110 20 140 {}
N 20 140 20 170 {}
N -400 55 -20 55 {}
N 220 0 220 55 {}
N 220 55 220 110 {}
N 260 30 260 55 {}
N 260 55 260 80 {}
N 260 0 260 -30 {}
N 260 -30 260 -60 {}
N 260 110 260 140 {}
N 260 140 260 170 {}
N 20 55 120 55 {}
N 120 55 220 55 {}
N 260 55 4360 55 {}
N -20 560 -20 615 {}
N -20 615 -20 670 {}
N 20 590 20 615 {}
N 20 615 20 640 {}
N 20 560 20 530 {}
N 20 530 20 500 {}
N 20 670 20 700 {}
N 20 700 20 730 {}
N -80 615 -20 615 {}
N 140 560 140 615 {}
N 140 615 140 670 {}
N 180 590 180 615 {}
N 180 615 180 640 {}
N 180 560 180 530 {}
N 180 530 180 500 {}
N 180 670 180 700 {}
N 180 700 180 730 {}
N 20 615 80 615 {}
N 80 615 140 615 {}
N 300 560 300 615 {}
N 300 615 300 670 {}
N 340 590 340 615 {}
N 340 615 340 640 {}
N 340 560 340 530 {}
N 340 530 340 500 {}
N 340 670 340 700 {}
N 340 700 340 730 {}
N 180 615 300 615 {}
N 460 560 460 615 {}
N 460 615 460 670 {}
N 500 590 500 615 {}
N 500 615 500 640 {}
N 500 560 500 530 {}
N 500 530 500 500 {}
N 500 670 500 700 {}
N 500 700 500 730 {}
N 340 615 400 615 {}
N 400 615 460 615 {}
N 620 560 620 615 {}
N 620 615 620 670 {}
N 660 590 660 615 {}
N 660 615 660 640 {}
N 660 560 660 530 {}
N 660 530 660 500 {}
N 660 670 660 700 {}
N 660 700 660 730 {}
N 500 615 620 615 {}
N 780 560 780 615 {}
N 780 615 780 670 {}
N 820 590 820 615 {}
N 820 615 820 640 {}
N 820 560 820 530 {}
N 820 530 820 500 {}
N 820 670 820 700 {}
N 820 700 820 730 {}
N 660 615 720 615 {}
N 720 615 780 615 {}
N 940 560 940 615 {}
N 940 615 940 670 {}
N 980 590 980 615 {}
N 980 615 980 640 {}
N 980 560 980 530 {}
N 980 530 980 500 {}
N 980 670 980 700 {}
N 980 700 980 730 {}
N 820 615 940 615 {}
N 1100 560 1100 615 {}
N 1100 615 1100 670 {}
N 1140 590 1140 615 {}
N 1140 615 1140 640 {}
N 1140 560 1140 530 {}
N 1140 530 1140 500 {}
N 1140 670 1140 700 {}
N 1140 700 1140 730 {}
N 980 615 1040 615 {}
N 1040 615 1100 615 {}
N 1260 560 1260 615 {}
N 1260 615 1260 670 {}
N 1300 590 1300 615 {}
N 1300 615 1300 640 {}
N 1300 560 1300 530 {}
N 1300 530 1300 500 {}
N 1300 670 1300 700 {}
N 1300 700 1300 730 {}
N 1140 615 1260 615 {}
N 1420 560 1420 615 {}
N 1420 615 1420 670 {}
N 1460 590 1460 615 {}
N 1460 615 1460 640 {}
N 1460 560 1460 530 {}
N 1460 530 1460 500 {}
N 1460 670 1460 700 {}
N 1460 700 1460 730 {}
N 1300 615 1360 615 {}
N 1360 615 1420 615 {}
N 1580 560 1580 615 {}
N 1580 615 1580 670 {}
N 1620 590 1620 615 {}
N 1620 615 1620 640 {}
N 1620 560 1620 530 {}
N 1620 530 1620 500 {}
N 1620 670 1620 700 {}
N 1620 700 1620 730 {}
N 1460 615 1580 615 {}
N 1740 560 1740 615 {}
N 1740 615 1740 670 {}
N 1780 590 1780 615 {}
N 1780 615 1780 640 {}
N 1780 560 1780 530 {}
N 1780 530 1780 500 {}
N 1780 670 1780 700 {}
N 1780 700 1780 730 {}
N 1620 615 1680 615 {}
N 1680 615 1740 615 {}
N 1900 560 1900 615 {}
N 1900 615 1900 670 {}
N 1940 590 1940 615 {}
N 1940 615 1940 640 {}
N 1940 560 1940 530 {}
N 1940 530 1940 500 {}
N 1940 670 1940 700 {}
N 1940 700 1940 730 {}
N 1780 615 1900 615 {}
N 2060 560 2060 615 {}
N 2060 615 2060 670 {}
N 2100 590 2100 615 {}
N 2100 615 2100 640 {}
N 2100 560 2100 530 {}
N 2100 530 2100 500 {}
N 2100 670 2100 700 {}
N 2100 700 2100 730 {}
N 1940 615 2000 615 {}
N 2000 615 2060 615 {}
N 2220 560 2220 615 {}
N 2220 615 2220 670 {}
N 2260 590 2260 615 {}
N 2260 615 2260 640 {}
N 2260 560 2260 530 {}
N 2260 530 2260 500 {}
N 2260 670 2260 700 {}
N 2260 700 2260 730 {}
N 2100 615 2220 615 {}
N 2380 560 2380 615 {}
N 2380 615 2380 670 {}
N 2420 590 2420 615 {}
N 2420 615 2420 640 {}
N 2420 560 2420 530 {}
N 2420 530 2420 500 {}
N 2420 670 2420 700 {}
N 2420 700 2420 730 {}
N 2260 615 2320 615 {}
N 2320 615 2380 615 {}
N 2540 560 2540 615 {}
N 2540 615 2540 670 {}
N 2580 590 2580 615 {}
N 2580 615 2580 640 {}
N 2580 560 2580 530 {}
N 2580 530 2580 500 {}
N 2580 670 2580 700 {}
N 2580 700 2580 730 {}
N 2420 615 2540 615 {}
N 2700 560 2700 615 {}
N 2700 615 2700 670 {}
N 2740 590 2740 615 {}
N 2740 615 2740 640 {}
N 2740 560 2740 530 {}
N 2740 530 2740 500 {}
N 2740 670 2740 700 {}
N 2740 700 2740 730 {}
N 2580 615 2640 615 {}
N 2640 615 2700 615 {}
N 2860 560 2860 615 {}
N 2860 615 2860 670 {}
N 2900 590 2900 615 {}
N 2900 615 2900 640 {}
N 2900 560 2900 530 {}
N 2900 530 2900 500 {}
N 2900 670 2900 700 {}
N 2900 700 2900 730 {}
N 2740 615 2860 615 {}
N 3020 560 3020 615 {}
N 3020 615 3020 670 {}
N 3060 590 3060 615 {}
N 3060 615 3060 640 {}
N 3060 560 3060 530 {}
N 3060 530 3060 500 {}
N 3060 670 3060 700 {}
N 3060 700 3060 730 {}
N 2900 615 2960 615 {}
N 2960 615 3020 615 {}
N 3180 560 3180 615 {}
N 3180 615 3180 670 {}
N 3220 590 3220 615 {}
N 3220 615 3220 640 {}
N 3220 560 3220 530 {}
N 3220 530 3220 500 {}
N 3220 670 3220 700 {}
N 3220 700 3220 730 {}
N 3060 615 3180 615 {}
N 3340 560 3340 615 {}
N 3340 615 3340 670 {}
N 3380 590 3380 615 {}
N 3380 615 3380 640 {}
N 3380 560 3380 530 {}
N 3380 530 3380 500 {}
N 3380 670 3380 700 {}
N 3380 700 3380 730 {}
N 3220 615 3280 615 {}
N 3280 615 3340 615 {}
N 3500 560 3500 615 {}
N 3500 615 3500 670 {}
N 3540 590 3540 615 {}
N 3540 615 3540 640 {}
N 3540 560 3540 530 {}
N 3540 530 3540 500 {}
N 3540 670 3540 700 {}
N 3540 700 3540 730 {}
N 3380 615 3500 615 {}
N 3660 560 3660 615 {}
N 3660 615 3660 670 {}
N 3700 590 3700 615 {}
N 3700 615 3700 640 {}
N 3700 560 3700 530 {}
N 3700 530 3700 500 {}
N 3700 670 3700 700 {}
N 3700 700 3700 730 {}
N 3540 615 3600 615 {}
N 3600 615 3660 615 {}
N 3820 560 3820 615 {}
N 3820 615 3820 670 {}
N 3860 590 3860 615 {}
N 3860 615 3860 640 {}
N 3860 560 3860 530 {}
N 3860 530 3860 500 {}
N 3860 670 3860 700 {}
N 3860 700 3860 730 {}
N 3700 615 3820 615 {}
N 3980 560 3980 615 {}
N 3980 615 3980 670 {}
N 4020 590 4020 615 {}
N 4020 615 4020 640 {}
N 4020 560 4020 530 {}
N 4020 530 4020 500 {}
N 4020 670 4020 700 {}
N 4020 700 4020 730 {}
N 3860 615 3920 615 {}
N 3920 615 3980 615 {}
N 4140 560 4140 615 {}
N 4140 615 4140 670 {}
N 4180 590 4180 615 {}
N 4180 615 4180 640 {}
N 4180 560 4180 530 {}
N 4180 530 4180 500 {}
N 4180 670 4180 700 {}
N 4180 700 4180 730 {}
N 4020 615 4140 615 {}
N 4180 615 4240 615 {}
N 3240 1100 3240 1155 {}
N 3240 1155 3240 1210 {}
N 3280 1130 3280 1155 {}
N 3280 1155 3280 1180 {}
N 3280 1100 3280 1070 {}
N 3280 1070 3280 1040 {}
N 3280 1210 3280 1240 {}
N 3280 1240 3280 1360 {}
N 3180 1155 3240 1155 {}
N 3640 1100 3640 1070 {}
N 3640 1070 3640 1040 {}
N 3780 1100 3780 1070 {}
N 3780 1070 3780 1040 {}
N 3640 1130 3640 1155 {}
N 3640 1155 3780 1155 {}
N 3780 1130 3780 1155 {}
N 3780 1155 3780 1180 {}
N 3780 1240 3780 1270 {}
N 3780 1330 3780 1360 {}
N 3780 1210 3830 1210 {}
N 3780 1300 3830 1300 {}
N 3830 1210 3830 1300 {}
N 3830 1300 3830 1360 {}
N 3740 1100 3740 1210 {}
N 3740 1210 3700 1210 {}
N 3600 1100 3600 1155 {}
N 3600 1155 3600 1300 {}
N 3600 1300 3740 1300 {}
N 3280 1155 3440 1155 {}
N 3440 1155 3600 1155 {}
N 3940 1100 3940 1155 {}
N 3940 1155 3940 1210 {}
N 3980 1130 3980 1155 {}
N 3980 1155 3980 1180 {}
N 3980 1100 3980 1070 {}
N 3980 1070 3980 1040 {}
N 3980 1210 3980 1240 {}
N 3980 1240 3980 1360 {}
N 3980 1155 4360 1155 {}
N 3780 1155 3860 1155 {}
N 3860 1155 3940 1155 {}
N 3280 1510 3280 1480 {}
N 3280 1540 3280 1510 {}
N 3280 1570 3280 1600 {}
N 3280 1630 3370 1630 {}
N 3370 1630 3370 1480 {}
N 3280 1660 3280 1685 {}
N 3280 1685 3280 1710 {}
N 3280 1685 3480 1685 {}
N 3480 1685 3480 1710 {}
N 3280 1740 3280 1770 {}
N 3280 1770 3280 1800 {}
N 3480 1740 3480 1770 {}
N 3480 1770 3480 1800 {}
N 3240 1630 3240 1685 {}
N 3240 1685 3240 1740 {}
N 3180 1685 3240 1685 {}
N 3640 1540 3640 1510 {}
N 3640 1510 3640 1480 {}
N 3780 1540 3780 1510 {}
N 3780 1510 3780 1480 {}
N 3640 1570 3640 1595 {}
N 3640 1595 3780 1595 {}
N 3780 1570 3780 1595 {}
N 3780 1595 3780 1620 {}
N 3780 1680 3780 1710 {}
N 3780 1770 3780 1800 {}
N 3780 1650 3830 1650 {}
N 3780 1740 3830 1740 {}
N 3830 1650 3830 1740 {}
N 3830 1740 3830 1800 {}
N 3740 1540 3740 1650 {}
N 3740 1650 3700 1650 {}
N 3600 1540 3600 1685 {}
N 3600 1685 3600 1740 {}
N 3600 1740 3740 1740 {}
N 3480 1685 3540 1685 {}
N 3540 1685 3600 1685 {}
N 3940 1540 3940 1595 {}
N 3940 1595 3940 1650 {}
N 3980 1570 3980 1595 {}
N 3980 1595 3980 1620 {}
N 3980 1540 3980 1510 {}
N 3980 1510 3980 1480 {}
N 3980 1650 3980 1680 {}
N 3980 1680 3980 1800 {}
N 3980 1595 4360 1595 {}
N 3780 1595 3860 1595 {}
N 3860 1595 3940 1595 {}
N 3280 1950 3280 1920 {}
N 3280 1980 3280 1950 {}
N 3280 2010 3280 2040 {}
N 3280 2070 3370 2070 {}
N 3370 2070 3370 1920 {}
N 3280 2100 3280 2125 {}
N 3280 2125 3280 2150 {}
N 3280 2125 3480 2125 {}
N 3480 2125 3480 2150 {}
N 3280 2180 3280 2210 {}
N 3280 2210 3280 2240 {}
N 3480 2180 3480 2210 {}
N 3480 2210 3480 2240 {}
N 3240 2070 3240 2125 {}
N 3240 2125 3240 2180 {}
N 3180 2125 3240 2125 {}
N 3640 1980 3640 1950 {}
N 3640 1950 3640 1920 {}
N 3780 1980 3780 1950 {}
N 3780 1950 3780 1920 {}
N 3640 2010 3640 2035 {}
N 3640 2035 3780 2035 {}
N 3780 2010 3780 2035 {}
N 3780 2035 3780 2060 {}
N 3780 2120 3780 2150 {}
N 3780 2210 3780 2240 {}
N 3780 2090 3830 2090 {}
N 3780 2180 3830 2180 {}
N 3830 2090 3830 2180 {}
N 3830 2180 3830 2240 {}
N 3740 1980 3740 2090 {}
N 3740 2090 3700 2090 {}
N 3600 1980 3600 2125 {}
N 3600 2125 3600 2180 {}
N 3600 2180 3740 2180 {}
N 3480 2125 3540 2125 {}
N 3540 2125 3600 2125 {}
N 3940 1980 3940 2035 {}
N 3940 2035 3940 2090 {}
N 3980 2010 3980 2035 {}
N 3980 2035 3980 2060 {}
N 3980 1980 3980 1950 {}
N 3980 1950 3980 1920 {}
N 3980 2090 3980 2120 {}
N 3980 2120 3980 2240 {}
N 3980 2035 4360 2035 {}
N 3780 2035 3860 2035 {}
N 3860 2035 3940 2035 {}
N 3280 2390 3280 2360 {}
N 3280 2420 3280 2390 {}
N 3280 2450 3280 2480 {}
N 3280 2510 3370 2510 {}
N 3370 2510 3370 2360 {}
N 3280 2540 3280 2565 {}
N 3280 2565 3280 2590 {}
N 3280 2565 3480 2565 {}
N 3480 2565 3480 2590 {}
N 3280 2620 3280 2650 {}
N 3280 2650 3280 2680 {}
N 3480 2620 3480 2650 {}
N 3480 2650 3480 2680 {}
N 3240 2510 3240 2565 {}
N 3240 2565 3240 2620 {}
N 3180 2565 3240 2565 {}
N 3640 2420 3640 2390 {}
N 3640 2390 3640 2360 {}
N 3780 2420 3780 2390 {}
N 3780 2390 3780 2360 {}
N 3640 2450 3640 2475 {}
N 3640 2475 3780 2475 {}
N 3780 2450 3780 2475 {}
N 3780 2475 3780 2500 {}
N 3780 2560 3780 2590 {}
N 3780 2650 3780 2680 {}
N 3780 2530 3830 2530 {}
N 3780 2620 3830 2620 {}
N 3830 2530 3830 2620 {}
N 3830 2620 3830 2680 {}
N 3740 2420 3740 2530 {}
N 3740 2530 3700 2530 {}
N 3600 2420 3600 2565 {}
N 3600 2565 3600 2620 {}
N 3600 2620 3740 2620 {}
N 3480 2565 3540 2565 {}
N 3540 2565 3600 2565 {}
N 3940 2420 3940 2475 {}
N 3940 2475 3940 2530 {}
N 3980 2450 3980 2475 {}
N 3980 2475 3980 2500 {}
N 3980 2420 3980 2390 {}
N 3980 2390 3980 2360 {}
N 3980 2530 3980 2560 {}
N 3980 2560 3980 2680 {}
N 3980 2475 4360 2475 {}
N 3780 2475 3860 2475 {}
N 3860 2475 3940 2475 {}
N 2940 2860 2940 2915 {}
N 2940 2915 2940 2970 {}
N 2980 2890 2980 2915 {}
N 2980 2915 2980 2940 {}
N 2980 2860 2980 2830 {}
N 2980 2830 2980 2800 {}
N 2980 2970 2980 3000 {}
N 2980 3000 2980 3120 {}
N 2880 2915 2940 2915 {}
N 2980 2915 3040 2915 {}
N 3280 2830 3280 2800 {}
N 3280 2860 3280 2830 {}
N 3280 2890 3280 2920 {}
N 3280 2950 3370 2950 {}
N 3370 2950 3370 2800 {}
N 3280 2980 3280 3005 {}
N 3280 3005 3280 3030 {}
N 3280 3005 3480 3005 {}
N 3480 3005 3480 3030 {}
N 3280 3060 3280 3090 {}
N 3280 3090 3280 3120 {}
N 3480 3060 3480 3090 {}
N 3480 3090 3480 3120 {}
N 3240 2950 3240 3005 {}
N 3240 3005 3240 3060 {}
N 3180 3005 3240 3005 {}
N 3640 2860 3640 2830 {}
N 3640 2830 3640 2800 {}
N 3780 2860 3780 2830 {}
N 3780 2830 3780 2800 {}
N 3640 2890 3640 2915 {}
N 3640 2915 3780 2915 {}
N 3780 2890 3780 2915 {}
N 3780 2915 3780 2940 {}
N 3780 3000 3780 3030 {}
N 3780 3090 3780 3120 {}
N 3780 2970 3830 2970 {}
N 3780 3060 3830 3060 {}
N 3830 2970 3830 3060 {}
N 3830 3060 3830 3120 {}
N 3740 2860 3740 2970 {}
N 3740 2970 3700 2970 {}
N 3600 2860 3600 3005 {}
N 3600 3005 3600 3060 {}
N 3600 3060 3740 3060 {}
N 3480 3005 3540 3005 {}
N 3540 3005 3600 3005 {}
N 3940 2860 3940 2915 {}
N 3940 2915 3940 2970 {}
N 3980 2890 3980 2915 {}
N 3980 2915 3980 2940 {}
N 3980 2860 3980 2830 {}
N 3980 2830 3980 2800 {}
N 3980 2970 3980 3000 {}
N 3980 3000 3980 3120 {}
N 3980 2915 4360 2915 {}
N 3780 2915 3860 2915 {}
N 3860 2915 3940 2915 {}
N 260 -60 320 -60 {}
N 260 170 320 170 {}
N 3980 1360 4160 1360 {}
N 3980 1480 4160 1480 {}
N 2900 1920 3280 1920 {}
N 2900 2240 3280 2240 {}
N 3980 2360 4160 2360 {}
N -60 -60 20 -60 {}
N 20 -60 260 -60 {}
N -60 170 20 170 {}
N 20 170 260 170 {}
N 4180 500 4240 500 {}
N 2900 1040 3280 1040 {}
N 3280 1040 3640 1040 {}
N 3640 1040 3780 1040 {}
N 2900 1360 3280 1360 {}
N 2900 1480 3280 1480 {}
N 3480 1800 3780 1800 {}
N 3980 1800 4160 1800 {}
N 2900 2360 3280 2360 {}
N 2900 2680 3280 2680 {}
N 3830 2680 3980 2680 {}
N 3980 2680 4160 2680 {}
N 3780 2800 3980 2800 {}
N 3980 2800 4160 2800 {}
N 2900 3120 2980 3120 {}
N 3830 3120 3980 3120 {}
N 3980 3120 4160 3120 {}
N 820 500 980 500 {}
N 4020 730 4180 730 {}
N 4180 730 4240 730 {}
N 3780 1040 3980 1040 {}
N 3980 1040 4160 1040 {}
N 3830 1360 3980 1360 {}
N 2900 1800 3280 1800 {}
N 3280 1800 3480 1800 {}
N 3780 1800 3830 1800 {}
N 3830 1800 3980 1800 {}
N 3280 1920 3370 1920 {}
N 3370 1920 3640 1920 {}
N 3640 1920 3780 1920 {}
N 3280 2240 3480 2240 {}
N 3480 2240 3780 2240 {}
N 3980 2240 4160 2240 {}
N 3780 2680 3830 2680 {}
N 2900 2800 2980 2800 {}
N 2980 2800 3280 2800 {}
N 3640 2800 3780 2800 {}
N 3780 3120 3830 3120 {}
N 980 500 1140 500 {}
N 1140 500 1300 500 {}
N 2260 500 2420 500 {}
N 4020 500 4180 500 {}
N -60 730 20 730 {}
N 20 730 180 730 {}
N 2900 730 3060 730 {}
N 3380 730 3540 730 {}
N 3860 730 4020 730 {}
N 3280 1360 3780 1360 {}
N 3780 1360 3830 1360 {}
N 3280 1480 3370 1480 {}
N 3370 1480 3640 1480 {}
N 3640 1480 3780 1480 {}
N 3780 1480 3980 1480 {}
N 3780 1920 3980 1920 {}
N 3980 1920 4160 1920 {}
N 3780 2240 3830 2240 {}
N 3830 2240 3980 2240 {}
N 3280 2360 3370 2360 {}
N 3370 2360 3640 2360 {}
N 3640 2360 3780 2360 {}
N 3780 2360 3980 2360 {}
N 3280 2680 3480 2680 {}
N 3480 2680 3780 2680 {}
N 3280 2800 3370 2800 {}
N 3370 2800 3640 2800 {}
N 3480 3120 3780 3120 {}
N 180 500 340 500 {}
N 660 500 820 500 {}
N 3540 500 3700 500 {}
N 3700 500 3860 500 {}
N 3860 500 4020 500 {}
N 1460 730 1620 730 {}
N 1940 730 2100 730 {}
N 2420 730 2580 730 {}
N 2580 730 2740 730 {}
N 2740 730 2900 730 {}
N 3060 730 3220 730 {}
N 3220 730 3380 730 {}
N 3540 730 3700 730 {}
N 3700 730 3860 730 {}
N 2980 3120 3280 3120 {}
N 3280 3120 3480 3120 {}
N -60 500 20 500 {}
N 20 500 180 500 {}
N 340 500 500 500 {}
N 500 500 660 500 {}
N 1620 500 1780 500 {}
N 2100 500 2260 500 {}
N 2420 500 2580 500 {}
N 2580 500 2740 500 {}
N 3060 500 3220 500 {}
N 3220 500 3380 500 {}
N 3380 500 3540 500 {}
N 500 730 660 730 {}
N 980 730 1140 730 {}
N 1140 730 1300 730 {}
N 1300 730 1460 730 {}
N 1620 730 1780 730 {}
N 1780 730 1940 730 {}
N 2100 730 2260 730 {}
N 2260 730 2420 730 {}
N 1300 500 1460 500 {}
N 1460 500 1620 500 {}
N 1780 500 1940 500 {}
N 1940 500 2100 500 {}
N 2740 500 2900 500 {}
N 2900 500 3060 500 {}
N 180 730 340 730 {}
N 340 730 500 730 {}
N 660 730 820 730 {}
N 820 730 980 730 {}
C {lab_pin.sym} -60 -60 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -60 170 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 110 0 0 {name=M4 l=0.13u w=1.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 55 0 0 {name=l3 lab=clock_b}
C {lab_pin.sym} -60 500 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -60 730 0 0 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 670 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 615 0 0 {name=l6 lab=clock_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 560 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 670 0 0 {name=M8 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 80 615 0 0 {name=l7 lab=clock}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 560 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 670 0 0 {name=M10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 560 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 670 0 0 {name=M12 l=1.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 400 615 0 0 {name=l8 lab=start_word}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=M13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 670 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 670 0 0 {name=M16 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 720 615 0 0 {name=l9 lab=sense_delay1}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=M17 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 670 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 560 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 670 0 0 {name=M20 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1040 615 0 0 {name=l10 lab=sense_delay2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 560 0 0 {name=M21 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 670 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 560 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 670 0 0 {name=M24 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1360 615 0 0 {name=l11 lab=sense_delay3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 560 0 0 {name=M25 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 670 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 560 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 670 0 0 {name=M28 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1680 615 0 0 {name=l12 lab=sense_delay4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 560 0 0 {name=M29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 670 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 560 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 670 0 0 {name=M32 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2000 615 0 0 {name=l13 lab=sense_delay5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 560 0 0 {name=M33 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 670 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 560 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 670 0 0 {name=M36 l=0.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2320 615 0 0 {name=l14 lab=sense_delay6}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 560 0 0 {name=M37 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 670 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 560 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 670 0 0 {name=M40 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2640 615 0 0 {name=l15 lab=start_sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 560 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 670 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 560 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 670 0 0 {name=M44 l=1.85u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2960 615 0 0 {name=l16 lab=end_word}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 560 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 670 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 560 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 670 0 0 {name=M48 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3280 615 0 0 {name=l17 lab=end_write}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 560 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 670 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 560 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 670 0 0 {name=M52 l=1.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3600 615 0 0 {name=l18 lab=end_pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 560 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 670 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 560 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 670 0 0 {name=M56 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3920 615 0 0 {name=l19 lab=sense_hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 560 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 670 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4240 615 0 0 {name=l20 lab=end_sense}
C {lab_pin.sym} 2900 1040 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2900 1360 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1100 0 0 {name=M59 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1210 0 0 {name=M60 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1155 0 0 {name=l23 lab=end_pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 1100 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 1100 0 0 {name=M62 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 1210 0 0 {name=M63 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 1300 0 0 {name=M64 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 1210 0 0 {name=l24 lab=clock}
C {lab_wire.sym} 3440 1155 0 0 {name=l25 lab=end_pre_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 1100 0 0 {name=M65 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1210 0 0 {name=M66 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3860 1155 0 0 {name=l26 lab=pre_b}
C {lab_pin.sym} 2900 1480 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2900 1800 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1540 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1630 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1740 0 0 {name=M69 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 1740 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 1540 0 0 {name=l29 lab=WE}
C {lab_pin.sym} 3440 1740 0 0 {name=l30 lab=WE}
C {lab_pin.sym} 3180 1685 0 0 {name=l31 lab=end_word}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 1540 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 1540 0 0 {name=M72 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 1650 0 0 {name=M73 l=0.13u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 1740 0 0 {name=M74 l=0.13u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 1650 0 0 {name=l32 lab=CLK}
C {lab_wire.sym} 3540 1685 0 0 {name=l33 lab=pae_enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 1540 0 0 {name=M75 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1650 0 0 {name=M76 l=0.13u w=2.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3860 1595 0 0 {name=l34 lab=pae_b}
C {lab_pin.sym} 2900 1920 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2900 2240 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1980 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2070 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 2180 0 0 {name=M79 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 2180 0 0 {name=M80 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 1980 0 0 {name=l37 lab=CAL}
C {lab_pin.sym} 3440 2180 0 0 {name=l38 lab=CAL}
C {lab_pin.sym} 3180 2125 0 0 {name=l39 lab=end_word}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 1980 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 1980 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 2090 0 0 {name=M83 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 2180 0 0 {name=M84 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 2090 0 0 {name=l40 lab=start_word}
C {lab_wire.sym} 3540 2125 0 0 {name=l41 lab=word_enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 1980 0 0 {name=M85 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 2090 0 0 {name=M86 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3860 2035 0 0 {name=l42 lab=wlen_b}
C {lab_pin.sym} 2900 2360 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2900 2680 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2420 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2510 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 2620 0 0 {name=M89 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 2620 0 0 {name=M90 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 2420 0 0 {name=l45 lab=WE}
C {lab_pin.sym} 3440 2620 0 0 {name=l46 lab=WE}
C {lab_pin.sym} 3180 2565 0 0 {name=l47 lab=end_sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 2420 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 2420 0 0 {name=M92 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 2530 0 0 {name=M93 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 2620 0 0 {name=M94 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 2530 0 0 {name=l48 lab=start_sense}
C {lab_wire.sym} 3540 2565 0 0 {name=l49 lab=sense_enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 2420 0 0 {name=M95 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 2530 0 0 {name=M96 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3860 2475 0 0 {name=l50 lab=sae_b}
C {lab_pin.sym} 2900 2800 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2900 3120 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 2860 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 2970 0 0 {name=M98 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 2915 0 0 {name=l53 lab=WE}
C {lab_wire.sym} 3040 2915 0 0 {name=l54 lab=write_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2860 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2950 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 3060 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 3060 0 0 {name=M102 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 2860 0 0 {name=l55 lab=write_b}
C {lab_pin.sym} 3440 3060 0 0 {name=l56 lab=write_b}
C {lab_pin.sym} 3180 3005 0 0 {name=l57 lab=end_write}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 2860 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 2860 0 0 {name=M104 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 2970 0 0 {name=M105 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 3060 0 0 {name=M106 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 2970 0 0 {name=l58 lab=clock}
C {lab_wire.sym} 3540 3005 0 0 {name=l59 lab=write_enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 2860 0 0 {name=M107 l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 2970 0 0 {name=M108 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3860 2915 0 0 {name=l60 lab=wde_b}
T {Every output is a window between two taps of the delay chain, so CLK must stay high until the last tap has risen, about 3 ns at ss.} -400 -260 0 0 0.3 0.3 {}
T {Each NAND's clock-side PMOS only holds its output high while the clock is low: the enable side ends every pulse while CLK is high.} -400 -220 0 0 0.3 0.3 {}
T {clock input, NMOS for a fast} -40 -130 0 0 0.2 0.2 {}
T {falling clock_b and CKI rise} -40 -110 0 0 0.2 0.2 {}
T {22 input latches and wire, 100 fF: PMOS for CKI at 0.13 ns at ss,} 220 -130 0 0 0.2 0.2 {}
T {NMOS small since the fall is not timed} 220 -110 0 0 0.2 0.2 {}
T {chain head and the PRE_N and WDE gates;} -40 420 0 0 0.2 0.2 {}
T {small, for PRE_N 0.25 ns after PAE} -40 440 0 0 0.2 0.2 {}
T {L = 0.85 um puts WLEN 0.1 ns} 120 360 0 0 0.2 0.2 {}
T {after PRE_N at every corner} 120 380 0 0 0.2 0.2 {}
T {seven stages, L = 1.15 um then 0.85 um: WL to SAE 1.08 ns at ss. In each stage a long NMOS pulls a small node down and the next inverter restores the edge, whose PMOS is wide} 440 360 0 0 0.2 0.2 {}
T {enough that the long NMOS sets the delay at every corner, as the cells' read current does; the PMOS that resets the node is minimum, since the reset edge is not timed} 440 380 0 0 0.2 0.2 {}
T {L = 1.2 um: SAE to WLEN} 2680 420 0 0 0.2 0.2 {}
T {falling 0.35 ns at ss} 2680 440 0 0 0.2 0.2 {}
T {L = 1.85 um: WL closed} 3000 420 0 0 0.2 0.2 {}
T {before WDE falls} 3000 440 0 0 0.2 0.2 {}
T {L = 0.3 um: PRE_N falls} 3320 420 0 0 0.2 0.2 {}
T {after PAE} 3320 440 0 0 0.2 0.2 {}
T {L = 1.7 um: SAE falls 0.2 ns after PRE_N even at ff;} 3640 420 0 0 0.2 0.2 {}
T {the wide restoring inverter keeps this step's tracking} 3640 440 0 0 0.2 0.2 {}
T {L = 0.4 um: SAE window end} 3960 360 0 0 0.2 0.2 {}
T {16 columns and wire, 100 fF: PRE_N at 0.38 ns at ss,} 3920 970 0 0 0.2 0.2 {}
T {0.25 ns after PAE} 3920 990 0 0 0.2 0.2 {}
T {stack for PRE_N's rise from clock;} 3600 970 0 0 0.2 0.2 {}
T {clock-side PMOS holds only} 3600 990 0 0 0.2 0.2 {}
T {16 columns and wire, 120 fF: a slow PMOS, so that the tails' switches open gradually} 3920 1410 0 0 0.2 0.2 {}
T {and the pair's floating source does not pull OUT and MIR below their read level; NMOS for the fall} 3920 1430 0 0 0.2 0.2 {}
T {window end, off in a write;} 3220 1410 0 0 0.2 0.2 {}
T {its PMOS only reset the node} 3220 1430 0 0 0.2 0.2 {}
T {first gate from the pin, stack for PAE's rise;} 3600 1410 0 0 0.2 0.2 {}
T {CLK-side PMOS holds only} 3600 1430 0 0 0.2 0.2 {}
T {16 row drivers and wire; the wordline's} 3920 1850 0 0 0.2 0.2 {}
T {own edge is set in the row driver} 3920 1870 0 0 0.2 0.2 {}
T {window end, off in a} 3220 1850 0 0 0.2 0.2 {}
T {calibration} 3220 1870 0 0 0.2 0.2 {}
T {start_word-side PMOS holds only} 3600 1850 0 0 0.2 0.2 {}
T {16 latches and wire, 90 fF} 3920 2290 0 0 0.2 0.2 {}
T {window end, off in a write} 3220 2290 0 0 0.2 0.2 {}
T {start_sense-side PMOS holds only} 3600 2290 0 0 0.2 0.2 {}
T {16 write drivers and wire, 80 fF} 3920 2730 0 0 0.2 0.2 {}
T {window end, only in a write} 3220 2730 0 0 0.2 0.2 {}
T {weaker than the PRE_N gate, so WDE follows PRE_N;} 3600 2730 0 0 0.2 0.2 {}
T {clock-side PMOS holds only} 3600 2750 0 0 0.2 0.2 {}

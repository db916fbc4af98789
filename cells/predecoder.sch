v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p_A0 lab=A0}
C {ipin.sym} -900 -250 0 0 {name=p_A1 lab=A1}
C {opin.sym} 500 220 0 0 {name=p_Y0 lab=Y0}
C {opin.sym} 500 660 0 0 {name=p_Y1 lab=Y1}
C {opin.sym} 500 1100 0 0 {name=p_Y2 lab=Y2}
C {opin.sym} 500 1540 0 0 {name=p_Y3 lab=Y3}
C {iopin.sym} -900 260 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -900 320 0 1 {name=p_VSS lab=VSS}
N -680 -780 -700 -780 {lab=A0}
N -700 -780 -700 -700 {lab=A0}
N -700 -700 -700 -620 {lab=A0}
N -700 -620 -680 -620 {lab=A0}
N -640 -750 -640 -700 {lab=A0B}
N -640 -700 -640 -650 {lab=A0B}
N -640 -780 -640 -810 {lab=VDD}
N -640 -810 -640 -840 {lab=VDD}
N -640 -620 -640 -590 {lab=VSS}
N -640 -590 -640 -560 {lab=VSS}
N -900 -700 -800 -700 {lab=A0}
N -800 -700 -700 -700 {lab=A0}
N -800 -700 -800 -460 {lab=A0}
N -800 -460 -520 -460 {lab=A0}
N -520 -460 -520 660 {lab=A0}
N -520 660 -520 1540 {lab=A0}
N -640 -700 -480 -700 {lab=A0B}
N -480 -700 -480 220 {lab=A0B}
N -480 220 -480 1100 {lab=A0B}
N -680 -330 -700 -330 {lab=A1}
N -700 -330 -700 -250 {lab=A1}
N -700 -250 -700 -170 {lab=A1}
N -700 -170 -680 -170 {lab=A1}
N -640 -300 -640 -250 {lab=A1B}
N -640 -250 -640 -200 {lab=A1B}
N -640 -330 -640 -360 {lab=VDD}
N -640 -360 -640 -390 {lab=VDD}
N -640 -170 -640 -140 {lab=VSS}
N -640 -140 -640 -110 {lab=VSS}
N -900 -250 -800 -250 {lab=A1}
N -800 -250 -700 -250 {lab=A1}
N -800 -250 -800 -10 {lab=A1}
N -800 -10 -440 -10 {lab=A1}
N -440 -10 -440 950 {lab=A1}
N -440 950 -440 1250 {lab=A1}
N -440 1250 -440 1390 {lab=A1}
N -440 1390 -440 1690 {lab=A1}
N -640 -250 -400 -250 {lab=A1B}
N -400 -250 -400 70 {lab=A1B}
N -400 70 -400 370 {lab=A1B}
N -400 370 -400 510 {lab=A1B}
N -400 510 -400 810 {lab=A1B}
N -80 160 -80 130 {lab=VDD}
N -80 130 -80 100 {lab=VDD}
N 80 160 80 130 {lab=VDD}
N 80 130 80 100 {lab=VDD}
N -80 190 -80 220 {lab=Y0B}
N -80 220 -80 250 {lab=Y0B}
N -80 220 80 220 {lab=Y0B}
N 80 220 80 190 {lab=Y0B}
N -80 310 -80 325 {lab=Y0B_stack1}
N -80 325 -80 340 {lab=Y0B_stack1}
N -80 370 -80 400 {lab=VSS}
N -80 400 -80 430 {lab=VSS}
N -80 430 10 430 {lab=VSS}
N -80 280 10 280 {lab=VSS}
N 10 280 10 430 {lab=VSS}
N -120 160 -140 160 {lab=A0B}
N -140 160 -140 220 {lab=A0B}
N -140 220 -140 280 {lab=A0B}
N -140 280 -120 280 {lab=A0B}
N -480 220 -140 220 {lab=A0B}
N -400 70 20 70 {lab=A1B}
N 20 70 20 160 {lab=A1B}
N 20 160 40 160 {lab=A1B}
N -400 370 -120 370 {lab=A1B}
N 220 140 200 140 {lab=Y0B}
N 200 140 200 220 {lab=Y0B}
N 200 220 200 300 {lab=Y0B}
N 200 300 220 300 {lab=Y0B}
N 260 170 260 220 {lab=Y0}
N 260 220 260 270 {lab=Y0}
N 260 140 260 110 {lab=VDD}
N 260 110 260 80 {lab=VDD}
N 260 300 260 330 {lab=VSS}
N 260 330 260 360 {lab=VSS}
N 80 220 160 220 {lab=Y0B}
N 160 220 200 220 {lab=Y0B}
N 260 220 500 220 {lab=Y0}
N -80 600 -80 570 {lab=VDD}
N -80 570 -80 540 {lab=VDD}
N 80 600 80 570 {lab=VDD}
N 80 570 80 540 {lab=VDD}
N -80 630 -80 660 {lab=Y1B}
N -80 660 -80 690 {lab=Y1B}
N -80 660 80 660 {lab=Y1B}
N 80 660 80 630 {lab=Y1B}
N -80 750 -80 765 {lab=Y1B_stack1}
N -80 765 -80 780 {lab=Y1B_stack1}
N -80 810 -80 840 {lab=VSS}
N -80 840 -80 870 {lab=VSS}
N -80 870 10 870 {lab=VSS}
N -80 720 10 720 {lab=VSS}
N 10 720 10 870 {lab=VSS}
N -120 600 -140 600 {lab=A0}
N -140 600 -140 660 {lab=A0}
N -140 660 -140 720 {lab=A0}
N -140 720 -120 720 {lab=A0}
N -520 660 -140 660 {lab=A0}
N -400 510 20 510 {lab=A1B}
N 20 510 20 600 {lab=A1B}
N 20 600 40 600 {lab=A1B}
N -400 810 -120 810 {lab=A1B}
N 220 580 200 580 {lab=Y1B}
N 200 580 200 660 {lab=Y1B}
N 200 660 200 740 {lab=Y1B}
N 200 740 220 740 {lab=Y1B}
N 260 610 260 660 {lab=Y1}
N 260 660 260 710 {lab=Y1}
N 260 580 260 550 {lab=VDD}
N 260 550 260 520 {lab=VDD}
N 260 740 260 770 {lab=VSS}
N 260 770 260 800 {lab=VSS}
N 80 660 160 660 {lab=Y1B}
N 160 660 200 660 {lab=Y1B}
N 260 660 500 660 {lab=Y1}
N -80 1040 -80 1010 {lab=VDD}
N -80 1010 -80 980 {lab=VDD}
N 80 1040 80 1010 {lab=VDD}
N 80 1010 80 980 {lab=VDD}
N -80 1070 -80 1100 {lab=Y2B}
N -80 1100 -80 1130 {lab=Y2B}
N -80 1100 80 1100 {lab=Y2B}
N 80 1100 80 1070 {lab=Y2B}
N -80 1190 -80 1205 {lab=Y2B_stack1}
N -80 1205 -80 1220 {lab=Y2B_stack1}
N -80 1250 -80 1280 {lab=VSS}
N -80 1280 -80 1310 {lab=VSS}
N -80 1310 10 1310 {lab=VSS}
N -80 1160 10 1160 {lab=VSS}
N 10 1160 10 1310 {lab=VSS}
N -120 1040 -140 1040 {lab=A0B}
N -140 1040 -140 1100 {lab=A0B}
N -140 1100 -140 1160 {lab=A0B}
N -140 1160 -120 1160 {lab=A0B}
N -480 1100 -140 1100 {lab=A0B}
N -440 950 20 950 {lab=A1}
N 20 950 20 1040 {lab=A1}
N 20 1040 40 1040 {lab=A1}
N -440 1250 -120 1250 {lab=A1}
N 220 1020 200 1020 {lab=Y2B}
N 200 1020 200 1100 {lab=Y2B}
N 200 1100 200 1180 {lab=Y2B}
N 200 1180 220 1180 {lab=Y2B}
N 260 1050 260 1100 {lab=Y2}
N 260 1100 260 1150 {lab=Y2}
N 260 1020 260 990 {lab=VDD}
N 260 990 260 960 {lab=VDD}
N 260 1180 260 1210 {lab=VSS}
N 260 1210 260 1240 {lab=VSS}
N 80 1100 160 1100 {lab=Y2B}
N 160 1100 200 1100 {lab=Y2B}
N 260 1100 500 1100 {lab=Y2}
N -80 1480 -80 1450 {lab=VDD}
N -80 1450 -80 1420 {lab=VDD}
N 80 1480 80 1450 {lab=VDD}
N 80 1450 80 1420 {lab=VDD}
N -80 1510 -80 1540 {lab=Y3B}
N -80 1540 -80 1570 {lab=Y3B}
N -80 1540 80 1540 {lab=Y3B}
N 80 1540 80 1510 {lab=Y3B}
N -80 1630 -80 1645 {lab=Y3B_stack1}
N -80 1645 -80 1660 {lab=Y3B_stack1}
N -80 1690 -80 1720 {lab=VSS}
N -80 1720 -80 1750 {lab=VSS}
N -80 1750 10 1750 {lab=VSS}
N -80 1600 10 1600 {lab=VSS}
N 10 1600 10 1750 {lab=VSS}
N -120 1480 -140 1480 {lab=A0}
N -140 1480 -140 1540 {lab=A0}
N -140 1540 -140 1600 {lab=A0}
N -140 1600 -120 1600 {lab=A0}
N -520 1540 -140 1540 {lab=A0}
N -440 1390 20 1390 {lab=A1}
N 20 1390 20 1480 {lab=A1}
N 20 1480 40 1480 {lab=A1}
N -440 1690 -120 1690 {lab=A1}
N 220 1460 200 1460 {lab=Y3B}
N 200 1460 200 1540 {lab=Y3B}
N 200 1540 200 1620 {lab=Y3B}
N 200 1620 220 1620 {lab=Y3B}
N 260 1490 260 1540 {lab=Y3}
N 260 1540 260 1590 {lab=Y3}
N 260 1460 260 1430 {lab=VDD}
N 260 1430 260 1400 {lab=VDD}
N 260 1620 260 1650 {lab=VSS}
N 260 1650 260 1680 {lab=VSS}
N 80 1540 160 1540 {lab=Y3B}
N 160 1540 200 1540 {lab=Y3B}
N 260 1540 500 1540 {lab=Y3}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -780 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -620 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -330 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -170 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 160 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 160 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 280 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 370 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 720 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 810 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 580 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 740 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1040 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1040 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1160 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1250 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1020 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1180 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1480 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1480 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1600 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1690 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1460 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1620 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -840 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} -640 -560 3 0 {name=l2 lab=VSS}
C {lab_wire.sym} -520 -460 0 0 {name=l3 lab=A0}
C {lab_wire.sym} -480 -700 0 0 {name=l4 lab=A0B}
C {lab_pin.sym} -640 -390 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} -640 -110 3 0 {name=l6 lab=VSS}
C {lab_wire.sym} -440 -10 0 0 {name=l7 lab=A1}
C {lab_wire.sym} -400 -250 0 0 {name=l8 lab=A1B}
C {lab_pin.sym} -80 100 1 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 100 1 0 {name=l10 lab=VDD}
C {lab_wire.sym} -80 325 0 0 {name=l11 lab=Y0B_stack1}
C {lab_pin.sym} 10 430 3 0 {name=l12 lab=VSS}
C {lab_pin.sym} 260 80 1 0 {name=l13 lab=VDD}
C {lab_pin.sym} 260 360 3 0 {name=l14 lab=VSS}
C {lab_wire.sym} 160 220 0 0 {name=l15 lab=Y0B}
C {lab_pin.sym} -80 540 1 0 {name=l16 lab=VDD}
C {lab_pin.sym} 80 540 1 0 {name=l17 lab=VDD}
C {lab_wire.sym} -80 765 0 0 {name=l18 lab=Y1B_stack1}
C {lab_pin.sym} 10 870 3 0 {name=l19 lab=VSS}
C {lab_pin.sym} 260 520 1 0 {name=l20 lab=VDD}
C {lab_pin.sym} 260 800 3 0 {name=l21 lab=VSS}
C {lab_wire.sym} 160 660 0 0 {name=l22 lab=Y1B}
C {lab_pin.sym} -80 980 1 0 {name=l23 lab=VDD}
C {lab_pin.sym} 80 980 1 0 {name=l24 lab=VDD}
C {lab_wire.sym} -80 1205 0 0 {name=l25 lab=Y2B_stack1}
C {lab_pin.sym} 10 1310 3 0 {name=l26 lab=VSS}
C {lab_pin.sym} 260 960 1 0 {name=l27 lab=VDD}
C {lab_pin.sym} 260 1240 3 0 {name=l28 lab=VSS}
C {lab_wire.sym} 160 1100 0 0 {name=l29 lab=Y2B}
C {lab_pin.sym} -80 1420 1 0 {name=l30 lab=VDD}
C {lab_pin.sym} 80 1420 1 0 {name=l31 lab=VDD}
C {lab_wire.sym} -80 1645 0 0 {name=l32 lab=Y3B_stack1}
C {lab_pin.sym} 10 1750 3 0 {name=l33 lab=VSS}
C {lab_pin.sym} 260 1400 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} 260 1680 3 0 {name=l35 lab=VSS}
C {lab_wire.sym} 160 1540 0 0 {name=l36 lab=Y3B}
T {complement, two NAND inputs} -900 -860 0 0 0.2 0.2 {}
T {stack of two, drives
the output inverter} 30 350 0 0 0.2 0.2 {}
T {four row driver inputs
and the row wire, 20 fF} 320 70 0 0 0.2 0.2 {}

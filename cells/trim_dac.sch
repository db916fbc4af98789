v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 3220 -200 0 0 {name=p_OUT lab=OUT}
C {opin.sym} 3220 -160 0 0 {name=p_MIR lab=MIR}
C {ipin.sym} -440 240 0 0 {name=p_T0 lab=T0}
C {ipin.sym} -440 280 0 0 {name=p_T1 lab=T1}
C {ipin.sym} -440 320 0 0 {name=p_T2 lab=T2}
C {ipin.sym} -440 360 0 0 {name=p_T3 lab=T3}
C {ipin.sym} -440 400 0 0 {name=p_T4 lab=T4}
C {ipin.sym} -440 120 0 0 {name=p_PAE lab=PAE}
C {ipin.sym} -440 520 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} -440 460 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -440 560 0 1 {name=p_VSS lab=VSS}
N -100 -30 -100 -200 {lab=OUT}
N 100 -30 100 -160 {lab=MIR}
N -100 30 -100 60 {lab=G0}
N -100 60 -50 60 {lab=G0}
N -50 60 0 60 {lab=G0}
N 0 60 100 60 {lab=G0}
N 100 60 100 30 {lab=G0}
N -100 0 0 0 {lab=VSS}
N 0 0 100 0 {lab=VSS}
N 0 0 0 -40 {lab=VSS}
N 0 -40 40 -40 {lab=VSS}
N -140 0 -160 0 {lab=T0}
N 0 60 0 90 {lab=G0}
N 0 120 80 120 {lab=VSS}
N -440 120 -40 120 {lab=PAE}
N 240 -60 240 -90 {lab=VDD}
N 240 -90 240 -110 {lab=VDD}
N 240 -110 280 -110 {lab=VDD}
N 240 60 240 90 {lab=VSS}
N 240 90 240 110 {lab=VSS}
N 240 110 280 110 {lab=VSS}
N 280 -60 300 -60 {lab=T0}
N 300 -60 300 0 {lab=T0}
N 300 0 300 60 {lab=T0}
N 300 60 280 60 {lab=T0}
N 300 0 340 0 {lab=T0}
N 240 -30 240 0 {lab=T0_N}
N 240 0 240 30 {lab=T0_N}
N 240 0 230 0 {lab=T0_N}
N 230 0 140 0 {lab=T0_N}
N -40 210 -60 210 {lab=VBN}
N 0 210 80 210 {lab=VSS}
N 0 240 0 255 {lab=S0A}
N 0 255 0 270 {lab=S0A}
N -40 300 -60 300 {lab=VBN}
N 0 300 80 300 {lab=VSS}
N 0 330 0 345 {lab=S0B}
N 0 345 0 360 {lab=S0B}
N -40 390 -60 390 {lab=VBN}
N 0 390 80 390 {lab=VSS}
N 0 420 0 435 {lab=S0C}
N 0 435 0 450 {lab=S0C}
N -40 480 -60 480 {lab=VBN}
N 0 480 80 480 {lab=VSS}
N 0 510 0 560 {lab=VSS}
N -60 210 -60 300 {lab=VBN}
N -60 300 -60 390 {lab=VBN}
N -60 390 -60 480 {lab=VBN}
N -60 480 -60 520 {lab=VBN}
N 80 120 80 210 {lab=VSS}
N 80 210 80 300 {lab=VSS}
N 80 300 80 390 {lab=VSS}
N 80 390 80 480 {lab=VSS}
N 80 480 80 560 {lab=VSS}
N 0 150 0 165 {lab=U0}
N 0 165 0 180 {lab=U0}
N -440 520 -60 520 {lab=VBN}
N 520 -30 520 -200 {lab=OUT}
N 720 -30 720 -160 {lab=MIR}
N 520 30 520 60 {lab=G1}
N 520 60 570 60 {lab=G1}
N 570 60 620 60 {lab=G1}
N 620 60 720 60 {lab=G1}
N 720 60 720 30 {lab=G1}
N 520 0 620 0 {lab=VSS}
N 620 0 720 0 {lab=VSS}
N 620 0 620 -40 {lab=VSS}
N 620 -40 660 -40 {lab=VSS}
N 480 0 460 0 {lab=T1}
N 620 60 620 90 {lab=G1}
N 620 120 700 120 {lab=VSS}
N 580 120 560 120 {lab=PAE}
N 860 -60 860 -90 {lab=VDD}
N 860 -90 860 -110 {lab=VDD}
N 860 -110 900 -110 {lab=VDD}
N 860 60 860 90 {lab=VSS}
N 860 90 860 110 {lab=VSS}
N 860 110 900 110 {lab=VSS}
N 900 -60 920 -60 {lab=T1}
N 920 -60 920 0 {lab=T1}
N 920 0 920 60 {lab=T1}
N 920 60 900 60 {lab=T1}
N 920 0 960 0 {lab=T1}
N 860 -30 860 0 {lab=T1_N}
N 860 0 860 30 {lab=T1_N}
N 860 0 850 0 {lab=T1_N}
N 850 0 760 0 {lab=T1_N}
N 580 210 560 210 {lab=VBN}
N 620 210 700 210 {lab=VSS}
N 620 240 620 255 {lab=S1A}
N 620 255 620 270 {lab=S1A}
N 580 300 560 300 {lab=VBN}
N 620 300 700 300 {lab=VSS}
N 620 330 620 345 {lab=S1B}
N 620 345 620 360 {lab=S1B}
N 580 390 560 390 {lab=VBN}
N 620 390 700 390 {lab=VSS}
N 620 420 620 435 {lab=S1C}
N 620 435 620 450 {lab=S1C}
N 580 480 560 480 {lab=VBN}
N 620 480 700 480 {lab=VSS}
N 620 510 620 560 {lab=VSS}
N 560 210 560 300 {lab=VBN}
N 560 300 560 390 {lab=VBN}
N 560 390 560 480 {lab=VBN}
N 560 480 560 520 {lab=VBN}
N 700 120 700 210 {lab=VSS}
N 700 210 700 300 {lab=VSS}
N 700 300 700 390 {lab=VSS}
N 700 390 700 480 {lab=VSS}
N 700 480 700 560 {lab=VSS}
N 620 150 620 165 {lab=U1}
N 620 165 620 180 {lab=U1}
N 1140 -30 1140 -200 {lab=OUT}
N 1340 -30 1340 -160 {lab=MIR}
N 1140 30 1140 60 {lab=G2}
N 1140 60 1190 60 {lab=G2}
N 1190 60 1240 60 {lab=G2}
N 1240 60 1340 60 {lab=G2}
N 1340 60 1340 30 {lab=G2}
N 1140 0 1240 0 {lab=VSS}
N 1240 0 1340 0 {lab=VSS}
N 1240 0 1240 -40 {lab=VSS}
N 1240 -40 1280 -40 {lab=VSS}
N 1100 0 1080 0 {lab=T2}
N 1240 60 1240 90 {lab=G2}
N 1240 120 1320 120 {lab=VSS}
N 1200 120 1180 120 {lab=PAE}
N 1480 -60 1480 -90 {lab=VDD}
N 1480 -90 1480 -110 {lab=VDD}
N 1480 -110 1520 -110 {lab=VDD}
N 1480 60 1480 90 {lab=VSS}
N 1480 90 1480 110 {lab=VSS}
N 1480 110 1520 110 {lab=VSS}
N 1520 -60 1540 -60 {lab=T2}
N 1540 -60 1540 0 {lab=T2}
N 1540 0 1540 60 {lab=T2}
N 1540 60 1520 60 {lab=T2}
N 1540 0 1580 0 {lab=T2}
N 1480 -30 1480 0 {lab=T2_N}
N 1480 0 1480 30 {lab=T2_N}
N 1480 0 1470 0 {lab=T2_N}
N 1470 0 1380 0 {lab=T2_N}
N 1200 210 1180 210 {lab=VBN}
N 1240 210 1320 210 {lab=VSS}
N 1240 240 1240 255 {lab=S2A}
N 1240 255 1240 270 {lab=S2A}
N 1200 300 1180 300 {lab=VBN}
N 1240 300 1320 300 {lab=VSS}
N 1240 330 1240 345 {lab=S2B}
N 1240 345 1240 360 {lab=S2B}
N 1200 390 1180 390 {lab=VBN}
N 1240 390 1320 390 {lab=VSS}
N 1240 420 1240 435 {lab=S2C}
N 1240 435 1240 450 {lab=S2C}
N 1200 480 1180 480 {lab=VBN}
N 1240 480 1320 480 {lab=VSS}
N 1240 510 1240 560 {lab=VSS}
N 1180 210 1180 300 {lab=VBN}
N 1180 300 1180 390 {lab=VBN}
N 1180 390 1180 480 {lab=VBN}
N 1180 480 1180 520 {lab=VBN}
N 1320 120 1320 210 {lab=VSS}
N 1320 210 1320 300 {lab=VSS}
N 1320 300 1320 390 {lab=VSS}
N 1320 390 1320 480 {lab=VSS}
N 1320 480 1320 560 {lab=VSS}
N 1240 150 1240 165 {lab=U2}
N 1240 165 1240 180 {lab=U2}
N 1760 -30 1760 -200 {lab=OUT}
N 1960 -30 1960 -160 {lab=MIR}
N 1760 30 1760 60 {lab=G3}
N 1760 60 1810 60 {lab=G3}
N 1810 60 1860 60 {lab=G3}
N 1860 60 1960 60 {lab=G3}
N 1960 60 1960 30 {lab=G3}
N 1760 0 1860 0 {lab=VSS}
N 1860 0 1960 0 {lab=VSS}
N 1860 0 1860 -40 {lab=VSS}
N 1860 -40 1900 -40 {lab=VSS}
N 1720 0 1700 0 {lab=T3}
N 1860 60 1860 90 {lab=G3}
N 1860 120 1940 120 {lab=VSS}
N 1820 120 1800 120 {lab=PAE}
N 2100 -60 2100 -90 {lab=VDD}
N 2100 -90 2100 -110 {lab=VDD}
N 2100 -110 2140 -110 {lab=VDD}
N 2100 60 2100 90 {lab=VSS}
N 2100 90 2100 110 {lab=VSS}
N 2100 110 2140 110 {lab=VSS}
N 2140 -60 2160 -60 {lab=T3}
N 2160 -60 2160 0 {lab=T3}
N 2160 0 2160 60 {lab=T3}
N 2160 60 2140 60 {lab=T3}
N 2160 0 2200 0 {lab=T3}
N 2100 -30 2100 0 {lab=T3_N}
N 2100 0 2100 30 {lab=T3_N}
N 2100 0 2090 0 {lab=T3_N}
N 2090 0 2000 0 {lab=T3_N}
N 1820 210 1800 210 {lab=VBN}
N 1860 210 1940 210 {lab=VSS}
N 1860 240 1860 255 {lab=S3A}
N 1860 255 1860 270 {lab=S3A}
N 1820 300 1800 300 {lab=VBN}
N 1860 300 1940 300 {lab=VSS}
N 1860 330 1860 345 {lab=S3B}
N 1860 345 1860 360 {lab=S3B}
N 1820 390 1800 390 {lab=VBN}
N 1860 390 1940 390 {lab=VSS}
N 1860 420 1860 435 {lab=S3C}
N 1860 435 1860 450 {lab=S3C}
N 1820 480 1800 480 {lab=VBN}
N 1860 480 1940 480 {lab=VSS}
N 1860 510 1860 560 {lab=VSS}
N 1800 210 1800 300 {lab=VBN}
N 1800 300 1800 390 {lab=VBN}
N 1800 390 1800 480 {lab=VBN}
N 1800 480 1800 520 {lab=VBN}
N 1940 120 1940 210 {lab=VSS}
N 1940 210 1940 300 {lab=VSS}
N 1940 300 1940 390 {lab=VSS}
N 1940 390 1940 480 {lab=VSS}
N 1940 480 1940 560 {lab=VSS}
N 1860 150 1860 165 {lab=U3}
N 1860 165 1860 180 {lab=U3}
N 2380 -30 2380 -200 {lab=OUT}
N 2580 -30 2580 -160 {lab=MIR}
N 2380 30 2380 60 {lab=G4}
N 2380 60 2430 60 {lab=G4}
N 2430 60 2480 60 {lab=G4}
N 2480 60 2580 60 {lab=G4}
N 2580 60 2580 30 {lab=G4}
N 2380 0 2480 0 {lab=VSS}
N 2480 0 2580 0 {lab=VSS}
N 2480 0 2480 -40 {lab=VSS}
N 2480 -40 2520 -40 {lab=VSS}
N 2340 0 2320 0 {lab=T4}
N 2480 60 2480 90 {lab=G4}
N 2480 120 2560 120 {lab=VSS}
N 2440 120 2420 120 {lab=PAE}
N 2720 -60 2720 -90 {lab=VDD}
N 2720 -90 2720 -110 {lab=VDD}
N 2720 -110 2760 -110 {lab=VDD}
N 2720 60 2720 90 {lab=VSS}
N 2720 90 2720 110 {lab=VSS}
N 2720 110 2760 110 {lab=VSS}
N 2760 -60 2780 -60 {lab=T4}
N 2780 -60 2780 0 {lab=T4}
N 2780 0 2780 60 {lab=T4}
N 2780 60 2760 60 {lab=T4}
N 2780 0 2820 0 {lab=T4}
N 2720 -30 2720 0 {lab=T4_N}
N 2720 0 2720 30 {lab=T4_N}
N 2720 0 2710 0 {lab=T4_N}
N 2710 0 2620 0 {lab=T4_N}
N 2440 210 2420 210 {lab=VBN}
N 2480 210 2560 210 {lab=VSS}
N 2480 240 2480 255 {lab=S4A}
N 2480 255 2480 270 {lab=S4A}
N 2440 300 2420 300 {lab=VBN}
N 2480 300 2560 300 {lab=VSS}
N 2480 330 2480 345 {lab=S4B}
N 2480 345 2480 360 {lab=S4B}
N 2440 390 2420 390 {lab=VBN}
N 2480 390 2560 390 {lab=VSS}
N 2480 420 2480 435 {lab=S4C}
N 2480 435 2480 450 {lab=S4C}
N 2440 480 2420 480 {lab=VBN}
N 2480 480 2560 480 {lab=VSS}
N 2480 510 2480 560 {lab=VSS}
N 2420 210 2420 300 {lab=VBN}
N 2420 300 2420 390 {lab=VBN}
N 2420 390 2420 480 {lab=VBN}
N 2420 480 2420 520 {lab=VBN}
N 2560 120 2560 210 {lab=VSS}
N 2560 210 2560 300 {lab=VSS}
N 2560 300 2560 390 {lab=VSS}
N 2560 390 2560 480 {lab=VSS}
N 2560 480 2560 560 {lab=VSS}
N 2480 150 2480 165 {lab=U4}
N 2480 165 2480 180 {lab=U4}
N 3020 90 3020 -160 {lab=MIR}
N 2980 120 2960 120 {lab=VDD}
N 3020 120 3100 120 {lab=VSS}
N 2980 210 2960 210 {lab=VBN}
N 3020 210 3100 210 {lab=VSS}
N 3020 240 3020 255 {lab=S5A}
N 3020 255 3020 270 {lab=S5A}
N 2980 300 2960 300 {lab=VBN}
N 3020 300 3100 300 {lab=VSS}
N 3020 330 3020 345 {lab=S5B}
N 3020 345 3020 360 {lab=S5B}
N 2980 390 2960 390 {lab=VBN}
N 3020 390 3100 390 {lab=VSS}
N 3020 420 3020 435 {lab=S5C}
N 3020 435 3020 450 {lab=S5C}
N 2980 480 2960 480 {lab=VBN}
N 3020 480 3100 480 {lab=VSS}
N 3020 510 3020 560 {lab=VSS}
N 2960 210 2960 300 {lab=VBN}
N 2960 300 2960 390 {lab=VBN}
N 2960 390 2960 480 {lab=VBN}
N 2960 480 2960 520 {lab=VBN}
N 3100 120 3100 210 {lab=VSS}
N 3100 210 3100 300 {lab=VSS}
N 3100 300 3100 390 {lab=VSS}
N 3100 390 3100 480 {lab=VSS}
N 3100 480 3100 560 {lab=VSS}
N 3020 150 3020 165 {lab=U5}
N 3020 165 3020 180 {lab=U5}
N -100 -200 520 -200 {lab=OUT}
N 520 -200 1140 -200 {lab=OUT}
N 1140 -200 1760 -200 {lab=OUT}
N 1760 -200 2380 -200 {lab=OUT}
N 2380 -200 3220 -200 {lab=OUT}
N 100 -160 720 -160 {lab=MIR}
N 720 -160 1340 -160 {lab=MIR}
N 1340 -160 1960 -160 {lab=MIR}
N 1960 -160 2580 -160 {lab=MIR}
N 2580 -160 3020 -160 {lab=MIR}
N 3020 -160 3220 -160 {lab=MIR}
N -440 560 0 560 {lab=VSS}
N 0 560 80 560 {lab=VSS}
N 80 560 620 560 {lab=VSS}
N 620 560 700 560 {lab=VSS}
N 700 560 1240 560 {lab=VSS}
N 1240 560 1320 560 {lab=VSS}
N 1320 560 1860 560 {lab=VSS}
N 1860 560 1940 560 {lab=VSS}
N 1940 560 2480 560 {lab=VSS}
N 2480 560 2560 560 {lab=VSS}
N 2560 560 3020 560 {lab=VSS}
N 3020 560 3100 560 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 210 0 0 {name=MU0A l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=MU0B l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 390 0 0 {name=MU0C l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 480 0 0 {name=MU0D l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MW0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 1 {name=MR0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 1 {name=MI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 1 {name=MJ0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 210 0 0 {name=MU1A l=2u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MU1B l=2u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 390 0 0 {name=MU1C l=2u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MU1D l=2u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MW1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 1 {name=MR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -60 0 1 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 1 {name=MJ1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 210 0 0 {name=MU2A l=2u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 300 0 0 {name=MU2B l=2u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 390 0 0 {name=MU2C l=2u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 480 0 0 {name=MU2D l=2u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 120 0 0 {name=MW2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 1 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 1 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 1 {name=MJ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 210 0 0 {name=MU3A l=2u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 300 0 0 {name=MU3B l=2u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 390 0 0 {name=MU3C l=2u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 480 0 0 {name=MU3D l=2u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 120 0 0 {name=MW3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 1 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -60 0 1 {name=MI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 60 0 1 {name=MJ3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 210 0 0 {name=MU4A l=2u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 300 0 0 {name=MU4B l=2u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 390 0 0 {name=MU4C l=2u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 480 0 0 {name=MU4D l=2u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 120 0 0 {name=MW4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 1 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -60 0 1 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 60 0 1 {name=MJ4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 210 0 0 {name=MU5A l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MU5B l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 390 0 0 {name=MU5C l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 480 0 0 {name=MU5D l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 0 {name=MR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -50 60 0 0 {name=l1 lab=G0}
C {lab_pin.sym} 40 -40 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -160 0 0 0 {name=l3 lab=T0}
C {lab_pin.sym} 280 -110 2 0 {name=l4 lab=VDD}
C {lab_pin.sym} 280 110 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l6 lab=T0}
C {lab_wire.sym} 230 0 0 0 {name=l7 lab=T0_N}
C {lab_wire.sym} 0 255 0 0 {name=l8 lab=S0A}
C {lab_wire.sym} 0 345 0 0 {name=l9 lab=S0B}
C {lab_wire.sym} 0 435 0 0 {name=l10 lab=S0C}
C {lab_wire.sym} 0 165 0 0 {name=l11 lab=U0}
C {lab_wire.sym} 570 60 0 0 {name=l12 lab=G1}
C {lab_pin.sym} 660 -40 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=T1}
C {lab_pin.sym} 560 120 0 0 {name=l15 lab=PAE}
C {lab_pin.sym} 900 -110 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 900 110 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 960 0 2 0 {name=l18 lab=T1}
C {lab_wire.sym} 850 0 0 0 {name=l19 lab=T1_N}
C {lab_wire.sym} 620 255 0 0 {name=l20 lab=S1A}
C {lab_wire.sym} 620 345 0 0 {name=l21 lab=S1B}
C {lab_wire.sym} 620 435 0 0 {name=l22 lab=S1C}
C {lab_wire.sym} 620 165 0 0 {name=l23 lab=U1}
C {lab_pin.sym} 560 520 0 0 {name=l24 lab=VBN}
C {lab_wire.sym} 1190 60 0 0 {name=l25 lab=G2}
C {lab_pin.sym} 1280 -40 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l27 lab=T2}
C {lab_pin.sym} 1180 120 0 0 {name=l28 lab=PAE}
C {lab_pin.sym} 1520 -110 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1520 110 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1580 0 2 0 {name=l31 lab=T2}
C {lab_wire.sym} 1470 0 0 0 {name=l32 lab=T2_N}
C {lab_wire.sym} 1240 255 0 0 {name=l33 lab=S2A}
C {lab_wire.sym} 1240 345 0 0 {name=l34 lab=S2B}
C {lab_wire.sym} 1240 435 0 0 {name=l35 lab=S2C}
C {lab_wire.sym} 1240 165 0 0 {name=l36 lab=U2}
C {lab_pin.sym} 1180 520 0 0 {name=l37 lab=VBN}
C {lab_wire.sym} 1810 60 0 0 {name=l38 lab=G3}
C {lab_pin.sym} 1900 -40 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l40 lab=T3}
C {lab_pin.sym} 1800 120 0 0 {name=l41 lab=PAE}
C {lab_pin.sym} 2140 -110 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 2140 110 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2200 0 2 0 {name=l44 lab=T3}
C {lab_wire.sym} 2090 0 0 0 {name=l45 lab=T3_N}
C {lab_wire.sym} 1860 255 0 0 {name=l46 lab=S3A}
C {lab_wire.sym} 1860 345 0 0 {name=l47 lab=S3B}
C {lab_wire.sym} 1860 435 0 0 {name=l48 lab=S3C}
C {lab_wire.sym} 1860 165 0 0 {name=l49 lab=U3}
C {lab_pin.sym} 1800 520 0 0 {name=l50 lab=VBN}
C {lab_wire.sym} 2430 60 0 0 {name=l51 lab=G4}
C {lab_pin.sym} 2520 -40 2 0 {name=l52 lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l53 lab=T4}
C {lab_pin.sym} 2420 120 0 0 {name=l54 lab=PAE}
C {lab_pin.sym} 2760 -110 2 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2760 110 2 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2820 0 2 0 {name=l57 lab=T4}
C {lab_wire.sym} 2710 0 0 0 {name=l58 lab=T4_N}
C {lab_wire.sym} 2480 255 0 0 {name=l59 lab=S4A}
C {lab_wire.sym} 2480 345 0 0 {name=l60 lab=S4B}
C {lab_wire.sym} 2480 435 0 0 {name=l61 lab=S4C}
C {lab_wire.sym} 2480 165 0 0 {name=l62 lab=U4}
C {lab_pin.sym} 2420 520 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 2960 120 0 0 {name=l64 lab=VDD}
C {lab_wire.sym} 3020 255 0 0 {name=l65 lab=S5A}
C {lab_wire.sym} 3020 345 0 0 {name=l66 lab=S5B}
C {lab_wire.sym} 3020 435 0 0 {name=l67 lab=S5C}
C {lab_wire.sym} 3020 165 0 0 {name=l68 lab=U5}
C {lab_pin.sym} 2960 520 0 0 {name=l69 lab=VBN}
T {bit 0} -100 -250 0 0 0.2 0.2 {}
T {bit 1} 520 -250 0 0 0.2 0.2 {}
T {bit 2} 1140 -250 0 0 0.2 0.2 {}
T {bit 3} 1760 -250 0 0 0.2 0.2 {}
T {bit 4} 2380 -250 0 0 0.2 0.2 {}
T {static steering, the code
changes only between reads} -330 -80 0 0 0.2 0.2 {}
T {off with the tail between reads,
above the slices as in the tail} 100 130 0 0 0.2 0.2 {}
T {a unit is four 0.2 um by 2 um slices
in series, the tail's length,
1.6 um2 for 2.5% sigma} 100 220 0 0 0.2 0.2 {}
T {fixed unit on MIR, always on, so that
MIR and OUT rest near their read level
between reads however long the clock stops} 3120 110 0 0 0.2 0.2 {}
T {bit 5} 2960 -250 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1140 60 0 0 {name=p_OUT lab=OUT}
C {ipin.sym} -1140 -200 0 0 {name=p_MIR lab=MIR}
C {ipin.sym} -1140 120 0 0 {name=p_SAE lab=SAE}
C {ipin.sym} -1140 -70 0 0 {name=p_PRE_N lab=PRE_N}
C {ipin.sym} -1140 -130 0 0 {name=p_VPRE lab=VPRE}
C {opin.sym} 1720 -250 0 0 {name=p_DOUT lab=DOUT}
C {iopin.sym} -1140 -460 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -1140 240 0 1 {name=p_VSS lab=VSS}
N -1140 60 -1000 60 {lab=OUT}
N -1000 0 -880 0 {lab=INP}
N -880 -40 -880 0 {lab=INP}
N -880 -70 -820 -70 {lab=VDD}
N -1140 -70 -920 -70 {lab=PRE_N}
N -1140 -130 -880 -130 {lab=VPRE}
N -880 -130 -880 -100 {lab=VPRE}
N -1140 -200 -1000 -200 {lab=MIR}
N -1000 -260 -880 -260 {lab=INN}
N -880 -300 -880 -260 {lab=INN}
N -880 -330 -820 -330 {lab=VDD}
N -920 -330 -960 -330 {lab=PRE_N}
N -880 -360 -880 -390 {lab=VPRE}
N -880 -390 -920 -390 {lab=VPRE}
N -880 0 -600 0 {lab=INP}
N -600 0 -180 0 {lab=INP}
N -880 -260 -780 -260 {lab=INN}
N -460 -330 -460 -360 {lab=VDD}
N -460 -360 -460 -460 {lab=VDD}
N -340 -330 -340 -360 {lab=VDD}
N -340 -360 -340 -460 {lab=VDD}
N -140 -330 -140 -360 {lab=VDD}
N -140 -360 -140 -460 {lab=VDD}
N 140 -330 140 -360 {lab=VDD}
N 140 -360 140 -460 {lab=VDD}
N 340 -330 340 -360 {lab=VDD}
N 340 -360 340 -460 {lab=VDD}
N 460 -330 460 -360 {lab=VDD}
N 460 -360 460 -460 {lab=VDD}
N -420 -330 -400 -330 {lab=SAE}
N -400 -330 -380 -330 {lab=SAE}
N -400 -330 -400 -290 {lab=SAE}
N 380 -330 400 -330 {lab=SAE}
N 400 -330 420 -330 {lab=SAE}
N 400 -330 400 -290 {lab=SAE}
N -140 -300 -140 -250 {lab=A}
N -140 -250 -140 -215 {lab=A}
N -140 -215 -140 -200 {lab=A}
N 140 -300 140 -230 {lab=B}
N 140 -230 140 -215 {lab=B}
N 140 -215 140 -200 {lab=B}
N -100 -330 -80 -330 {lab=B}
N -80 -330 -80 -230 {lab=B}
N -80 -230 -80 -170 {lab=B}
N -80 -170 -100 -170 {lab=B}
N 100 -330 80 -330 {lab=A}
N 80 -330 80 -250 {lab=A}
N 80 -250 80 -170 {lab=A}
N 80 -170 100 -170 {lab=A}
N -340 -300 -340 -250 {lab=A}
N -340 -250 -140 -250 {lab=A}
N -140 -250 80 -250 {lab=A}
N 340 -300 340 -230 {lab=B}
N 340 -230 140 -230 {lab=B}
N 140 -230 -80 -230 {lab=B}
N -140 -170 -200 -170 {lab=VSS}
N 140 -170 200 -170 {lab=VSS}
N -140 -140 -140 -90 {lab=X}
N -140 -90 -140 -30 {lab=X}
N 140 -140 140 -90 {lab=Y}
N 140 -90 140 -30 {lab=Y}
N -460 -300 -460 -90 {lab=X}
N -460 -90 -300 -90 {lab=X}
N -300 -90 -140 -90 {lab=X}
N 460 -300 460 -90 {lab=Y}
N 460 -90 320 -90 {lab=Y}
N 320 -90 140 -90 {lab=Y}
N -140 0 -80 0 {lab=VSS}
N 140 0 80 0 {lab=VSS}
N 180 0 220 0 {lab=INN}
N -140 30 -140 60 {lab=FOOT}
N -140 60 0 60 {lab=FOOT}
N 0 60 70 60 {lab=FOOT}
N 70 60 140 60 {lab=FOOT}
N 140 60 140 30 {lab=FOOT}
N 0 60 0 90 {lab=FOOT}
N 0 120 0 150 {lab=VSS}
N 0 150 0 240 {lab=VSS}
N -1140 120 -40 120 {lab=SAE}
N 720 -310 720 -340 {lab=VDD}
N 720 -340 720 -460 {lab=VDD}
N 720 -190 720 -160 {lab=VSS}
N 720 -160 720 -130 {lab=VSS}
N 680 -310 660 -310 {lab=A}
N 660 -310 660 -250 {lab=A}
N 660 -250 660 -190 {lab=A}
N 660 -190 680 -190 {lab=A}
N 720 -280 720 -250 {lab=SET}
N 720 -250 720 -220 {lab=SET}
N 660 -250 620 -250 {lab=A}
N 720 50 720 20 {lab=VDD}
N 720 20 720 -90 {lab=VDD}
N 720 170 720 200 {lab=VSS}
N 720 200 720 240 {lab=VSS}
N 680 50 660 50 {lab=B}
N 660 50 660 110 {lab=B}
N 660 110 660 170 {lab=B}
N 660 170 680 170 {lab=B}
N 720 80 720 110 {lab=RESET}
N 720 110 720 140 {lab=RESET}
N 660 110 620 110 {lab=B}
N 1000 -400 1000 -430 {lab=VDD}
N 1000 -430 1000 -460 {lab=VDD}
N 1000 -370 1000 -355 {lab=HOLD_P}
N 1000 -355 1000 -340 {lab=HOLD_P}
N 1000 -310 1060 -310 {lab=VDD}
N 1000 -280 1000 -250 {lab=HOLD_N}
N 1000 -250 1000 -220 {lab=HOLD_N}
N 1000 -250 1180 -250 {lab=HOLD_N}
N 1180 -250 1180 -220 {lab=HOLD_N}
N 1000 -190 1000 -160 {lab=VSS}
N 1000 -160 1000 -130 {lab=VSS}
N 1180 -190 1180 -160 {lab=VSS}
N 1180 -160 1180 -130 {lab=VSS}
N 960 -310 940 -310 {lab=SET}
N 940 -310 940 -250 {lab=SET}
N 940 -250 940 -190 {lab=SET}
N 940 -190 960 -190 {lab=SET}
N 720 -250 800 -250 {lab=SET}
N 800 -250 940 -250 {lab=SET}
N 960 -400 920 -400 {lab=HOLD}
N 1220 -190 1260 -190 {lab=HOLD}
N 1000 -40 1000 -70 {lab=VDD}
N 1000 -70 1000 -90 {lab=VDD}
N 1000 -10 1000 5 {lab=HOLD_Q}
N 1000 5 1000 20 {lab=HOLD_Q}
N 1000 50 1060 50 {lab=VDD}
N 1000 80 1000 110 {lab=HOLD}
N 1000 110 1000 140 {lab=HOLD}
N 1000 110 1180 110 {lab=HOLD}
N 1180 110 1180 140 {lab=HOLD}
N 1000 170 1000 200 {lab=VSS}
N 1000 200 1000 240 {lab=VSS}
N 1180 170 1180 200 {lab=VSS}
N 1180 200 1180 240 {lab=VSS}
N 960 50 940 50 {lab=RESET}
N 940 50 940 110 {lab=RESET}
N 940 110 940 170 {lab=RESET}
N 940 170 960 170 {lab=RESET}
N 720 110 800 110 {lab=RESET}
N 800 110 940 110 {lab=RESET}
N 960 -40 920 -40 {lab=HOLD_N}
N 1220 170 1260 170 {lab=HOLD_N}
N 1440 -310 1440 -340 {lab=VDD}
N 1440 -340 1440 -460 {lab=VDD}
N 1440 -190 1440 -160 {lab=VSS}
N 1440 -160 1440 -130 {lab=VSS}
N 1400 -310 1380 -310 {lab=HOLD_N}
N 1380 -310 1380 -250 {lab=HOLD_N}
N 1380 -250 1380 -190 {lab=HOLD_N}
N 1380 -190 1400 -190 {lab=HOLD_N}
N 1440 -280 1440 -250 {lab=DOUT}
N 1440 -250 1440 -220 {lab=DOUT}
N 1180 -250 1300 -250 {lab=HOLD_N}
N 1300 -250 1380 -250 {lab=HOLD_N}
N 1440 -250 1720 -250 {lab=DOUT}
N 1180 110 1300 110 {lab=HOLD}
N -1140 -460 -460 -460 {lab=VDD}
N -460 -460 -340 -460 {lab=VDD}
N -340 -460 -140 -460 {lab=VDD}
N -140 -460 140 -460 {lab=VDD}
N 140 -460 340 -460 {lab=VDD}
N 340 -460 460 -460 {lab=VDD}
N 460 -460 720 -460 {lab=VDD}
N 720 -460 1000 -460 {lab=VDD}
N 1000 -460 1440 -460 {lab=VDD}
N -1140 240 0 240 {lab=VSS}
N 0 240 720 240 {lab=VSS}
N 720 240 1000 240 {lab=VSS}
N 1000 240 1180 240 {lab=VSS}
N 720 -130 1000 -130 {lab=VSS}
N 1000 -130 1180 -130 {lab=VSS}
N 1180 -130 1440 -130 {lab=VSS}
N 1440 -130 1500 -130 {lab=VSS}
N 720 -90 1000 -90 {lab=VDD}
N 1000 -90 1060 -90 {lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -1000 30 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1000 -230 0 0 {name=C2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -70 0 0 {name=M22 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -330 0 0 {name=M23 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=M1 l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 1 {name=M2 l=0.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -170 0 1 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -170 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -330 0 1 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -330 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -330 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -330 0 1 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -330 0 1 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -330 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -310 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -190 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 50 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 170 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -310 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -190 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -190 0 1 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 50 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -40 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 170 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 170 0 1 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -310 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -190 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -70 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -820 -330 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} -960 -330 0 0 {name=l3 lab=PRE_N}
C {lab_pin.sym} -920 -390 0 0 {name=l4 lab=VPRE}
C {lab_wire.sym} -600 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} -780 -260 2 0 {name=l6 lab=INN}
C {lab_pin.sym} -400 -290 0 0 {name=l7 lab=SAE}
C {lab_pin.sym} 400 -290 2 0 {name=l8 lab=SAE}
C {lab_wire.sym} -140 -215 0 0 {name=l9 lab=A}
C {lab_wire.sym} 140 -215 0 0 {name=l10 lab=B}
C {lab_pin.sym} -200 -170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 200 -170 2 0 {name=l12 lab=VSS}
C {lab_wire.sym} -300 -90 0 0 {name=l13 lab=X}
C {lab_wire.sym} 320 -90 0 0 {name=l14 lab=Y}
C {lab_pin.sym} -80 0 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 220 0 2 0 {name=l17 lab=INN}
C {lab_wire.sym} 70 60 0 0 {name=l18 lab=FOOT}
C {lab_pin.sym} 620 -250 0 0 {name=l19 lab=A}
C {lab_pin.sym} 620 110 0 0 {name=l20 lab=B}
C {lab_wire.sym} 1000 -355 0 0 {name=l21 lab=HOLD_P}
C {lab_pin.sym} 1060 -310 2 0 {name=l22 lab=VDD}
C {lab_wire.sym} 800 -250 0 0 {name=l23 lab=SET}
C {lab_pin.sym} 920 -400 0 0 {name=l24 lab=HOLD}
C {lab_pin.sym} 1260 -190 2 0 {name=l25 lab=HOLD}
C {lab_wire.sym} 1000 5 0 0 {name=l26 lab=HOLD_Q}
C {lab_pin.sym} 1060 50 2 0 {name=l27 lab=VDD}
C {lab_wire.sym} 800 110 0 0 {name=l28 lab=RESET}
C {lab_pin.sym} 920 -40 0 0 {name=l29 lab=HOLD_N}
C {lab_pin.sym} 1260 170 2 0 {name=l30 lab=HOLD_N}
C {lab_wire.sym} 1300 -250 0 0 {name=l31 lab=HOLD_N}
C {lab_pin.sym} 1300 110 2 0 {name=l32 lab=HOLD}
C {lab_pin.sym} 1500 -130 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1060 -90 2 0 {name=l34 lab=VDD}
T {6 fF coupling: the inputs sit near VPRE
whatever the output's level, which is
near the NMOS threshold at ss} -860 15 0 0 0.2 0.2 {}
T {inputs reset with the pre-amplifier,
weak, so that they let go gradually
as OUT and MIR settle} -760 -110 0 0 0.2 0.2 {}
T {all four nodes preset to VDD while SAE is low,
so no decision is remembered} -420 -520 0 0 0.2 0.2 {}
T {inverter pair} -38 -300 0 0 0.2 0.2 {}
T {14 mV sigma, over
a gain of 8 at SAE} -330 20 0 0 0.2 0.2 {}
T {A and B each drive one inverter,
so the hold latch's state never
loads them unequally} 460 -60 0 0 0.2 0.2 {}
T {hold latch, two NOR gates} 940 -520 0 0 0.2 0.2 {}
T {drives 10 fF} 1520 -280 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -640 100 0 0 {name=p_BL lab=BL}
C {ipin.sym} -640 460 0 0 {name=p_BLB lab=BLB}
C {opin.sym} 560 -250 0 0 {name=p_OUT lab=OUT}
C {opin.sym} 560 40 0 0 {name=p_MIR lab=MIR}
C {ipin.sym} -640 220 0 0 {name=p_PAE lab=PAE}
C {ipin.sym} -640 -320 0 0 {name=p_PRE_N lab=PRE_N}
C {ipin.sym} -640 320 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} -640 -560 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -640 400 0 1 {name=p_VSS lab=VSS}
N -120 -480 -120 -510 {lab=VDD}
N -120 -510 -120 -560 {lab=VDD}
N 120 -480 120 -510 {lab=VDD}
N 120 -510 120 -560 {lab=VDD}
N -640 -560 -400 -560 {lab=VDD}
N -400 -560 -120 -560 {lab=VDD}
N -120 -560 120 -560 {lab=VDD}
N -80 -480 -40 -480 {lab=MIR}
N -40 -480 80 -480 {lab=MIR}
N -120 -450 -120 -440 {lab=MIR}
N -120 -440 -40 -440 {lab=MIR}
N -40 -440 -40 -480 {lab=MIR}
N -120 -440 -120 -360 {lab=MIR}
N -120 -360 -30 -360 {lab=MIR}
N 30 -360 120 -360 {lab=OUT}
N -120 -360 -120 -140 {lab=MIR}
N -120 -140 -30 -140 {lab=MIR}
N 30 -140 120 -140 {lab=OUT}
N 120 -450 120 -360 {lab=OUT}
N 120 -360 120 -250 {lab=OUT}
N 120 -250 120 -140 {lab=OUT}
N 120 -250 560 -250 {lab=OUT}
N 0 -400 0 -410 {lab=PRE}
N 0 -410 -40 -410 {lab=PRE}
N 0 -180 0 -190 {lab=PRE_N}
N 0 -190 -40 -190 {lab=PRE_N}
N 0 -360 0 -340 {lab=VSS}
N 0 -340 -50 -340 {lab=VSS}
N 0 -140 0 -120 {lab=VDD}
N 0 -120 -50 -120 {lab=VDD}
N 120 -140 120 70 {lab=OUT}
N -120 -140 -120 40 {lab=MIR}
N -120 40 -120 70 {lab=MIR}
N -120 40 560 40 {lab=MIR}
N -120 100 -60 100 {lab=VSS}
N 120 100 60 100 {lab=VSS}
N -640 100 -160 100 {lab=BL}
N -640 460 240 460 {lab=BLB}
N 240 460 240 100 {lab=BLB}
N 240 100 160 100 {lab=BLB}
N -120 130 -120 160 {lab=TAIL}
N -120 160 -60 160 {lab=TAIL}
N -60 160 0 160 {lab=TAIL}
N 0 160 120 160 {lab=TAIL}
N 120 160 120 130 {lab=TAIL}
N 0 160 0 190 {lab=TAIL}
N 0 250 0 270 {lab=FOOT}
N 0 270 0 290 {lab=FOOT}
N 0 320 0 350 {lab=VSS}
N 0 350 0 400 {lab=VSS}
N 0 220 100 220 {lab=VSS}
N 100 220 100 400 {lab=VSS}
N -640 400 0 400 {lab=VSS}
N 0 400 100 400 {lab=VSS}
N -640 220 -40 220 {lab=PAE}
N -640 320 -40 320 {lab=VBN}
N -400 -380 -400 -410 {lab=VDD}
N -400 -410 -400 -560 {lab=VDD}
N -440 -380 -460 -380 {lab=PRE_N}
N -460 -380 -460 -320 {lab=PRE_N}
N -460 -320 -460 -260 {lab=PRE_N}
N -460 -260 -440 -260 {lab=PRE_N}
N -640 -320 -460 -320 {lab=PRE_N}
N -400 -350 -400 -320 {lab=PRE}
N -400 -320 -400 -290 {lab=PRE}
N -400 -320 -280 -320 {lab=PRE}
N -400 -260 -400 -230 {lab=VSS}
N -400 -230 -400 -190 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 100 0 0 {name=M1 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 1 {name=M2 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -480 0 1 {name=M3 l=0.25u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=M4 l=0.25u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 320 0 0 {name=M5 l=2u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 1 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 3 1 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -380 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -260 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -410 0 0 {name=l1 lab=PRE}
C {lab_pin.sym} -40 -190 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} -50 -340 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -50 -120 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -60 100 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 60 100 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} -60 160 0 0 {name=l7 lab=TAIL}
C {lab_wire.sym} 0 270 0 0 {name=l8 lab=FOOT}
C {lab_pin.sym} -280 -320 2 0 {name=l9 lab=PRE}
C {lab_pin.sym} -400 -190 3 0 {name=l10 lab=VSS}
T {W/L 40 keeps the pair saturated
at fs, 1.08 V, -20 C} 200 -500 0 0 0.2 0.2 {}
T {output short while PRE_N is low,
conducts near the read level} 200 -390 0 0 0.2 0.2 {}
T {conducts at the idle level, which the
mirror lifts above the read level} 200 -170 0 0 0.2 0.2 {}
T {2 um2 for 3.9 mV sigma,
W/L 32 near weak inversion for gm} -430 120 0 0 0.2 0.2 {}
T {tail off between reads; above the tail, so its
channel stays formed and it restarts at once} 120 200 0 0 0.2 0.2 {}
T {4.5 reference units, 45 uA} 120 310 0 0 0.2 0.2 {}

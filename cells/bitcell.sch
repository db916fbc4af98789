v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -460 -200 3 0 {name=p_BL lab=BL}
C {iopin.sym} 460 -200 3 0 {name=p_BLB lab=BLB}
C {ipin.sym} -560 -280 0 0 {name=p_WL lab=WL}
C {iopin.sym} -200 -180 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -560 180 0 1 {name=p_VSS lab=VSS}
N -120 -80 -120 -110 {lab=VDD}
N -120 -110 -120 -180 {lab=VDD}
N 120 -80 120 -110 {lab=VDD}
N 120 -110 120 -180 {lab=VDD}
N -120 80 -120 110 {lab=VSS}
N -120 110 -120 180 {lab=VSS}
N 120 80 120 110 {lab=VSS}
N 120 110 120 180 {lab=VSS}
N -200 -180 -120 -180 {lab=VDD}
N -120 -180 120 -180 {lab=VDD}
N -560 180 -340 180 {lab=VSS}
N -340 180 -120 180 {lab=VSS}
N -120 180 120 180 {lab=VSS}
N 120 180 340 180 {lab=VSS}
N -120 -50 -120 -20 {lab=Q}
N -120 -20 -120 0 {lab=Q}
N -120 0 -120 50 {lab=Q}
N 120 -50 120 0 {lab=QB}
N 120 0 120 20 {lab=QB}
N 120 20 120 50 {lab=QB}
N -80 -80 -60 -80 {lab=QB}
N -60 -80 -60 20 {lab=QB}
N -60 20 -60 80 {lab=QB}
N -60 80 -80 80 {lab=QB}
N 80 -80 60 -80 {lab=Q}
N 60 -80 60 -20 {lab=Q}
N 60 -20 60 80 {lab=Q}
N 60 80 80 80 {lab=Q}
N -120 -20 60 -20 {lab=Q}
N 120 20 -60 20 {lab=QB}
N -310 0 -160 0 {lab=Q}
N -160 0 -120 0 {lab=Q}
N 310 0 200 0 {lab=QB}
N 200 0 120 0 {lab=QB}
N -370 0 -460 0 {lab=BL}
N -460 0 -460 -200 {lab=BL}
N 370 0 460 0 {lab=BLB}
N 460 0 460 -200 {lab=BLB}
N -560 -280 -340 -280 {lab=WL}
N -340 -280 340 -280 {lab=WL}
N -340 -40 -340 -280 {lab=WL}
N 340 -40 340 -280 {lab=WL}
N -340 0 -340 180 {lab=VSS}
N 340 0 340 180 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -80 0 1 {name=MU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 80 0 1 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -20 3 1 {name=MA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -20 1 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -160 0 0 0 {name=l1 lab=Q}
C {lab_wire.sym} 200 0 0 0 {name=l2 lab=QB}
T {minimum, so the access device wins a write} -330 -140 0 0 0.2 0.2 {}
T {ratio 1.7 to MA1 for read SNM} -280 130 0 0 0.2 0.2 {}
T {40 uA read at ss -20 C} -320 -80 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 140 1 0 {name=p_BL lab=BL}
C {iopin.sym} 200 140 1 0 {name=p_BLB lab=BLB}
C {ipin.sym} -440 -80 0 0 {name=p_PRE_N lab=PRE_N}
C {ipin.sym} -440 -240 0 0 {name=p_VPRE lab=VPRE}
C {iopin.sym} -440 -150 0 1 {name=p_VDD lab=VDD}
N -440 -240 -200 -240 {lab=VPRE}
N -200 -240 200 -240 {lab=VPRE}
N -200 -180 -200 -240 {lab=VPRE}
N 200 -180 200 -240 {lab=VPRE}
N -200 -120 -200 0 {lab=BL}
N -200 0 -200 140 {lab=BL}
N -30 0 -200 0 {lab=BL}
N 200 -120 200 0 {lab=BLB}
N 200 0 200 140 {lab=BLB}
N 30 0 200 0 {lab=BLB}
N -440 -80 -120 -80 {lab=PRE_N}
N -120 -80 0 -80 {lab=PRE_N}
N 0 -80 120 -80 {lab=PRE_N}
N -160 -150 -120 -150 {lab=PRE_N}
N -120 -150 -120 -80 {lab=PRE_N}
N 160 -150 120 -150 {lab=PRE_N}
N 120 -150 120 -80 {lab=PRE_N}
N 0 -40 0 -80 {lab=PRE_N}
N -440 -150 -200 -150 {lab=VDD}
N 200 -150 280 -150 {lab=VDD}
N 0 0 0 80 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -150 0 1 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -150 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 3 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 80 3 0 {name=l2 lab=VDD}
T {full write swing back in 0.83 ns at ss} -420 -215 0 0 0.2 0.2 {}
T {0.5 V read split equal
in 0.5 ns at ss} -185 20 0 0 0.2 0.2 {}

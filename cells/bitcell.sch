v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p_BL lab=BL}
C {iopin.sym} -300 40 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p_WL lab=WL}
C {iopin.sym} -300 120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {minimum, so the access device wins a write} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {ratio 1.7 to MA1 for read SNM} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
T {40 uA read at ss -20 C} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 -70 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 520 -100 0 0 {name=l16 lab=VDD}
T {as MU1} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 520 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l20 lab=VSS}
T {as MD1} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
T {as MA1} 740 -50 0 0 0.2 0.2 {}

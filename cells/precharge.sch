v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p_BL lab=BL}
C {iopin.sym} -300 40 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p_PRE_N lab=PRE_N}
C {ipin.sym} -300 120 0 0 {name=p_VPRE lab=VPRE}
C {iopin.sym} -300 160 0 0 {name=p_VDD lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VPRE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {full write swing back in 0.83 ns at ss} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VPRE}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {as M1} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {0.5 V read split equal in 0.5 ns at ss} 840 -50 0 0 0.2 0.2 {}

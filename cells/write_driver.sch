v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p_BL lab=BL}
C {iopin.sym} -300 40 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p_DIN lab=DIN}
C {ipin.sym} -300 120 0 0 {name=p_WDE lab=WDE}
C {iopin.sym} -300 160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=DIN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=DIN_N}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {local inverter of DIN} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=DIN_N}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=DIN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=WDE}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=PULL_BL}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VSS}
T {enable on the bitline side, so DIN cannot kick BL} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=PULL_BL}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=DIN_N}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {writes a cell through 40 fF in 0.33 ns at ss} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=WDE}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=PULL_BLB}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VSS}
T {as MW1} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=PULL_BLB}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=DIN}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {as MD1} 640 50 0 0 0.2 0.2 {}

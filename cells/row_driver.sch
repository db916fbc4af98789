v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -170 0 0 {name=p_PA lab=PA}
C {ipin.sym} -240 -130 0 0 {name=p_PB lab=PB}
C {ipin.sym} -100 60 0 0 {name=p_WLEN lab=WLEN}
C {opin.sym} 720 60 0 0 {name=p_WL lab=WL}
C {iopin.sym} -440 160 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -440 220 0 1 {name=p_VSS lab=VSS}
N 20 0 20 -30 {lab=VDD}
N 20 -30 20 -60 {lab=VDD}
N 180 0 180 -30 {lab=VDD}
N 180 -30 180 -60 {lab=VDD}
N 340 0 340 -30 {lab=VDD}
N 340 -30 340 -60 {lab=VDD}
N 20 30 20 60 {lab=WLB}
N 20 60 20 90 {lab=WLB}
N 20 60 180 60 {lab=WLB}
N 180 60 340 60 {lab=WLB}
N 340 60 400 60 {lab=WLB}
N 400 60 460 60 {lab=WLB}
N 180 30 180 60 {lab=WLB}
N 340 30 340 60 {lab=WLB}
N 20 150 20 165 {lab=WLB_stack1}
N 20 165 20 180 {lab=WLB_stack1}
N 20 240 20 255 {lab=WLB_stack2}
N 20 255 20 270 {lab=WLB_stack2}
N 20 300 20 330 {lab=VSS}
N 20 330 20 360 {lab=VSS}
N 20 360 110 360 {lab=VSS}
N 20 120 110 120 {lab=VSS}
N 110 120 110 210 {lab=VSS}
N 110 210 110 360 {lab=VSS}
N 20 210 110 210 {lab=VSS}
N -20 0 -40 0 {lab=WLEN}
N -40 0 -40 60 {lab=WLEN}
N -40 60 -40 120 {lab=WLEN}
N -40 120 -20 120 {lab=WLEN}
N -100 60 -40 60 {lab=WLEN}
N -240 -130 -200 -130 {lab=PB}
N -200 -130 120 -130 {lab=PB}
N 120 -130 120 0 {lab=PB}
N 120 0 140 0 {lab=PB}
N -200 -130 -200 210 {lab=PB}
N -200 210 -20 210 {lab=PB}
N -440 -170 -340 -170 {lab=PA}
N -340 -170 280 -170 {lab=PA}
N 280 -170 280 0 {lab=PA}
N 280 0 300 0 {lab=PA}
N -340 -170 -340 300 {lab=PA}
N -340 300 -20 300 {lab=PA}
N 480 -20 460 -20 {lab=WLB}
N 460 -20 460 60 {lab=WLB}
N 460 60 460 140 {lab=WLB}
N 460 140 480 140 {lab=WLB}
N 520 10 520 60 {lab=WL}
N 520 60 520 110 {lab=WL}
N 520 -20 520 -50 {lab=VDD}
N 520 -50 520 -80 {lab=VDD}
N 520 140 520 170 {lab=VSS}
N 520 170 520 200 {lab=VSS}
N 520 60 720 60 {lab=WL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 140 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 340 -60 0 0 {name=l3 lab=VDD}
C {lab_wire.sym} 20 165 0 0 {name=l4 lab=WLB_stack1}
C {lab_wire.sym} 20 255 0 0 {name=l5 lab=WLB_stack2}
C {lab_pin.sym} 110 360 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 520 -80 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 520 200 3 0 {name=l8 lab=VSS}
C {lab_wire.sym} 400 60 0 0 {name=l9 lab=WLB}
T {stack of three, WLEN next to the
output since it arrives last} 130 170 0 0 0.2 0.2 {}
T {15 fF of access gates and wire
in about 60 ps} 540 -120 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -760 0 0 0 {name=p_D lab=D}
C {ipin.sym} -760 460 0 0 {name=p_CK lab=CK}
C {opin.sym} 420 0 0 0 {name=p_Q lab=Q}
C {iopin.sym} -760 -160 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -760 160 0 1 {name=p_VSS lab=VSS}
N -580 -80 -600 -80 {lab=D}
N -600 -80 -600 0 {lab=D}
N -600 0 -600 80 {lab=D}
N -600 80 -580 80 {lab=D}
N -540 -50 -540 0 {lab=DB}
N -540 0 -540 50 {lab=DB}
N -540 -80 -540 -110 {lab=VDD}
N -540 -110 -540 -160 {lab=VDD}
N -540 80 -540 110 {lab=VSS}
N -540 110 -540 160 {lab=VSS}
N -760 -160 -540 -160 {lab=VDD}
N -760 160 -540 160 {lab=VSS}
N -760 0 -600 0 {lab=D}
N -540 0 -460 0 {lab=DB}
N -460 0 -380 0 {lab=DB}
N -330 -120 -380 -120 {lab=DB}
N -380 -120 -380 0 {lab=DB}
N -380 0 -380 120 {lab=DB}
N -380 120 -330 120 {lab=DB}
N -270 -120 -220 -120 {lab=store}
N -220 -120 -220 0 {lab=store}
N -220 0 -220 120 {lab=store}
N -220 120 -270 120 {lab=store}
N -300 -160 -300 -200 {lab=CK}
N -300 80 -300 50 {lab=CKB}
N -300 -120 -300 -50 {lab=VDD}
N -300 120 -300 200 {lab=VSS}
N -20 -80 -40 -80 {lab=store}
N -40 -80 -40 0 {lab=store}
N -40 0 -40 80 {lab=store}
N -40 80 -20 80 {lab=store}
N 20 -50 20 0 {lab=Q}
N 20 0 20 50 {lab=Q}
N 20 -80 20 -110 {lab=VDD}
N 20 -110 20 -160 {lab=VDD}
N 20 80 20 110 {lab=VSS}
N 20 110 20 160 {lab=VSS}
N 20 -160 -20 -160 {lab=VDD}
N 20 160 -20 160 {lab=VSS}
N -220 0 -130 0 {lab=store}
N -130 0 -40 0 {lab=store}
N 20 0 300 0 {lab=Q}
N 300 0 420 0 {lab=Q}
N -100 300 -100 270 {lab=VDD}
N -100 270 -100 240 {lab=VDD}
N -100 240 -20 240 {lab=VDD}
N -100 700 -100 730 {lab=VSS}
N -100 730 -100 760 {lab=VSS}
N -100 760 -20 760 {lab=VSS}
N -100 330 -100 360 {lab=keeper_up}
N -100 360 -100 390 {lab=keeper_up}
N -100 610 -100 640 {lab=keeper_down}
N -100 640 -100 670 {lab=keeper_down}
N -100 450 -100 500 {lab=store}
N -100 500 -100 550 {lab=store}
N -100 420 -200 420 {lab=VDD}
N -200 420 -200 240 {lab=VDD}
N -200 240 -100 240 {lab=VDD}
N -100 580 -200 580 {lab=VSS}
N -200 580 -200 760 {lab=VSS}
N -200 760 -100 760 {lab=VSS}
N -100 500 -220 500 {lab=store}
N -220 500 -220 120 {lab=store}
N -60 300 60 300 {lab=Q}
N 60 300 60 500 {lab=Q}
N 60 500 60 700 {lab=Q}
N 60 700 -60 700 {lab=Q}
N 300 0 300 500 {lab=Q}
N 300 500 60 500 {lab=Q}
N -60 420 -40 420 {lab=CKB}
N -60 580 -40 580 {lab=CK}
N -580 380 -600 380 {lab=CK}
N -600 380 -600 460 {lab=CK}
N -600 460 -600 540 {lab=CK}
N -600 540 -580 540 {lab=CK}
N -540 410 -540 460 {lab=CKB}
N -540 460 -540 510 {lab=CKB}
N -540 380 -540 350 {lab=VDD}
N -540 350 -540 300 {lab=VDD}
N -540 540 -540 570 {lab=VSS}
N -540 570 -540 620 {lab=VSS}
N -540 300 -500 300 {lab=VDD}
N -540 620 -500 620 {lab=VSS}
N -760 460 -600 460 {lab=CK}
N -540 460 -420 460 {lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 380 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 540 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -80 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 80 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 3 1 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -140 1 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 420 0 1 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 300 0 1 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 580 0 1 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 700 0 1 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -460 0 0 0 {name=l1 lab=DB}
C {lab_pin.sym} -300 -200 1 0 {name=l2 lab=CK}
C {lab_pin.sym} -300 50 1 0 {name=l3 lab=CKB}
C {lab_pin.sym} -300 -50 3 0 {name=l4 lab=VDD}
C {lab_pin.sym} -300 200 3 0 {name=l5 lab=VSS}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} -130 0 0 0 {name=l8 lab=store}
C {lab_pin.sym} -20 240 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 760 2 0 {name=l10 lab=VSS}
C {lab_wire.sym} -100 360 0 0 {name=l11 lab=keeper_up}
C {lab_wire.sym} -100 640 0 0 {name=l12 lab=keeper_down}
C {lab_pin.sym} -40 420 2 0 {name=l13 lab=CKB}
C {lab_pin.sym} -40 580 2 0 {name=l14 lab=CK}
C {lab_pin.sym} -500 300 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} -500 620 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} -420 460 2 0 {name=l17 lab=CKB}
T {input buffer, isolates D
from the storage node} -740 -120 0 0 0.2 0.2 {}
T {pass gate, open while CK is low} -470 250 0 0 0.2 0.2 {}
T {output, drives a predecoder
or control input} 100 -130 0 0 0.2 0.2 {}
T {minimum keeper, on only
while CK is high} 80 380 0 0 0.2 0.2 {}
T {clock inverter,
light load on CK} -740 380 0 0 0.2 0.2 {}

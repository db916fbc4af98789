v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 720 -300 0 0 {name=p_BL lab=BL}
C {iopin.sym} 720 -260 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -520 0 0 0 {name=p_DIN lab=DIN}
C {ipin.sym} -520 -200 0 0 {name=p_WDE lab=WDE}
C {iopin.sym} -380 -140 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -380 160 0 1 {name=p_VSS lab=VSS}
N -220 -60 -240 -60 {lab=DIN}
N -240 -60 -240 0 {lab=DIN}
N -240 0 -240 60 {lab=DIN}
N -240 60 -220 60 {lab=DIN}
N -180 -30 -180 0 {lab=DIN_N}
N -180 0 -180 30 {lab=DIN_N}
N -180 -60 -180 -90 {lab=VDD}
N -180 -90 -180 -140 {lab=VDD}
N -180 60 -180 90 {lab=VSS}
N -180 90 -180 160 {lab=VSS}
N -380 -140 -180 -140 {lab=VDD}
N -520 0 -460 0 {lab=DIN}
N -460 0 -240 0 {lab=DIN}
N 220 -30 220 0 {lab=PULL_BL}
N 220 0 220 30 {lab=PULL_BL}
N 220 60 220 90 {lab=VSS}
N 220 90 220 160 {lab=VSS}
N 220 -60 320 -60 {lab=VSS}
N 320 -60 320 160 {lab=VSS}
N 320 160 220 160 {lab=VSS}
N 520 -30 520 0 {lab=PULL_BLB}
N 520 0 520 30 {lab=PULL_BLB}
N 520 60 520 90 {lab=VSS}
N 520 90 520 160 {lab=VSS}
N 520 -60 620 -60 {lab=VSS}
N 620 -60 620 160 {lab=VSS}
N 620 160 520 160 {lab=VSS}
N -380 160 -180 160 {lab=VSS}
N -180 160 220 160 {lab=VSS}
N 620 160 660 160 {lab=VSS}
N -180 0 -80 0 {lab=DIN_N}
N -80 0 140 0 {lab=DIN_N}
N 140 0 140 60 {lab=DIN_N}
N 140 60 180 60 {lab=DIN_N}
N -460 0 -460 240 {lab=DIN}
N -460 240 440 240 {lab=DIN}
N 440 240 440 60 {lab=DIN}
N 440 60 480 60 {lab=DIN}
N -520 -200 140 -200 {lab=WDE}
N 140 -200 440 -200 {lab=WDE}
N 180 -60 140 -60 {lab=WDE}
N 140 -60 140 -200 {lab=WDE}
N 480 -60 440 -60 {lab=WDE}
N 440 -60 440 -200 {lab=WDE}
N 220 -90 220 -300 {lab=BL}
N 220 -300 720 -300 {lab=BL}
N 520 -90 520 -260 {lab=BLB}
N 520 -260 720 -260 {lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 220 0 0 0 {name=l1 lab=PULL_BL}
C {lab_wire.sym} 520 0 0 0 {name=l2 lab=PULL_BLB}
C {lab_pin.sym} 660 160 2 0 {name=l3 lab=VSS}
C {lab_wire.sym} -80 0 0 0 {name=l4 lab=DIN_N}
T {local inverter of DIN} -420 -100 0 0 0.2 0.2 {}
T {enable on the bitline side,
so DIN cannot kick BL} 240 -170 0 0 0.2 0.2 {}
T {writes a cell through 40 fF
in 0.33 ns at ss} 240 180 0 0 0.2 0.2 {}

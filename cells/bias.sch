v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -120 0 1 {name=p_IBIAS lab=IBIAS}
C {opin.sym} 380 -120 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} -240 120 0 1 {name=p_VSS lab=VSS}
N -240 -120 20 -120 {lab=IBIAS}
N 20 -10 20 -40 {lab=IBIAS}
N 20 -40 20 -120 {lab=IBIAS}
N -20 20 -40 20 {lab=IBIAS}
N -40 20 -40 -40 {lab=IBIAS}
N -40 -40 20 -40 {lab=IBIAS}
N 20 20 20 50 {lab=VSS}
N 20 50 20 120 {lab=VSS}
N 20 -120 110 -120 {lab=IBIAS}
N 170 -120 260 -120 {lab=VBN}
N 260 -120 380 -120 {lab=VBN}
N 260 -30 260 -120 {lab=VBN}
N 260 30 260 120 {lab=VSS}
N -240 120 20 120 {lab=VSS}
N 20 120 260 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 140 -120 3 0 {name=R1 w=0.5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {reference unit, 10 uA at
the tail and slice length} -200 30 0 0 0.2 0.2 {}
T {about 1 kOhm, isolates VBN from the pin} 40 -200 0 0 0.2 0.2 {}
T {about 2.4 pF, holds VBN while the tails switch} 280 -80 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 -440 0 1 {name=p_BL lab=BL}
C {iopin.sym} -520 -400 0 1 {name=p_BLB lab=BLB}
C {ipin.sym} -520 -100 0 0 {name=p_PRE_N lab=PRE_N}
C {ipin.sym} -520 -120 0 0 {name=p_PAE lab=PAE}
C {ipin.sym} -520 300 0 0 {name=p_SAE lab=SAE}
C {ipin.sym} -520 40 0 0 {name=p_T0 lab=T0}
C {ipin.sym} -520 60 0 0 {name=p_T1 lab=T1}
C {ipin.sym} -520 80 0 0 {name=p_T2 lab=T2}
C {ipin.sym} -520 100 0 0 {name=p_T3 lab=T3}
C {ipin.sym} -520 120 0 0 {name=p_T4 lab=T4}
C {opin.sym} 700 260 0 0 {name=p_DOUT lab=DOUT}
C {ipin.sym} -520 340 0 0 {name=p_VPRE lab=VPRE}
C {ipin.sym} -520 -80 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} -520 420 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -520 460 0 1 {name=p_VSS lab=VSS}
N -520 -440 0 -440 {lab=BL}
N 0 -440 0 -320 {lab=BL}
N 0 -320 0 -160 {lab=BL}
N 0 -160 80 -160 {lab=BL}
N -520 -400 -40 -400 {lab=BLB}
N -40 -400 -40 -300 {lab=BLB}
N -40 -300 -40 -140 {lab=BLB}
N -40 -140 80 -140 {lab=BLB}
N -120 -320 0 -320 {lab=BL}
N -120 -300 -40 -300 {lab=BLB}
N -120 -280 -100 -280 {lab=VDD}
N -280 -320 -300 -320 {lab=PRE_N}
N -280 -300 -320 -300 {lab=VPRE}
N -520 -120 80 -120 {lab=PAE}
N -520 -100 80 -100 {lab=PRE_N}
N -520 -80 80 -80 {lab=VBN}
N 240 -120 260 -120 {lab=VDD}
N 240 -100 260 -100 {lab=VSS}
N 240 -160 360 -160 {lab=OUT}
N 360 -160 360 40 {lab=OUT}
N 360 40 360 160 {lab=OUT}
N 360 160 360 260 {lab=OUT}
N 360 260 440 260 {lab=OUT}
N 240 -140 320 -140 {lab=MIR}
N 320 -140 320 60 {lab=MIR}
N 320 60 320 180 {lab=MIR}
N 320 180 320 280 {lab=MIR}
N 320 280 440 280 {lab=MIR}
N 240 40 360 40 {lab=OUT}
N 240 60 320 60 {lab=MIR}
N -520 40 80 40 {lab=T0}
N -520 60 80 60 {lab=T1}
N -520 80 80 80 {lab=T2}
N -520 100 80 100 {lab=T3}
N -520 120 80 120 {lab=T4}
N 80 140 60 140 {lab=PAE}
N 80 160 40 160 {lab=VBN}
N 240 80 260 80 {lab=VDD}
N 240 100 260 100 {lab=VSS}
N -520 300 440 300 {lab=SAE}
N -520 340 440 340 {lab=VPRE}
N 440 320 420 320 {lab=PRE_N}
N 600 260 700 260 {lab=DOUT}
N 600 280 620 280 {lab=VDD}
N 600 300 640 300 {lab=VSS}
C {precharge.sym} -200 -320 0 0 {name=x1}
C {preamp.sym} 160 -160 0 0 {name=x2}
C {trim_dac.sym} 160 40 0 0 {name=x3}
C {sense_latch.sym} 520 260 0 0 {name=x4}
C {lab_pin.sym} -100 -280 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -300 -320 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} -320 -300 0 0 {name=l3 lab=VPRE}
C {lab_pin.sym} 260 -120 2 0 {name=l4 lab=VDD}
C {lab_pin.sym} 260 -100 2 0 {name=l5 lab=VSS}
C {lab_wire.sym} 360 160 0 0 {name=l6 lab=OUT}
C {lab_wire.sym} 320 180 0 0 {name=l7 lab=MIR}
C {lab_pin.sym} 60 140 0 0 {name=l8 lab=PAE}
C {lab_pin.sym} 40 160 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 260 80 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 260 100 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l12 lab=PRE_N}
C {lab_pin.sym} 620 280 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 640 300 2 0 {name=l14 lab=VSS}

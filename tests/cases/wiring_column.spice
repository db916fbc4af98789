* sense_column wiring, a made-up extraction in the form that Magic writes
.subckt sense_column BL BLB PRE_N PAE SAE T0 T1 T2 T3 T4 DOUT VPRE VBN VDD VSS
X0 out BLB x2_tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.25u pre_layout=0
X1 mir BL x2_tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.25u pre_layout=0
Cw0 BL BLB 1.5e-15
Cw1 BL VSS 2.25e-15
Cw2 BLB VSS 1.0e-15
Cw3 out mir 0.5e-15
Cw4 out VSS 1.25e-15
Cw5 mir VDD 2e-15
Cw6 PAE VSS 3.0e-15
Cw7 PAE mir 250e-18
Cw8 PRE_N BL 0.75e-15
Cw9 SAE VSS 0.125e-15
Cw10 x4_sae_n SAE 0.5f
.ends sense_column

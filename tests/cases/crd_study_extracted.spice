* Two-slice recycling core, extracted
.subckt aardec_crpd G0 PDCR L0 L1 VDD VDDC VSS
X0 G0B G0 VDDC VDD sg13_lv_pmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u
X1 G0B G0 VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u
Cw0 xd0_x VSS 1.0f
Cw1 xd0_x xd0_gn 0.5f
Cw2 xd0_nn1 VDD 0.2f
Cw3 xd0_gn VSS 0.8f
Cw4 xd1_x VSS 2.0f
Cw5 xd1_nn1 VSS 0.1f
Cw6 xd1_gn VDDC 0.6f
Cw7 g0b G0 0.3f
Cw8 g0b VSS 1.7e-15
Cw9 cs VSS 2.5f
Cw10 PDCR VSS 4.0f
Cw11 L0 L1 0.4f
Cw12 L0 VSS 1.1f
Cw13 L1 VSS 1.6f
Cw14 G0 VSS 0.9f
.ends aardec_crpd

* Two-slice recycling core for the lumped mapping
.subckt aardec_crd D PDCR LINE CS VDD VDDC VSS wsw=1.05u
XMTN D PDCR X VSS sg13_lv_nmos w=0.15u l=0.13u
XMPN1 NN1 X VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPN2 GN D NN1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNN1 GN X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN LINE GN CS VSS sg13_lv_nmos w={wsw} l=0.35u
.ends
.subckt aardec_crpd G0 PDCR L0 L1 VDD VDDC VSS
XMPI0 G0B G0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNI0 G0B G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD0 G0 PDCR L0 CS VDD VDDC VSS aardec_crd
XD1 G0B PDCR L1 CS VDD VDDC VSS aardec_crd
.ends

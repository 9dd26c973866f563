* Conventional 2-to-4 predecoder
.subckt aardec_pd G0 G1 L0 L1 L2 L3 VDD VSS

* Input inverters
* 0.3u/0.15u drive four NAND2 inputs (about 4 fF)
XMPI0 G0B G0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNI0 G0B G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPI1 G1B G1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNI1 G1B G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* NAND2 decoders, line k on code k
* 0.3u devices drive the 7 fF output inverter gate in about 0.15 ns
XMPA0 LB0 G0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB0 LB0 G1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNA0 LB0 G0B NS0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB0 NS0 G1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPA1 LB1 G0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB1 LB1 G1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNA1 LB1 G0 NS1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB1 NS1 G1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPA2 LB2 G0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB2 LB2 G1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNA2 LB2 G0B NS2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB2 NS2 G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPA3 LB3 G0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB3 LB3 G1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNA3 LB3 G0 NS3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB3 NS3 G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Line drivers
* 3u/1.5u take the 0.15 pF line rail to rail in about 0.4 ns at tt and within 1 ns at ss
XMPL0 L0 LB0 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMNL0 L0 LB0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMPL1 L1 LB1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMNL1 L1 LB1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMPL2 L2 LB2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMNL2 L2 LB2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMPL3 L3 LB3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMNL3 L3 LB3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends

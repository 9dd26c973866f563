* Extracted-style aardec_pd: the schematic devices with assumed junctions and wiring
.subckt aardec_pd G0 G1 L0 L1 L2 L3 VDD VSS
X0 g0b G0 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 g0b G0 VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X2 g1b G1 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 g1b G1 VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X4 lb0 g0b VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 lb0 g1b VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 lb0 g0b ns0 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 ns0 g1b VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X8 lb1 G0 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X9 lb1 g1b VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X10 lb1 G0 ns1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X11 ns1 g1b VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X12 lb2 g0b VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X13 lb2 G1 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X14 lb2 g0b ns2 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X15 ns2 G1 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X16 lb3 G0 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X17 lb3 G1 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X18 lb3 G0 ns3 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X19 ns3 G1 VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X20 L0 lb0 VDD VDD sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X21 L0 lb0 VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X22 L1 lb1 VDD VDD sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X23 L1 lb1 VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X24 L2 lb2 VDD VDD sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X25 L2 lb2 VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X26 L3 lb3 VDD VDD sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X27 L3 lb3 VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
Cw0 G0 VSS 1.1f
Cw1 G0 g0b 0.3f
Cw2 G1 VSS 1.2f
Cw3 G1 g1b 0.3f
Cw4 g0b VSS 3.4f
Cw5 g0b VDD 0.3f
Cw6 g1b VSS 3.5f
Cw7 g1b VDD 0.2f
Cw8 lb0 VSS 1.2f
Cw9 lb0 VDD 0.3f
Cw10 ns0 VSS 0.08f
Cw11 L0 VSS 0.9f
Cw12 lb1 VSS 1.2f
Cw13 lb1 VDD 0.3f
Cw14 ns1 VSS 0.08f
Cw15 L1 VSS 0.9f
Cw16 lb2 VSS 1.2f
Cw17 lb2 VDD 0.3f
Cw18 ns2 VSS 0.08f
Cw19 L2 VSS 0.9f
Cw20 lb3 VSS 1.2f
Cw21 lb3 VDD 0.3f
Cw22 ns3 VSS 0.08f
Cw23 L3 VSS 0.9f
Cw24 L0 L1 0.1f
Cw25 L1 L2 0.1f
Cw26 L2 L3 0.1f
.ends aardec_pd

* Charge-recycling 2-to-4 predecoder
.subckt aardec_crpd G0 G1 PDCR L0 L1 L2 L3 VDD VDDC VSS

* Input inverters
* minimum, each drives two minimum NOR2 inputs
XMPI0 G0B G0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNI0 G0B G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPI1 G1B G1 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNI1 G1B G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* NOR2 decoders, D of line k high on code k
* The true decode comes from one gate on the complements of the code, so no DB node swings.
* minimum devices, since each drives only its own slice
XMPA0 NS0 G0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB0 D0 G1 NS0 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA0 D0 G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB0 D0 G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA1 NS1 G0B VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB1 D1 G1 NS1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA1 D1 G0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB1 D1 G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA2 NS2 G0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB2 D2 G1B NS2 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA2 D2 G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB2 D2 G1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA3 NS3 G0B VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB3 D3 G1B NS3 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA3 D3 G0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB3 D3 G1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PDCR complement
* The pin drives the four input PMOS directly. A buffer stage of its own would toggle on every
* access and cost more than the few fF it takes off the pin.
* minimum inverter, the PDCRB edge has 2.5 ns before the address moves
XMPC1 PDCRB PDCR VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNC1 PDCRB PDCR VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Line drivers on one share node
XD0 D0 PDCR PDCRB L0 CS VDD VDDC VSS aardec_crd
XD1 D1 PDCR PDCRB L1 CS VDD VDDC VSS aardec_crd
XD2 D2 PDCR PDCRB L2 CS VDD VDDC VSS aardec_crd
XD3 D3 PDCR PDCRB L3 CS VDD VDDC VSS aardec_crd
.ends

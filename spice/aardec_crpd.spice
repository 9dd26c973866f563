* Charge-recycling 2-to-4 predecoder
.subckt aardec_crpd G0 G1 PDCR L0 L1 L2 L3 VDD VDDC VSS

* Input inverters
* minimum, each drives two minimum NAND2 inputs
XMPI0 G0B G0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNI0 G0B G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPI1 G1B G1 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNI1 G1B G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* NAND2 decoders, DB of line k low on code k
* minimum devices, since each drives only its own inverter and the latch and share-request pass gates
XMPA0 DB0 G0B VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB0 DB0 G1B VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA0 DB0 G0B NS0 VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB0 NS0 G1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA1 DB1 G0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB1 DB1 G1B VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA1 DB1 G0 NS1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB1 NS1 G1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA2 DB2 G0B VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB2 DB2 G1 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA2 DB2 G0B NS2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB2 NS2 G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA3 DB3 G0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB3 DB3 G1 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNA3 DB3 G0 NS3 VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB3 NS3 G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* True decode outputs
* minimum, since the long-channel keeper yields to a minimum inverter through the input gate
XMPD0 D0 DB0 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMND0 D0 DB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPD1 D1 DB1 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMND1 D1 DB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPD2 D2 DB2 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMND2 D2 DB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPD3 D3 DB3 VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMND3 D3 DB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PDCR complement
* The pin drives the four input PMOS directly. A buffer stage of its own would toggle on every
* access and cost more than the few fF it takes off the pin.
* minimum inverter, the PDCRB edge has 2.5 ns before the address moves
XMPC1 PDCRB PDCR VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNC1 PDCRB PDCR VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Line drivers on one share node
XD0 D0 DB0 PDCR PDCRB L0 CS VDD VDDC VSS aardec_crd
XD1 D1 DB1 PDCR PDCRB L1 CS VDD VDDC VSS aardec_crd
XD2 D2 DB2 PDCR PDCRB L2 CS VDD VDDC VSS aardec_crd
XD3 D3 DB3 PDCR PDCRB L3 CS VDD VDDC VSS aardec_crd
.ends

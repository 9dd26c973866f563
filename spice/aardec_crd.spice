* Charge-recycling line driver
.subckt aardec_crd D DB PDCR PDCRB LINE CS VDD VDDC VSS wsw=1.05u lsw=0.35u

* Latch input gate, transparent while PDCR is low
* minimum devices, the only load on PDCR and PDCRB
XMTN D PDCRB X VSS sg13_lv_nmos w=0.15u l=0.13u
XMTP D PDCR X VDD sg13_lv_pmos w=0.15u l=0.13u

* Latch inverter, minimum
XMPX XB X VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNX XB X VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Static keeper
* Each side runs through a long device whose gate sits on a rail. That weakens the keeper so
* the minimum input gate writes X at ss and -40 C under mismatch, and adds no load to XB.
* KP and KN stay at their rails, so the long gates draw no switching charge.
XMPK X XB KP VDD sg13_lv_pmos w=0.15u l=0.13u
XMPKR KP VSS VDDC VDD sg13_lv_pmos w=0.15u l=1u
XMNK X XB KN VSS sg13_lv_nmos w=0.15u l=0.13u
XMNKR KN VDDC VSS VSS sg13_lv_nmos w=0.15u l=2u

* Share request, SHB = X xnor D
* minimum pass gates steer D or DB, so SHB is driven from the decoder and needs no stage of its own
XMN1 DB XB SHB VSS sg13_lv_nmos w=0.15u l=0.13u
XMP1 DB X SHB VDD sg13_lv_pmos w=0.15u l=0.13u
XMN2 D X SHB VSS sg13_lv_nmos w=0.15u l=0.13u
XMP2 D XB SHB VDD sg13_lv_pmos w=0.15u l=0.13u

* Pre-driver of the PMOS, GP = nand(X, D)
* The new decode D can only turn the output PMOS off. It turns on from the latched X alone,
* and only once S has fallen, because the pull-down discharges into S.
* minimum devices turn the output devices over within 0.3 ns at ss
XMPP1 GP X VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPP2 GP D VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNP1 GP X NP1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMNP2 NP1 D S VSS sg13_lv_nmos w=0.15u l=0.13u

* Pre-driver of the NMOS, GN = nor(X, D, S)
* minimum devices, as for GP
XMPN1 NN1 X VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPN2 NN2 D NN1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPN3 GN S NN2 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNN1 GN X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNN2 GN D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNN3 GN S VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Interlock, S = not SHB and GP and not GN
* S is charged from GP itself, so the switch can only close while the output PMOS gate is
* high, and the GN device keeps it open until the output NMOS gate is low.
* minimum devices close the switch about 1 ns after the address at ss
XMPI1 NI1 SHB GP VDD sg13_lv_pmos w=0.15u l=0.13u
XMPI2 S GN NI1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNI1 S SHB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNI2 S GN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Share switch
* NMOS alone, which shared better in the sweep than an NMOS and PMOS pair of the same gate area
* 1.05u by 0.35u leaves the falling line at 0.565 VDD at ss on the drawn core, inside the sizing
* bound of 0.57 VDD, where 0.9u sat on that bound with the first drawing's wires
XMSN LINE S CS VSS sg13_lv_nmos w={wsw} l={lsw}

* Line driver
* The line only swings from the shared level, so half the peer's inverter would do. 1.2u/0.6u
* reaches 90% of the swing within 1.5 ns of the PDCR fall at ss, 1 ns ahead of WLE.
XMPL LINE GP VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMNL LINE GN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends

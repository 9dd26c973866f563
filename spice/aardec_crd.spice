* Charge-recycling line driver
.subckt aardec_crd D PDCR PDCRB LINE CS VDD VDDC VSS wsw=1.05u lsw=0.35u

* Latch input gate, transparent while PDCR is low
* X holds on its own capacitance while PDCR is high (at most 15 ns after reset, 10 ns later on).
* A keeper and the XB node would swing on every change, so the latch is left dynamic.
* minimum devices, the only load on PDCR and PDCRB
XMTN D PDCRB X VSS sg13_lv_nmos w=0.15u l=0.13u
XMTP D PDCR X VDD sg13_lv_pmos w=0.15u l=0.13u

* Pre-driver of the NMOS, GN = nor(X, D)
* GN is low while the line is high or changing, so it also requests the share.
* minimum devices, X and D carry every gate of the slice
XMPN1 NN1 X VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPN2 GN D NN1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMNN1 GN X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNN2 GN D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Switch gate, S = not GN = X or D
* S rises on the new line alone and falls on the old line alone, once per change. The selected
* line keeps its switch closed, so CS idles at its level less a threshold.
* The switch closes one stage after GN has turned the NMOS off. At the end of the share the old
* line's switch opens as S falls, one stage ahead of its NMOS (hand-over waste 0.6 to 0.9 fJ per
* changing step in the circuit study, doc/runs/recycling_study.txt).
* 0.25u PMOS slows the S rise, so the switch closes after the NMOS is off at ff
* minimum NMOS, which opens the switch within one stage of the GN rise
XMPS S GN VDDC VDD sg13_lv_pmos w=0.15u l=0.25u
XMNS S GN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Pre-driver of the PMOS, GP = nand(X, D)
* The new decode D turns the old line's PMOS off one stage before the new line's switch closes.
* The PMOS turns on from the latched X alone.
* minimum devices, since GP drives only the output PMOS
XMPP1 GP X VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMPP2 GP D VDDC VDD sg13_lv_pmos w=0.15u l=0.13u
XMNP1 GP X NP1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMNP2 NP1 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Share switch
* NMOS alone, which shared better in the sweep than an NMOS and PMOS pair of the same gate area
* 1.05u by 0.35u leaves the falling line at 0.552 VDD at ss with the budget wiring (circuit study),
* inside 0.57 VDD
XMSN LINE S CS VSS sg13_lv_nmos w={wsw} l={lsw}

* Line driver
* The line only swings from the shared level, so half the peer's inverter would do. 1.2u/0.6u
* reaches 90% of the swing within 1.3 ns of the PDCR fall at ss (circuit study), ahead of WLE.
XMPL LINE GP VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMNL LINE GN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends

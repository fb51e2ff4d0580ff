* flashlatch
.subckt flashlatch INP INN CKB T VDDA VDDD VSS

* tail
XMtail tail CKB VDDA VDDA sg13_hv_pmos w=0.5u l=3u  ; weak, so that the strobe moves the inputs slowly

* input pair
XMin1 sideN INP tail VDDA sg13_hv_pmos w=1u l=1u
XMin2 sideP INN tail VDDA sg13_hv_pmos w=1u l=1u

* latch
XMp1 outN outP sideN VDDA sg13_hv_pmos w=1u l=0.8u
XMp2 outP outN sideP VDDA sg13_hv_pmos w=1u l=0.8u
XMn1 outN outP VSS VSS sg13_hv_nmos w=0.5u l=1u
XMn2 outP outN VSS VSS sg13_hv_nmos w=0.5u l=1u

* reset low
XMr1 outN CKB VSS VSS sg13_hv_nmos w=0.15u l=8u  ; slow, so that the reset moves the inputs slowly
XMr2 outP CKB VSS VSS sg13_hv_nmos w=0.15u l=8u

* set and reset of the VDDD latch
* Keep these at the smallest size: their gate charge depends on the held state,
* and at 0.5 um it made the latch flip on every strobe below 4 mV of input.
XMd1 TBI outP VSS VSS sg13_hv_nmos w=0.15u l=0.45u
XMd2 TI outN VSS VSS sg13_hv_nmos w=0.15u l=0.45u

* VDDD latch (TI is the unit's output level, TBI its complement)
XMlp1 TI TBI VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
XMln1 TI TBI VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMlp2 TBI TI VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
XMln2 TBI TI VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output buffer and its mirror
* T leaves through an inverter from TBI, so the routed logic input hangs on no latch node.
* An equal inverter on TI, loaded like T, keeps both latch nodes evenly loaded in
* either held state and through every edge (design review row 23).
XMbp1 T TBI VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
XMbn1 T TBI VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMbp2 TD TI VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
XMbn2 TD TI VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* about 21 fF, the routed load of T (an sg13g2_xor2_1 input and 15 fF of wire)
XCTD TD VSS cap_cmim w=3.7u l=3.7u
.ends flashlatch

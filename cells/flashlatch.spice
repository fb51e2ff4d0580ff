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
XMd1 TB outP VSS VSS sg13_hv_nmos w=0.15u l=0.45u
XMd2 T outN VSS VSS sg13_hv_nmos w=0.15u l=0.45u

* VDDD latch
XMlp1 T TB VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
XMln1 T TB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMlp2 TB T VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
XMln2 TB T VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends flashlatch

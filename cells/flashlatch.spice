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
* Thick oxide on VDDD: the set and reset gates swing to VDDA and kick TI and TBI past the rails,
* which at ff_hot (VDDD = 1.32 V) a thin-oxide device may not take.
XMlp1 TI TBI VDDD VDDD sg13_hv_pmos w=0.3u l=0.45u
XMln1 TI TBI VSS VSS sg13_hv_nmos w=0.15u l=0.45u
XMlp2 TBI TI VDDD VDDD sg13_hv_pmos w=0.3u l=0.45u
XMln2 TBI TI VSS VSS sg13_hv_nmos w=0.15u l=0.45u

* output buffer
* T leaves through a thick-oxide inverter from TBI, since T's own edges overshoot the rails.
XMbp TD TBI VDDD VDDD sg13_hv_pmos w=0.8u l=0.45u  ; input charge matches the smallest MIM
XMbn TD TBI VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* output filter
* The buffer's gate-drain charge kicks TD past a rail as TBI moves. About 55 kOhm into the logic's
* 20.75 fF spreads that charge over 1.1 ns. 80 kOhm made the flash bench read late at ss_cold.
XRT TD T VSS rppd w=0.5u l=106u b=0

* MIM on TI
* Its far plate is on TD, so that TI's edge cancels part of the charge that the buffer's gate-drain
* capacitance puts on TD as TBI moves. TD follows TI, so over a swing it takes only 0.18 fF from TI against
* the buffer's 2.04 fF on TBI at tt (benches/buffer_cin.sp). The latch is set and reset hard every
* strobe, and the flash bench reads every 0.25 mV step with this imbalance.
XCTI TI TD cap_cmim w=1.14u l=1.14u
.ends flashlatch

* flash preamplifiers

* nmos input
.subckt preamp_n INP INN OUTP OUTN VB VDDA VSS
XMtail tail VB VSS VSS sg13_hv_nmos w=1u l=4u  ; 2 uA, mirrors preamp_bias
XMin1 OUTN INP tail VSS sg13_hv_nmos w=12u l=2u ng=2  ; WL 24 um2, 2 mV offset sigma
XMin2 OUTP INN tail VSS sg13_hv_nmos w=12u l=2u ng=2

* Long, weak diode loads set a low output common mode, so that a pmos-input
* latch still has 1.2 V of gate drive, and give about eight times gain.
XMl1 OUTN OUTN VDDA VDDA sg13_hv_pmos w=1u l=10u
XMl2 OUTP OUTP VDDA VDDA sg13_hv_pmos w=1u l=10u
.ends preamp_n

* pmos input
.subckt preamp_p INP INN OUTP OUTN VB VDDA VSS
XMtail tail VB VDDA VDDA sg13_hv_pmos w=1u l=4u  ; 2 uA, mirrors preamp_bias
XMin1 OUTN INP tail VDDA sg13_hv_pmos w=16u l=1.5u ng=2  ; WL 24 um2, 1.3 mV offset sigma, wide for gm
XMin2 OUTP INN tail VDDA sg13_hv_pmos w=16u l=1.5u ng=2

* The loads may not sit higher than about 1.4 V, or the inputs leave
* saturation at VRN and 3.0 V; they give five times gain.
XMl1 OUTN OUTN VSS VSS sg13_hv_nmos w=0.5u l=10u
XMl2 OUTP OUTP VSS VSS sg13_hv_nmos w=0.5u l=10u
.ends preamp_p

* bias for both tails
.subckt preamp_bias VBN VBP VDDA VSS
XR VDDA VBN VSS rppd w=0.5u l=30u b=19  ; about 320 kOhm, 8 uA at 3.3 V
XMn0 VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u
XMn1 VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u
XMp0 VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=4u

* decoupling of the lines that the tails share
XCN VBN VSS cap_cmim w=8u l=8u
XCP VBP VDDA cap_cmim w=8u l=8u
.ends preamp_bias

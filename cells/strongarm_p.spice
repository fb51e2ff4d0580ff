* strongarm_p
.subckt strongarm_p INP INN CK OUTP OUTN VDDA VSS

* strobe inverter
XMs1 strobeB CK VSS VSS sg13_hv_nmos w=2u l=0.45u
XMs2 strobeB CK VDDA VDDA sg13_hv_pmos w=4u l=0.4u

* tail
XMtail tail strobeB VDDA VDDA sg13_hv_pmos w=8u l=1u  ; weak, for more gain before the latch fires

* input pair
XMin1 sideP INP tail VDDA sg13_hv_pmos w=4u l=1.4u ng=2  ; WL 5.6 um2, 2.7 mV offset sigma
XMin2 sideN INN tail VDDA sg13_hv_pmos w=4u l=1.4u ng=2

* latch
XMp1 latchP latchN sideP VDDA sg13_hv_pmos w=8u l=0.8u ng=2  ; wide, for 4 ns at ss and 125 C
XMp2 latchN latchP sideN VDDA sg13_hv_pmos w=8u l=0.8u ng=2
XMn1 latchP latchN VSS VSS sg13_hv_nmos w=2u l=3u ng=2  ; long, conducts early and would dominate the offset
XMn2 latchN latchP VSS VSS sg13_hv_nmos w=2u l=3u ng=2

* reset
XMr1 latchP strobeB VSS VSS sg13_hv_nmos w=1u l=1u
XMr2 latchN strobeB VSS VSS sg13_hv_nmos w=1u l=1u
XMr3 sideP strobeB VSS VSS sg13_hv_nmos w=1u l=1u  ; 1 um2, as their mismatch reaches the input
XMr4 sideN strobeB VSS VSS sg13_hv_nmos w=1u l=1u

* buffers
* Buffer both latch nodes so that their loads do not depend on the held state,
* which would otherwise favour the last decision by several millivolts.
XMi1 setP latchP VSS VSS sg13_hv_nmos w=1u l=0.45u
XMi2 setP latchP VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMi3 setN latchN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMi4 setN latchN VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* set-reset latch
XMa1 OUTP setN VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMa2 OUTP OUTN VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMa3 OUTP setN stackP VSS sg13_hv_nmos w=1u l=0.45u
XMa4 stackP OUTN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMb1 OUTN setP VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMb2 OUTN OUTP VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMb3 OUTN setP stackN VSS sg13_hv_nmos w=1u l=0.45u
XMb4 stackN OUTP VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends

* strongarm
.subckt strongarm INP INN CK OUTP OUTN VDDA VSS

* strobe buffer
* Sharpen the strobe so that the reset devices are off before the tail conducts;
* a slow edge lets their mismatch reach the input as offset.
XMs1 strobeB CK VSS VSS sg13_hv_nmos w=1u l=0.45u
XMs2 strobeB CK VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMs3 strobe strobeB VSS VSS sg13_hv_nmos w=2u l=0.45u
XMs4 strobe strobeB VDDA VDDA sg13_hv_pmos w=4u l=0.4u

* tail
XMtail tail strobe VSS VSS sg13_hv_nmos w=3u l=1u  ; weak, for more gain before the latch fires

* input pair
XMin1 sideP INP tail VSS sg13_hv_nmos w=8u l=1.6u ng=2  ; WL 12.8 um2, 2.8 mV offset sigma
XMin2 sideN INN tail VSS sg13_hv_nmos w=8u l=1.6u ng=2

* latch
XMn1 latchP latchN sideP VSS sg13_hv_nmos w=4u l=2u ng=2  ; long, this pair sets most of the remaining offset
XMn2 latchN latchP sideN VSS sg13_hv_nmos w=4u l=2u ng=2
XMp1 latchP latchN VDDA VDDA sg13_hv_pmos w=4u l=0.8u ng=2
XMp2 latchN latchP VDDA VDDA sg13_hv_pmos w=4u l=0.8u ng=2

* reset
XMr1 latchP strobe VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMr2 latchN strobe VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMr3 sideP strobe VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMr4 sideN strobe VDDA VDDA sg13_hv_pmos w=1u l=0.4u

* buffers
* Buffer both latch nodes so that their loads do not depend on the held state,
* which would otherwise favour the last decision by several millivolts.
XMi1 setP latchP VSS VSS sg13_hv_nmos w=1u l=0.45u
XMi2 setP latchP VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMi3 setN latchN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMi4 setN latchN VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* set-reset latch
XMa1 OUTP setN stackP VDDA sg13_hv_pmos w=2u l=0.4u
XMa2 stackP OUTN VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMa3 OUTP setN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMa4 OUTP OUTN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMb1 OUTN setP stackN VDDA sg13_hv_pmos w=2u l=0.4u
XMb2 stackN OUTP VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMb3 OUTN setP VSS VSS sg13_hv_nmos w=1u l=0.45u
XMb4 OUTN OUTP VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends

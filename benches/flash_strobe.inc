* flash strobe load

* strobe inverter as in the flash
* Its supply runs through Vstrobe, so a bench can read its current apart.
XMstrobe_n stfb stf 0 0 sg13_hv_nmos w=1u l=0.45u
XMstrobe_p stfb stf vdda_strobe vdda sg13_hv_pmos w=2.5u l=0.45u
Vstrobe vdda vdda_strobe 0

* strobe gates of the 31 latches and their wire
* One multi-finger device stands for each group, with the gate area of the
* 31 tails (0.5/3 um) and of the 62 reset devices (0.15/8 um).
XMstrobe_tails vdda stfb vdda vdda sg13_hv_pmos w=15.5u l=3u ng=31
XMstrobe_resets 0 stfb 0 0 sg13_hv_nmos w=9.3u l=8u ng=62
XCstrobe_wire stfb 0 cparasitic c=40f

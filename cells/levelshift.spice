* levelshift
.subckt levelshift IN OUT VDDA VDDD VSS

* input stage on VDDD
* Thick-oxide gates take the VDDA swing; the drains never see more than VDDD.
* The pmos is off hard once IN passes VDDD, so no static current flows.
XMn1 MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp1 MID IN VDDD VDDD sg13_hv_pmos w=4u l=0.45u   $ |VGS| is only VDDD when IN is low

* output inverter
* Thick oxide as well, because MID overshoots the rails by about 50 mV as the input stage's channel
* charge leaves it. Its gate-drain charge lifts OUT about 44 mV past a rail at ff_hot; a 0.5/1.2 um
* stage halves that but slows the clock edges at ss_cold to 6 ns.
XMn2 OUT MID VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp2 OUT MID VDDD VDDD sg13_hv_pmos w=2.5u l=0.45u  $ |VGS| is only VDDD
.ends

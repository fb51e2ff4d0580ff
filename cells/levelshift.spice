* levelshift
.subckt levelshift IN OUT VDDA VDDD VSS

* input stage on VDDD
* Thick-oxide gates take the VDDA swing; the drains never see more than VDDD.
* The pmos is off hard once IN passes VDDD, so no static current flows.
XMn1 MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp1 MID IN VDDD VDDD sg13_hv_pmos w=4u l=0.45u   $ |VGS| is only VDDD when IN is low

* output inverter
XMn2 OUT MID VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMp2 OUT MID VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u
.ends

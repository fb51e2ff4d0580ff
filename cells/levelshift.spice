* levelshift
.subckt levelshift IN OUT VDDA VDDD VSS

* input stage on VDDD
* Thick-oxide gates take the VDDA swing; the drains never see more than VDDD.
* The pmos is off hard once IN passes VDDD, so no static current flows.
XMn1 MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp1 MID IN VDDD VDDD sg13_hv_pmos w=4u l=0.45u   $ |VGS| is only VDDD when IN is low

* output inverter
* Thick oxide as well, because MID overshoots the rails by about 50 mV as the input stage's channel
* charge leaves it.
XMn2 OUT MID VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp2 OUT MID VDDD VDDD sg13_hv_pmos w=2.5u l=0.45u  $ |VGS| is only VDDD

* neutralizing capacitor
* The inverter's gate-drain charge kicks OUT 44 mV past a rail at ff_hot as MID moves. IN moves the
* other way, so 1.5 um of MIM from IN cancels that charge. On a 2 ns input ramp 1.4 and 1.6 um left
* 6.1 and 2.4 mV; CLKA's own edge leaves 2.6 to 2.9 mV with 1.5 um.
XCN IN OUT cap_cmim w=1.5u l=1.5u
.ends

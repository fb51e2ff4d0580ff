* core supplies

.param code=32

* supplies and references, buffered through 20 Ohm with local decoupling
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
VCMS vcm_src 0 {vdd/2}
* The common-mode buffer has 2 Ohm: with 20 Ohm, runs stopped with 'timestep too small' at node vcm.
RCM vcm_src vcm 2
CCM vcm 0 50p
VRPS vrp_src 0 {vdd/2+0.6}
RRP vrp_src vrp 20
CRP vrp 0 50p
VRNS vrn_src 0 {vdd/2-0.6}
RRN vrn_src vrn 20
CRN vrn 0 50p
IBIAS vbench ibias 10u

* trim code on the pins
VTR0 trim0 0 {vdd*(code-2*floor(code/2))}
VTR1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTR2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTR3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTR4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VTR5 trim5 0 {vdd*floor(code/32)}

* trident

.subckt trident VDDA VSS VDDD VIN VCM VRP VRN IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 CLKD

* phases
XPHASE CLK P1 P1B P1E P1EB P2 P2B P3 P3B STW STF CLKA VDDA VSS phasegen

* modulo integrator
XCORE VIN VCM VRP VRN VO IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P1 P1B P1E P1EB P2 P2B P3 P3B STW VDDA VSS integrator

* flash, its outputs at VDDD
XFLASH VO VRP VRN STF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ VDDA VDDD VSS flash

* logic clock shifter
XLSC CLKA CLKD VDDA VDDD VSS levelshift

* estimated wire loads on the outputs
XCWC CLKD VSS cparasitic c=20f

.ends trident

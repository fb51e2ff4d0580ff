* trident

.subckt trident VDDA VSS VDDD VIN VCM VRP VRN IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 CLKD

* phases
XPHASE CLK P1 P1B P1E P1EB P2 P2B P3 P3B STW STF CLKA VDDA VSS phasegen

* modulo integrator
XCORE VIN VCM VRP VRN VO IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P1 P1B P1E P1EB P2 P2B P3 P3B STW VDDA VSS integrator

* flash
XFLASH VO VRP VRN STF
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30
+ VDDA VSS flash

* level shifters
XLS0 A0 T0 VDDA VDDD VSS levelshift
XLS1 A1 T1 VDDA VDDD VSS levelshift
XLS2 A2 T2 VDDA VDDD VSS levelshift
XLS3 A3 T3 VDDA VDDD VSS levelshift
XLS4 A4 T4 VDDA VDDD VSS levelshift
XLS5 A5 T5 VDDA VDDD VSS levelshift
XLS6 A6 T6 VDDA VDDD VSS levelshift
XLS7 A7 T7 VDDA VDDD VSS levelshift
XLS8 A8 T8 VDDA VDDD VSS levelshift
XLS9 A9 T9 VDDA VDDD VSS levelshift
XLS10 A10 T10 VDDA VDDD VSS levelshift
XLS11 A11 T11 VDDA VDDD VSS levelshift
XLS12 A12 T12 VDDA VDDD VSS levelshift
XLS13 A13 T13 VDDA VDDD VSS levelshift
XLS14 A14 T14 VDDA VDDD VSS levelshift
XLS15 A15 T15 VDDA VDDD VSS levelshift
XLS16 A16 T16 VDDA VDDD VSS levelshift
XLS17 A17 T17 VDDA VDDD VSS levelshift
XLS18 A18 T18 VDDA VDDD VSS levelshift
XLS19 A19 T19 VDDA VDDD VSS levelshift
XLS20 A20 T20 VDDA VDDD VSS levelshift
XLS21 A21 T21 VDDA VDDD VSS levelshift
XLS22 A22 T22 VDDA VDDD VSS levelshift
XLS23 A23 T23 VDDA VDDD VSS levelshift
XLS24 A24 T24 VDDA VDDD VSS levelshift
XLS25 A25 T25 VDDA VDDD VSS levelshift
XLS26 A26 T26 VDDA VDDD VSS levelshift
XLS27 A27 T27 VDDA VDDD VSS levelshift
XLS28 A28 T28 VDDA VDDD VSS levelshift
XLS29 A29 T29 VDDA VDDD VSS levelshift
XLS30 A30 T30 VDDA VDDD VSS levelshift
XLSC CLKA CLKD VDDA VDDD VSS levelshift

* estimated wire loads on the outputs
XCWC CLKD VSS cparasitic c=20f

.ends trident

* ladder
.subckt ladder VRP VRN
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ VSS

* segments
* 2.3 squares, 630 Ohm each, 20 kOhm from VRP to VRN at typical
XR1 VRN TAP1 VSS rppd w=2u l=4.6u b=0
XR2 TAP1 TAP2 VSS rppd w=2u l=4.6u b=0
XR3 TAP2 TAP3 VSS rppd w=2u l=4.6u b=0
XR4 TAP3 TAP4 VSS rppd w=2u l=4.6u b=0
XR5 TAP4 TAP5 VSS rppd w=2u l=4.6u b=0
XR6 TAP5 TAP6 VSS rppd w=2u l=4.6u b=0
XR7 TAP6 TAP7 VSS rppd w=2u l=4.6u b=0
XR8 TAP7 TAP8 VSS rppd w=2u l=4.6u b=0
XR9 TAP8 TAP9 VSS rppd w=2u l=4.6u b=0
XR10 TAP9 TAP10 VSS rppd w=2u l=4.6u b=0
XR11 TAP10 TAP11 VSS rppd w=2u l=4.6u b=0
XR12 TAP11 TAP12 VSS rppd w=2u l=4.6u b=0
XR13 TAP12 TAP13 VSS rppd w=2u l=4.6u b=0
XR14 TAP13 TAP14 VSS rppd w=2u l=4.6u b=0
XR15 TAP14 TAP15 VSS rppd w=2u l=4.6u b=0
XR16 TAP15 TAP16 VSS rppd w=2u l=4.6u b=0
XR17 TAP16 TAP17 VSS rppd w=2u l=4.6u b=0
XR18 TAP17 TAP18 VSS rppd w=2u l=4.6u b=0
XR19 TAP18 TAP19 VSS rppd w=2u l=4.6u b=0
XR20 TAP19 TAP20 VSS rppd w=2u l=4.6u b=0
XR21 TAP20 TAP21 VSS rppd w=2u l=4.6u b=0
XR22 TAP21 TAP22 VSS rppd w=2u l=4.6u b=0
XR23 TAP22 TAP23 VSS rppd w=2u l=4.6u b=0
XR24 TAP23 TAP24 VSS rppd w=2u l=4.6u b=0
XR25 TAP24 TAP25 VSS rppd w=2u l=4.6u b=0
XR26 TAP25 TAP26 VSS rppd w=2u l=4.6u b=0
XR27 TAP26 TAP27 VSS rppd w=2u l=4.6u b=0
XR28 TAP27 TAP28 VSS rppd w=2u l=4.6u b=0
XR29 TAP28 TAP29 VSS rppd w=2u l=4.6u b=0
XR30 TAP29 TAP30 VSS rppd w=2u l=4.6u b=0
XR31 TAP30 TAP31 VSS rppd w=2u l=4.6u b=0
XR32 TAP31 VRP VSS rppd w=2u l=4.6u b=0
.ends

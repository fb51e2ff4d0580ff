* flash
.subckt flash VO VRP VRN STF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ VDDA VSS

* ladder
Xladder VRP VRN
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ VSS ladder

* low taps
* PMOS inputs up to tap 20, which sits at 1.65 V at 3.0 V and still decides within 3 ns at ss and -40 C.
* Their input capacitance is less than half that of the NMOS units, which eases the OTA.
Xunit1 VO tap1 STF T0 unused1 VDDA VSS strongarm_p
Xunit2 VO tap2 STF T1 unused2 VDDA VSS strongarm_p
Xunit3 VO tap3 STF T2 unused3 VDDA VSS strongarm_p
Xunit4 VO tap4 STF T3 unused4 VDDA VSS strongarm_p
Xunit5 VO tap5 STF T4 unused5 VDDA VSS strongarm_p
Xunit6 VO tap6 STF T5 unused6 VDDA VSS strongarm_p
Xunit7 VO tap7 STF T6 unused7 VDDA VSS strongarm_p
Xunit8 VO tap8 STF T7 unused8 VDDA VSS strongarm_p
Xunit9 VO tap9 STF T8 unused9 VDDA VSS strongarm_p
Xunit10 VO tap10 STF T9 unused10 VDDA VSS strongarm_p
Xunit11 VO tap11 STF T10 unused11 VDDA VSS strongarm_p
Xunit12 VO tap12 STF T11 unused12 VDDA VSS strongarm_p
Xunit13 VO tap13 STF T12 unused13 VDDA VSS strongarm_p
Xunit14 VO tap14 STF T13 unused14 VDDA VSS strongarm_p
Xunit15 VO tap15 STF T14 unused15 VDDA VSS strongarm_p
Xunit16 VO tap16 STF T15 unused16 VDDA VSS strongarm_p
Xunit17 VO tap17 STF T16 unused17 VDDA VSS strongarm_p
Xunit18 VO tap18 STF T17 unused18 VDDA VSS strongarm_p
Xunit19 VO tap19 STF T18 unused19 VDDA VSS strongarm_p
Xunit20 VO tap20 STF T19 unused20 VDDA VSS strongarm_p

* high taps
Xunit21 VO tap21 STF T20 unused21 VDDA VSS strongarm
Xunit22 VO tap22 STF T21 unused22 VDDA VSS strongarm
Xunit23 VO tap23 STF T22 unused23 VDDA VSS strongarm
Xunit24 VO tap24 STF T23 unused24 VDDA VSS strongarm
Xunit25 VO tap25 STF T24 unused25 VDDA VSS strongarm
Xunit26 VO tap26 STF T25 unused26 VDDA VSS strongarm
Xunit27 VO tap27 STF T26 unused27 VDDA VSS strongarm
Xunit28 VO tap28 STF T27 unused28 VDDA VSS strongarm
Xunit29 VO tap29 STF T28 unused29 VDDA VSS strongarm
Xunit30 VO tap30 STF T29 unused30 VDDA VSS strongarm
Xunit31 VO tap31 STF T30 unused31 VDDA VSS strongarm

* tap decoupling
* Hold each tap with 200 fF, because all 31 units strobe together and would
* otherwise pull the middle of the ladder by 300 mV during the decision.
XCtap1 tap1 VSS cap_cmim w=11.5u l=11.5u
XCtap2 tap2 VSS cap_cmim w=11.5u l=11.5u
XCtap3 tap3 VSS cap_cmim w=11.5u l=11.5u
XCtap4 tap4 VSS cap_cmim w=11.5u l=11.5u
XCtap5 tap5 VSS cap_cmim w=11.5u l=11.5u
XCtap6 tap6 VSS cap_cmim w=11.5u l=11.5u
XCtap7 tap7 VSS cap_cmim w=11.5u l=11.5u
XCtap8 tap8 VSS cap_cmim w=11.5u l=11.5u
XCtap9 tap9 VSS cap_cmim w=11.5u l=11.5u
XCtap10 tap10 VSS cap_cmim w=11.5u l=11.5u
XCtap11 tap11 VSS cap_cmim w=11.5u l=11.5u
XCtap12 tap12 VSS cap_cmim w=11.5u l=11.5u
XCtap13 tap13 VSS cap_cmim w=11.5u l=11.5u
XCtap14 tap14 VSS cap_cmim w=11.5u l=11.5u
XCtap15 tap15 VSS cap_cmim w=11.5u l=11.5u
XCtap16 tap16 VSS cap_cmim w=11.5u l=11.5u
XCtap17 tap17 VSS cap_cmim w=11.5u l=11.5u
XCtap18 tap18 VSS cap_cmim w=11.5u l=11.5u
XCtap19 tap19 VSS cap_cmim w=11.5u l=11.5u
XCtap20 tap20 VSS cap_cmim w=11.5u l=11.5u
XCtap21 tap21 VSS cap_cmim w=11.5u l=11.5u
XCtap22 tap22 VSS cap_cmim w=11.5u l=11.5u
XCtap23 tap23 VSS cap_cmim w=11.5u l=11.5u
XCtap24 tap24 VSS cap_cmim w=11.5u l=11.5u
XCtap25 tap25 VSS cap_cmim w=11.5u l=11.5u
XCtap26 tap26 VSS cap_cmim w=11.5u l=11.5u
XCtap27 tap27 VSS cap_cmim w=11.5u l=11.5u
XCtap28 tap28 VSS cap_cmim w=11.5u l=11.5u
XCtap29 tap29 VSS cap_cmim w=11.5u l=11.5u
XCtap30 tap30 VSS cap_cmim w=11.5u l=11.5u
XCtap31 tap31 VSS cap_cmim w=11.5u l=11.5u

* wiring
XCWvo VO VSS cparasitic c=40f
XCWstrobe STF VSS cparasitic c=40f
XCWtap1 tap1 VSS cparasitic c=3f
XCWtap2 tap2 VSS cparasitic c=3f
XCWtap3 tap3 VSS cparasitic c=3f
XCWtap4 tap4 VSS cparasitic c=3f
XCWtap5 tap5 VSS cparasitic c=3f
XCWtap6 tap6 VSS cparasitic c=3f
XCWtap7 tap7 VSS cparasitic c=3f
XCWtap8 tap8 VSS cparasitic c=3f
XCWtap9 tap9 VSS cparasitic c=3f
XCWtap10 tap10 VSS cparasitic c=3f
XCWtap11 tap11 VSS cparasitic c=3f
XCWtap12 tap12 VSS cparasitic c=3f
XCWtap13 tap13 VSS cparasitic c=3f
XCWtap14 tap14 VSS cparasitic c=3f
XCWtap15 tap15 VSS cparasitic c=3f
XCWtap16 tap16 VSS cparasitic c=3f
XCWtap17 tap17 VSS cparasitic c=3f
XCWtap18 tap18 VSS cparasitic c=3f
XCWtap19 tap19 VSS cparasitic c=3f
XCWtap20 tap20 VSS cparasitic c=3f
XCWtap21 tap21 VSS cparasitic c=3f
XCWtap22 tap22 VSS cparasitic c=3f
XCWtap23 tap23 VSS cparasitic c=3f
XCWtap24 tap24 VSS cparasitic c=3f
XCWtap25 tap25 VSS cparasitic c=3f
XCWtap26 tap26 VSS cparasitic c=3f
XCWtap27 tap27 VSS cparasitic c=3f
XCWtap28 tap28 VSS cparasitic c=3f
XCWtap29 tap29 VSS cparasitic c=3f
XCWtap30 tap30 VSS cparasitic c=3f
XCWtap31 tap31 VSS cparasitic c=3f
.ends
